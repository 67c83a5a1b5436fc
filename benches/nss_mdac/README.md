# MDAC settling and gain benches

settling.sp and gain.sp place the MDAC as `xmdac` with ideal supplies and references, 100 fF of next-stage load on each output (c_load from build/benches/stage.inc) and IBIAS at 1.7 uA from the vdd node. Every clock, DAC line and the differential input come from build/benches/settling.inc and gain.inc, which `make` writes from gatra/model/sequences.py through the PWL writer of gatra/model/pwl.py. The same step writes settling.json and gain.json, which hold the times and model residues that the post scripts read, so no time is typed in a deck or a script.

The clock and DAC-line sources are written with `{vdd}` as their high level, so one include serves every supply corner. INP and INN sit at 0.6 V ± vin/2, and each period's input is held from the middle of the non-overlap gap before its P1. The include's control block sets `tran_stop` (and `supply_stop` for gain), and for settling `boot_nodes`, the list of nodes that the device check reads.

Each deck writes its vectors into its run folder with wrdata, and the post script reads them through gatra/checks/waveforms.py. A missing file or column, a garbled or non-finite number, too few points or a time outside the data stops the post script with exit code 1.

| figure | bench | meaning |
|---|---|---|
| error_pct_fs | settling | largest \|V(t_end) − V(settled)\| of the four steps, in percent of 1.2 V, where V = OUTP − OUTN |
| cm_error_mv | settling | largest \|(OUTP + OUTN)/2 − VCMO\| at the 10 amplify ends of the ordinary pass |
| device_vmax_v | settling | largest terminal-pair voltage of any sg13_lv device in the six bootstrap circuits |
| error_pct | gain | larger of \|gain/4 − 1\| of the input path and of the DAC path, in percent |
| idd_ua | gain | current from the vdd source averaged over periods 2 and 3 at IBIAS 2.3 uA |

The settling post script also prints each step and, for every bootstrap device, its largest pair and when it occurred. Those lines are not figures.

## Timing

The period is 500 ns with 250 ns in each phase. The non-overlap is 5 ns, P1E falls 2 ns before P1 and every edge takes 1 ns. The amplify phase ends at the period's end, and t_end is that instant.

P1, P1E, P1A and P1B are high from time 0, so the operating point that ngspice finds is the reset of period 1. P1B takes part because CB2 delivers in period 1: with it open at the operating point, CB2's bottom plates floated to wherever leakage put them, and their common-mode step at P2B moved the output common mode by 39.3 mV at the first amplify end at ff_hot (`signoff run signoff/nss_mdac.toml` on the working tree that became commit 5ed8aed); with P1B high at the start it was 14.75 mV there (`signoff sim signoff/nss_mdac.toml settling --schematic --samples 0 --corner ff_hot`). With every switch open at the operating point instead, the schematic at tt needed three periods for the output common mode to come back from 0.99 V to within 10 mV of VCMO, and its supply current was 74.7 uA, 73.0 uA and 53.8 uA in periods 1 to 3 against 45 uA to 49 uA afterwards (`signoff sim signoff/nss_mdac.toml gain --schematic --corner tt --samples 0` with IBIAS 2.3 uA, on a draft of these benches that is not kept). Started in reset, the first period was within 9 mV and 45.1 uA in the same draft.

## Settling

The sequence runs twice. In the second pass the amplify phases of the measured periods last 1 us (SETTLED in gatra/model/sequences.py), and V(settled) is read at their ends. CF is reset and the outputs are shorted in every sample phase, and the delivering CB was sampled in the ordinary period before, so a stretched period settles the same step. Residues are G·H_F·(Vin − DAC) from the model, with the waiting CB of period 1 empty.

| period | vin (V) | code | delayed code | residue (V) | |
|---|---|---|---|---|---|
| 1 | 0 | 4 | 4 | 0 | |
| 2 | 0 | 5 | 4 | −0.3 | |
| 3 | 0 | 5 | 5 | −0.6 | DAC path |
| 4 | 0 | 3 | 5 | 0 | |
| 5 | 0 | 3 | 3 | +0.6 | DAC path |
| 6 | 0 | 4 | 3 | +0.3 | |
| 7 | +0.3 | 4 | 4 | +0.6 | |
| 8 | 0 | 4 | 4 | +0.6 | input path |
| 9 | −0.3 | 4 | 4 | −0.6 | |
| 10 | 0 | 4 | 4 | −0.6 | input path |

