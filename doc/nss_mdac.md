# NSS MDAC

The MDAC is not built yet; its OTA is (doc/ota.md). This note holds the rules that its benches must
follow when they are written, so that the cases of the second review of the plan stay closed. Each
rule has a row in signoff/pending until the bench that carries it exists.

## Bias current

The bandgap supplies IBIAS with a spread, and the interface range is 1.7 uA to 2.3 uA. The settling,
gain, sndr and transitions benches run at 1.7 uA, where the OTA is slowest, and the supply_current row
runs at 2.3 uA. The OTA alone shows why: with 1.8 uA in place of 2 uA its loop crossing falls from
4.8 MHz to 4.4 MHz at ss_hot on the schematic (`signoff sim signoff/nss_mdac.toml ota_loop --schematic
--samples 0 --at ibias_current=2u,1.8u`).

## Input sampling

A bootstrapped switch that is weak near the top of the input range leaves a cubic sampling error that
is not shaped, and neither the transitions bench nor the settling and gain benches would see it. At
every corner the sndr bench therefore measures the charge that the extracted input network (bootstrapped
switches, CA, CB, bottom-plate switches, real clock edges) samples against the input over the whole
-1 dBFS range, at the sine's own slope, and the behavioural loop applies that curve to CA and CB.

## Reference noise

The sndr loop adds VREF noise at the bandgap's noise limit, 60 uVrms in band, scaled by the DAC code of
each period (doc/bandgap.md).
