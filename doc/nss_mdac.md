# NSS MDAC

The MDAC is not built yet; its OTA is (doc/ota.md). This note holds the rules that its benches must
follow when they are written, so that the cases of the second review of the plan stay closed. Each
rule has a row in signoff/pending until the bench that carries it exists.

## Capacitors

Every capacitor of the stage is built from one 75 fF cap_cmim unit, and gatra/blocks/capacitors.py is
the only table of them. The OTA's loop and step benches include its values through
build/benches/stage.inc, which `make` writes, and the sizing report and the MDAC read the same table.

| capacitor | units per side | per side |
|---|---|---|
| CA | 8 | 600 fF |
| CB1, CB2 | 8 each | 600 fF each |
| CDAC | 8 single units | 600 fF |
| CF | 4 | 300 fF |
| next stage's load | | 100 fF |

In the amplify phase CS is CA with the waiting CB, 1.2 pF, so G = CS/CF = 4 and the capacitors alone
give a feedback factor of 300/2100 = 0.143.

## Sub-ADC model and clock lines

gatra/model holds the first-order delta-sigma sub-ADC (9 levels, thresholds at (k − 3.5)·FS/8 for
k = 0 to 7, NTF = 1 − z^-1), the selection of the eight DAC units and a writer of ngspice PWL sources.
The benches of the MDAC take their clocks and DAC lines from it.

- Units are numbered 1 to 8 as in the common-centroid array of gatra/tiles.py, where units i and 9 − i
  form a pair about the centroid. Line D0 drives unit 1, and so on to D7 for unit 8.
- Levels are those of the side that samples INP. "P" is VREFP and "N" is VREFN, and the INN side takes
  the complement. A DAC line is high where its unit sits at VREFP.
- In phase 1 a unit sits at the reference of the inverted delayed code, which puts units 1 to D[n−1] at
  VREFN. In phase 2 the current code D[n] puts units 9 − D[n] to 8 at VREFP in the common-centroid order
  (units 1 to D[n] in the sequential order), and the rest at VREFN. The eight units move a charge in
  proportion to D[n] + D[n−1] − 8.
- Period 1 starts at t = 0. P1 rises after the non-overlap and is low again the non-overlap before T/2.
  P2 rises at T/2 and is low at T, so the amplify phase keeps its whole 250 ns. P1E falls the set early
  time before P1 starts to fall.
- P1A is P1 in odd periods and P1B in even periods. P2A is P2 in even periods and P2B in odd periods, so
  CB1 samples in P1A and delivers in the next period's P2A.
- The DAC lines switch in the middle of the non-overlap gap before each phase, so the edge time must
  not exceed the non-overlap.
- The include file holds one source per node, `v<node> <node> 0 pwl(...)`, for p1, p1e, p2, p1a, p1b,
  p2a, p2b and d0 to d7.

tests/test_model.py holds the modulator's in-band error to the closed form for a 1 − z^-1 NTF at OSR 6
(within 1 dB, averaged over 17 input tones, because one undithered tone can land several dB away), every
code pair's unit levels to a table written out in the test, the order and spacing of every edge, and the
rejection of garbled parameters.

## Bias current

The bandgap supplies IBIAS with a spread, and the interface range is 1.7 uA to 2.3 uA. The settling,
gain, sndr and transitions benches run at 1.7 uA, where the OTA is slowest, and the supply_current row
runs at 2.3 uA. The OTA alone shows why: with 1.8 uA in place of 2 uA its loop crossing falls from
5.07 MHz to 4.68 MHz at ss_hot on the schematic (`signoff sim signoff/nss_mdac.toml ota_loop --schematic
--samples 0 --at ibias_current=2u,1.8u` on commit c5c8810).

## Input sampling

A bootstrapped switch that is weak near the top of the input range leaves a cubic sampling error that
is not shaped, and neither the transitions bench nor the settling and gain benches would see it. At
every corner the sndr bench therefore measures the charge that the extracted input network (bootstrapped
switches, CA, CB, bottom-plate switches, real clock edges) samples against the input over the whole
-1 dBFS range, at the sine's own slope, and the behavioural loop applies that curve to CA and CB.

## Reference noise

The sndr loop adds VREF noise at the bandgap's noise limit, 60 uVrms in band, scaled by the DAC code of
each period (doc/bandgap.md).