The input-path steps come from the waiting CB alone, which holds ±FS/4, while CA and the new sample are at 0. Every measured period thus has input 0, and each floating plate sits at VCM through the long phase. An earlier sequence, a draft that is not kept, measured the input path with +FS/8 held in CA and CB, and at ff_hot on the schematic (`signoff sim signoff/nss_mdac.toml settling --schematic --corner ff_hot --samples 0`) those outputs settled within 250 ns and then drifted by 0.48 mV/us to the end of the long phase, which read as 0.18 %FS of settling error. The DAC steps, with every plate at VCM, drifted by less than 0.01 mV/us.

The second pass is periods 11 to 20, with periods 13, 15, 18 and 20 stretched, and the transient is 20 × 500 ns + 4 × 750 ns = 13 us. A sequence of odd length gets one period of input 0 and code 4 before its second pass, so that each stretched step uses the same CB as its twin. Without that period, a nine-period sequence gave the DAC step of period 3 an error of 0.26 %FS at tt, all of it an offset between CB1 and CB2 that held flat through a 5 us phase. A settled output further than 10 % of its step from the model's residue stops the post script, since the bench would then not be measuring the step it was meant to.

The long phase was 5 us until the bench's run time set the length of CI. In the waveforms of those 5 us runs on the extracted MDAC (`.ci/run` on a clean clone of commit e64905d), V(settled) read 1 us into the long phase instead of at its end gives a worst settling error of 0.0346 %FS against 0.0349 %FS at tt, and 0.1073 %FS against 0.1075 %FS at ss_hot. Between 1 us and 5 us the output moved by at most 47 uV at tt and by up to about 250 uV at the hot corners, where leakage drifts it by about 50 uV/us. A single pass with the measured periods stretched in place (8 us) was tried as well, on a draft that is not kept, with `signoff sim signoff/nss_mdac.toml settling --samples 0` on the extracted MDAC. Its settling errors read 0.0096 %FS (ff_hot) to 0.1104 %FS (ss_hot), and 0.0366 %FS at tt, but the common-mode error rose from 54.3 mV to 68.5 mV at tt (with the OTA's earlier routing, doc/nss_mdac.md), because the common-mode loops carry a stretched period's state into the next ordinary period. The ordinary pass is therefore kept apart for cm_error_mv.

