# Bootstrap switch bench

tracking.sp runs seven instances of the bootstrapped input switch (gatra/blocks/bootstrap.py) on its schematic. run.py puts the corner, the sampling capacitor (CA of gatra/blocks/capacitors.py) and the schematic into the deck, adds the device-voltage probes, runs ngspice at each corner and prints the figures. Every switch has its own driver of two kit inverters, so CK and CKB arrive with real edges and in the order of the MDAC's local inverters (CKB first).

    python benches/bootstrap/run.py                      # all five corners, 14 periods each
    python benches/bootstrap/run.py --corner ss_hot --folder /tmp/bootstrap

## Stimulus

P1 is high from 5 ns to 245 ns of every 500 ns period, and P1A in even periods only. Two tones of 0.3 V amplitude about 0.6 V drive the tracking switches: the band edge fs/12 (166.7 kHz) and 23 fs/48 (958.3 kHz), which steps 7.5 degrees per period short of fs/2. Each tone crosses 0.6 V rising at the sampling instant of period 2, so the largest slope is among the samples. Each tone has a switch closed every period (as for CA) and one closed in every other period (as for CB1 and CB2), each into 600 fF whose top plate is held at 0.6 V. Three more switches pass 0.3 V, 0.6 V and 0.9 V into an output held 10 mV lower, which gives the on-resistance and, at time zero, the off-resistance.

## Figures

| figure | meaning |
|---|---|
| track_every_slow_mv, track_every_fast_mv | largest \|V(OUT) − V(IN)\| at the moments P1 starts to fall, periods 2 to 13 |
| track_alternate_slow_mv, track_alternate_fast_mv | the same for the switches closed in even periods only |
| track_..._pct_fs | the same in percent of FS (1.2 V) |
| ron_low_ohm, ron_mid_ohm, ron_high_ohm | 10 mV over the switch's current, 1 ns before P1 falls in the last period, at 0.3 V, 0.6 V and 0.9 V |
| roff_low_ohm, roff_mid_ohm, roff_high_ohm | the same at the operating point at time zero, with CK low |
| inverted_v | gate overdrive above which gate to bulk is not counted |
| vmax_DEVICE | largest voltage over all terminal pairs of the device, every switch and the whole run |
| pair_DEVICE | the pair and the switch of vmax_DEVICE |
| limit_DEVICE | the voltage that every terminal pair of the device is held to |
| over_limit | every device, pair and switch above its limit, or none |

Every MOS device is probed on G-S, G-D, D-S, D-B, S-B and G-B, and each MIM device across its plates, with the device names of the netlist description. Gate to bulk counts only while the gate is less than inverted_v beyond the nearer of source and drain (below it for a PMOS). inverted_v is the larger threshold of two kit probes at the corner, an sg13_lv_nmos of 1u/0.13u with 0.9 V of source-to-bulk bias and an sg13_lv_pmos of 1u/0.13u, plus 50 mV. run.py also writes each corner's figures to FOLDER/CORNER/figures.txt.

A case without a sample (fewer than three periods) prints no tracking figure, so run.py fails on it.

## Voltage limits

run.py takes each device's limit from its kind in the netlist description. The limits are the VGS maxima of the SG13G2 Process Specification, Rev. 1.2.

| kind | limit | source |
|---|---|---|
| nmos, pmos (sg13_lv) | 1.65 V | Sections 2.1 and 2.2, at 125 °C |
| hv_nmos (sg13_hv) | 3.3 V | Section 2.4, at 27 °C, for a gate length of 0.6 um or more |
| hv_pmos (sg13_hv) | 3.3 V | Section 2.5, at 27 °C, for a gate length of 0.5 um or more |
| MIM | 1.65 V | the specification gives only a breakdown voltage (BVMIM, 15 V at least) |

A thick-oxide device shorter than its rated length has no limit in the specification, so run.py refuses it. Only protect is thick oxide, because its drain carries the boosted gate. Its gate-to-bulk pair is exempted with the same thin-oxide inverted_v as the rest, although its own threshold is higher. That pair never exceeds VDD, far under 3.3 V.

## Numerical settings

The closed switch with 600 fF is an RC of about 0.1 ns, far below the 1 ns step. Gear integration keeps it from ringing. On a draft of the switch at tt, 1 ns steps with reltol 1e-4 gave the tracking error and the on-resistance within 0.2 % of a run at 20 ps and reltol 1e-5, while trapezoidal integration at 1 ns moved the on-resistance by up to 11 %. On the present switch at ff_cold over three periods, every device's largest pair voltage came within 15 mV of a run at 20 ps steps and reltol 1e-5, lower at 1 ns because the peaks of the clock edges are sampled more coarsely. The deck sets num_threads=1, because this ngspice build otherwise evaluates the devices on two threads.