The device check covers every pair (G-S, G-D, D-S, D-B, S-B, G-B) of every MOS device in gatra.blocks.bootstrap.DEVICES, in each of the six instances that gatra.blocks.nss_mdac places. The limit is 1.65 V. G-B is not counted at time points where the channel is inverted at both ends, that is with VGS and VGD of at least 0.665 V for an NMOS, or VSG and VDG of at least 0.665 V for a PMOS. That is the largest inversion level that the bootstrap bench reads off the kit at our corners (0.661 V at ss_cold, a threshold with 0.9 V of source-to-bulk bias plus 50 mV), so the exemption holds only where the channel is inverted at every corner. Thick-oxide devices (the bootstrap's protect device) are held to their own 3.3 V by benches/bootstrap/run.py and are left out here.

Note that the input reaches only ±FS/4 here, so the bootstrapped gates stay about 0.15 V below their level at the ends of the input range. Two more periods at +FS/2 and −FS/2 were tried in the same way on a draft sequence, and the schematic then stopped on a time step too small at the P1 edge after the input moved to or from a full-scale level, at ff_cold with trapezoidal and with gear integration and at ff_hot with gear.

## Gain

| period | vin (V) | code | delayed code | residue (V) | |
|---|---|---|---|---|---|
| 1 | +0.15 | 4 | 4 | +0.3 | |
| 2 | +0.15 | 4 | 4 | +0.6 | input path |
| 3 | −0.15 | 4 | 4 | 0 | |
| 4 | −0.15 | 4 | 4 | −0.6 | input path |
| 5 | 0 | 5 | 4 | −0.6 | |
| 6 | 0 | 5 | 5 | −0.6 | DAC path |
| 7 | 0 | 3 | 5 | 0 | |
| 8 | 0 | 3 | 3 | +0.6 | DAC path |
| 9 | +0.075 | 4 | 3 | +0.45 | |
| 10 to 12 | +0.075 | 4 | 4 | +0.3 | |
| 13 | +0.075 | 4 | 4 | +0.3 | held, CB2 |
| 14 | +0.075 | 4 | 4 | +0.3 | held, CB1 |
| 15 | −0.075 | 4 | 4 | 0 | |
| 16 to 18 | −0.075 | 4 | 4 | −0.3 | |
| 19 | −0.075 | 4 | 4 | −0.3 | held, CB2 |
| 20 | −0.075 | 4 | 4 | −0.3 | held, CB1 |

The input and DAC paths take ±FS/2 after a period of the same input and code, so that H_F sees one value twice. Then ±FS/16 is held for six periods at a time, with code 4 in both phases from period 10 on, so that each held period follows at least three periods of its own residue. A part of a residue that a reset leaves in the next one then enters the figure in full, where the changing residues of the first eight periods let only part of it in. Each CB's held gain comes from its last period at +FS/16 and its last at −FS/16 (periods 13 and 19 for CB2, 14 and 20 for CB1). Each gain is the difference of its two residues over the model's difference, times 4, so an offset common to both cancels, and error_pct is the largest of the four errors. The bench sees the DAC path at codes 3, 4 and 5 only, and only CB1 carries the input path at ±FS/2. The other codes are left to the sndr and transitions benches.

After the 10 us transient at 1.7 uA the deck sets IBIAS to 2.3 uA with `alterparam`, resets and runs the same sources for 1.5 us. Period 1 of that run starts from the operating point, so the supply current is averaged over periods 2 and 3, one period of each CB. The second run costs 1.5 us of simulation in every run, the mismatch samples included, but the row names gain.idd_ua, so the figure must come from this bench.

## Solver and time step

Both decks set `.option klu`, the sparse KLU solver of ngspice. On the extracted MDAC (the deck that `signoff run signoff/nss_mdac.toml` wrote for gain at tt on the first routed layout, which is not kept, cut to its first microsecond and run with ngspice alone) it took 57 s against 106 s for the default solver on a shared machine, and OUTP − OUTN at 0.499 us and 0.999 us differed by 25 nV and 21 nV. The kit's .spiceinit notes that KLU does not work for every simulation, so a run that fails to converge with it would show in the run's log as an ngspice error.

Both decks keep `tran 0.1n $tran_stop 0 0.5n`. Longer steps were compared on the schematic of commit 5f26b83 (`taskset -c 2,3 signoff sim signoff/nss_mdac.toml settling --schematic --samples 0 --corner CORNER`, and the same for gain, CPU seconds of the whole command):

| setting | gain at tt | settling at tt | result |
|---|---|---|---|
| 0.5 ns, kit's defaults | 0.506 %, 223 s | 0.02228 %FS, 1.448 V, 468 s | kept |
| 1 ns, kit's defaults | 0.428 %, 140 s | time step too small at 2.006 us | rejected |
| 1 ns with `option trtol=1` | 0.500 %, 189 s | 0.02235 %FS, 1.468 V, 290 s; at ff_cold time step too small at 0.505 us | rejected for settling |
| 5 ns with trtol=1 | 0.501 %, 93 s | 0.02246 %FS, 1.468 V, 124 s | fewer points than the post scripts ask for (one a nanosecond) |

The figures move through the clock edges, not through the static phases. After each PWL corner ngspice starts at a tenth of the smaller of the last step and the gap to the next corner, so the 1 ns edges are crossed in coarser steps under a longer limit, and the charge that the P1 switches inject follows the step. With the default tolerances and any limit from 1 ns to 5 ns the input-path gain at tt read 4.0072, against 4.0159 at 0.5 ns and 4.0144 with trtol=1 or reltol=1e-4. The 0.5 ns figures are therefore within about 0.04 % of gain of the tighter settings, not exact.

device_vmax_v is the least stable figure. The check in gatra/checks/waveforms.py leaves gate to bulk out point by point while the channel is inverted, so the figure is the gate-to-bulk voltage at the first time point after inversion ends on the P1 fall (a sense device at 23.495 us at tt), while the gate falls by 2 V to 3 V a nanosecond. It read 1.448 V at 0.5 ns, 1.391 V at 5 ns with the kit's defaults and 1.467 V with trtol=1 on the same device, and with trtol=1 the gate stood at 1.54 V when the channel stopped being inverted. The figure can thus read up to about 0.09 V low.

## Running

`signoff sim signoff/nss_mdac.toml settling --corner tt --samples 0` runs the bench on the extracted MDAC, and `--schematic` runs it on the schematic; the same holds for gain. On the extracted MDAC a settling run took 230 s to 266 s and a gain run 208 s to 264 s in the CI run of commit f87a0de, one run a core (doc/ci_budget.md). A post script can also run alone on a run folder: `.venv/bin/python benches/nss_mdac/settling.py build/signoff/.../spec/settling/tt`.
