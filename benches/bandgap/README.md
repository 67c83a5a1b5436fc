# Bandgap benches

Every deck places the bandgap as `xbg vref ibias vdd 0 bandgap` and sinks IBIAS_OUT into an NMOS diode like the OTA's bias input (sg13_lv_nmos, 1u/2u, gate on drain) through a zero-volt source, vibias, that measures it. Each transient starts from a discharged circuit: the supply ramps from 0 V to {vdd} in 10 us, so the operating point that ngspice solves at time 0 has every node at 0 V, and no deck holds an .ic, a .nodeset or any other guess. The decks write their vectors into the run folder with wrdata, and the post scripts read them through gatra/checks/waveforms.py and gatra/checks/bandgap.py. A missing file or column, a garbled or non-finite number or too few points stops a post script with exit code 1 and no figure.

| figure | bench | meaning |
|---|---|---|
| vref_v | vref | VREF(settled), read with the DAC model attached just before it starts |
| load_error_pct | vref | worst \|VREF(t) − VREF(settled)\| / VREF(settled) at the amplify ends, in percent |
| sample_error_pct | vref | the same at the sample ends |
| idd_ua | vref | current from the vdd source averaged over the microsecond before the DAC starts |
| ibias_ua | vref | current into the diode just before the DAC starts |
| settle_us | startup | from the end of the supply ramp until VREF stays within 1 % of its final value |
| tc_ppm_k | tempco | (max − min) / (mean · 165 K) of VREF over −40 C to 125 C |
| reg_mv_v | line | \|VREF(1.32 V) − VREF(1.08 V)\| / 0.24 V, in mV/V |
| psrr_db | psrr | 20·log10 of the supply's over VREF's amplitude at 10 kHz |
| noise_uv | noise | VREF noise in the signal band, folded wideband part included, in uVrms |

The project adds four rows of its own to signoff/bandgap.toml: vref_sample_error (sample_error_pct at most 0.005 %), ibias_out and ibias_out_mc (ibias_ua from 1.7 uA to 2.3 uA at every corner and over 40 samples) and vref_noise (noise_uv at most 60 uVrms at every corner).

## Start-up and the operating point

A latched core must never pass. Below diode turn-on both branches of the core are equal resistors, so an offset of the wrong sign can hold the core near 0.24 V or at 0 V, and an operating point that found the good state would hide it. Every transient therefore starts from the ramp, and every post script judges VREF against the vref_value window (0.57 V to 0.63 V, read from the locked limits):

- startup prints settle_us only when VREF at the end of the 50 us run lies in the window and has moved by less than 0.1 % over the last 5 us. Otherwise it prints the reason and no figure, so the row fails.
- tempco, line and psrr print their figure only when VREF ends every run or level in the window. tempco and line also ask that it move by less than 20 uV over the last 5 us, since their figures rest on changes of about a millivolt.
- vref prints vref_v as it is, so a latched core fails vref_value and vref_value_mc.

The noise analysis needs an operating point at the full supply. ngspice's Newton iteration, gmin stepping and source stepping find none on the bandgap's schematic (also with rshunt=1e12), so the deck reaches it with `optran`, a transient of 200 us from all-zero with the supply on, which is `tran ... uic` from the discharged circuit. The deck writes that point's VREF to op.txt, and the post script refuses the run (exit code 1) unless it lies in the window. Two details of optran matter here:

- With the trapezoidal rule the end point rang about DC at the fixed step (IBIAS_OUT read 1.80 uA to 2.40 uA against 1.965 uA in the ramp transient), so the deck sets Gear integration, which lands on DC.
- The small-signal analyses that follow keep the C/dt of the last step in the devices' Jacobian. An `.ac` PSRR after optran read 8.6 dB, 37.8 dB, 39.5 dB, 40.0 dB and 40.15 dB with steps of 10 ns, 20 ns, 50 ns, 200 ns and 1 us. The noise deck therefore takes 1 us steps, and noise_uv read 501, 511, 514 and 519 uVrms at 20 ns, 200 ns, 1 us and 2 us on a draft of the schematic at tt.

The PSRR is measured in a transient for the same reason, so it needs no operating point at all.

settle_us is read on VREF against its value at the last time point. The ramp's end is read from v(vdd) as the first point within 10 ppm of the final supply, so no time is typed twice. A core already within 1 % at the ramp's end reads 0.

## vref

The bench loads VREF with a switched-capacitor model of the MDAC's DAC: two arrays of 8 × 75 fF (c_dac from build/benches/stage.inc), one for each side, whose bottom plates an ideal switch of 100 Ω puts on VREF or on VSS. The DAC starts at 60 us, well after the startup row's 20 us, and runs two blocks of eight periods.

| time | what |
|---|---|
| 0 to 10 us | supply ramp |
| 55 us to 60 us | VREF must hold within 3 uV, a tenth of the load-error row; VREF(settled), vref_v and ibias_ua are read 10 ns before the first P1E, idd_ua over the last microsecond |
| 60 us to 64 us | codes 8→8: array p on VREF in the amplify phase, array n in the sample phase |
| 64 us to 65 us | both arrays on VSS |
| 65 us to 69 us | codes 0→0: the arrays swap roles |
| 69 us to 70 us | both arrays on VSS |

The period is 500 ns with 250 ns for each phase and the MDAC's clock timing (5 ns non-overlap taken from the sample phase, P1E falling 2 ns before P1, 1 ns edges). The bottom plates switch at the centre of the non-overlap gap before each phase, as the MDAC's DAC lines do. The deck writes P1E and P2 of each block, and the post script reads the sample ends at the falling edges of P1E, where the MDAC's summing-node switches open and fix the sampled charge, and the amplify ends at the falling edges of P2.

VREF(settled) is the unloaded reference, read before the DAC starts, and both blocks are held to it. A buffer that rectifies the kicks moves VREF while the DAC runs, and the DAC then sees that shift as a code-dependent error, so it counts. A first version read VREF(settled) 4 us after each block instead. On a draft of the bandgap VREF was then still recovering from the block by about 4 uV/us at tt, and at ss_cold the core's own start-up tail still moved VREF by 70 uV between 40 us and 46 us, so the first periods of a block read an error that was not the load's. If VREF moves by more than 3 uV over the 5 us before the DAC starts, the post script stops with exit code 1.

In the amplify phase the top plate of each array is VCMI plus a node that an ideal switch sets to ±β·FS/2 = ±78 mV (β = 0.13 as in the sizing module, FS = 1.2 V) just after the bottom plates move, and that then decays with 41 ns, the OTA's time constant at ss_hot. The array that rises to VREF sees its top plate start above VCMI, as the charge it couples into the summing node would put it. By the next sample phase the node has decayed to 0.2 % of the kick, so the top plates sit at VCMI there, as the MDAC's summing-node switches hold them. Note that β·FS/2 is the differential summing-node step of an FS/2 residue, here applied to each side, where the step is half as large. The model therefore draws twice the slow charge that the summing nodes draw in the MDAC, and the figure errs on the safe side.

The two code pairs load VREF alike, one array after the other. Both are kept because they exercise both arrays and both switch pairs, and the second block also shows whether the first one's disturbance has died away. A block runs eight periods because the disturbance can build up: on a draft of the bandgap at tt VREF rose by about 15 uV a period under the load, 46 uV after four periods. Eight periods do not reach a steady state with the buffer's 2 us filters: on the bandgap as built, sample_error_pct at ss_hot still rose by about 0.0001 % a period at the sixteenth period, so the figure can read a little low against continuous running.

### Charge drawn by the model

Every phase moves one array of C = 600 fF from VSS to VREF.

- Sample phase: the top plate sits at VCMI, so the array draws C·VREF = 360 fC within the edge. On 2 pF of decoupling that is a kick of C·VREF/(Cdec + C) = 138 mV, which the buffer recovers with (Cdec + C)/gm.
- Amplify phase: the top plate starts δ = 78 mV above VCMI, so the edge draws C·(VREF − δ) = 313 fC, and the return of the top plate draws C·δ·(1 − exp(−t/τ)) after it, 46.7 fC by the phase's end. The phase draws C·VREF in all.
- Per period the DAC draws 720 fC, 1.44 uA on average at 2 MS/s.

The slow draw sets the amplify-phase error. A follower of transconductance gm on Ct = Cdec + C, fed the current (C·δ/τ)·exp(−t/τ), is left at the phase's end with

    ΔV = (C·δ/τ)/gm · τ/(τ − Ct/gm) · exp(−t/τ)

With t = 251 ns from the end of the kick, 2.6 pF and 120 uS this is 44 uV (0.0074 %), and 30 uV needs about 150 uS. A behavioural stand-in of 150 uS and 2 pF, which is not kept, read 29.9 uV (0.00498 %) at tt, against 28.9 uV from the formula.

A buffer can also move VREF's level while the DAC runs, and that shift follows the average of the codes, so the bench counts it against the unloaded VREF. On the first draft of the bandgap at tt VREF rose over the periods with a time constant of about 2 us, to 81 uV (0.0135 %) after sixteen periods, against 0.8 uV at the first amplify end. It rose rather than fell, so it was not the follower's output resistance: each kick dips the follower's filtered gate, and the 2 us filter held only the gate's average, so the gate sat higher between kicks (doc/bandgap.md, Buffer).

The post script checks the model against these hand figures in every period, as a second measure that catches a factor of 2. It integrates i(vdac), the current from VREF into the DAC, over each phase and holds it to C·VREF(settled) within 2 %. From the end of the kick to the phase's end it subtracts C times VREF's own recovery over that time and holds the rest to C·δ·(1 − exp(−t/τ)) within 10 %. A doubled or halved array, both arrays on VREF at once, or a top plate that starts twice as far stops the run with exit code 1 (tests/test_bandgap_checks.py). On the stand-in at tt the sample and amplify phases drew 359.89 fC and 359.85 fC against 359.98 fC, and the top plates' return 46.91 fC against 46.69 fC.

The transient takes steps of at most 5 ns. On the stand-in load_error_pct read 0.004975 %, 0.004985 %, 0.004980 % and 0.004949 % at 0.25 ns, 1 ns, 2 ns and 5 ns, and on a draft of the bandgap a run took 82 s at 1 ns against 23 s at 5 ns.

## noise

The deck runs `.noise` on v(vref) from 1 Hz to 10 GHz at 25 points a decade, at the operating point above. The MDAC samples VREF at 2 MS/s, so noise above fs/2 = 1 MHz folds into 0 to 1 MHz, and fB/(fs/2) of it lands in the signal band fB = 166.7 kHz (OSR 6). Noise from fB to fs/2 stays out of band. With S(f) the density squared,

    noise_uv² = ∫ S df from 1 Hz to fB + (fB / 1 MHz) · ∫ S df from 1 MHz to 10 GHz

Each segment between sweep points is integrated as a power law in f, which is exact for white, 1/f and single-pole slopes. Over the whole sweep the same integral read 1.10708 mV against 1.10677 mV from ngspice's own onoise_total, on a draft of the schematic at tt. The integral starts at 1 Hz, since a slower drift of VREF acts on the ADC as a gain drift. tests/test_bandgap_checks.py holds the formula to a hand estimate: 100 kOhm (40.7 nV/√Hz) behind a pole at 159 kHz gives 14.6 uV in band and 2.6 uV folded, 14.8 uVrms, and the stand-in of that construction read 14.807 uVrms in the bench.

## tempco, line and psrr

tempco loops over eight temperatures from −40 C to 125 C (25 K steps and 125 C) with `option temp`, and each run is a 70 us transient from the ramp. VREF at the end of each run enters the box formula. The run keeps its mismatch sample across the loop. The loop replaces the corner's temperature, so ss_cold and ss_hot give the same figure, as do ff_cold and ff_hot. Eight points read 7.29 ppm/K at tt and 18.00 ppm/K at ff on a draft of the bandgap, against 7.26 ppm/K and 17.91 ppm/K from twelve points in 15 K steps (of 40 us each). On a draft of the bandgap at ss_cold, 40 us runs still moved VREF by 20 uV to 85 uV over their last 5 us below 35 C.

line starts from the ramp to the corner's supply, lets the core settle for 30 us, then moves the supply to 1.08 V and to 1.32 V in 10 us steps and holds each level for 40 us. The post script finds each level's hold in v(vdd) and reads VREF at its end. A hold of 20 us left VREF moving by 66 uV over its last 5 us at ss_cold on a draft of the bandgap.

psrr starts from the ramp, lets the core settle until 40 us and then adds 10 mV at 10 kHz to the supply for three cycles. The post script fits a sine at 10 kHz, with an offset and a linear drift, to VDD and to VREF over the last two cycles, and psrr_db is 20·log10 of the ratio of the amplitudes. The fitted VREF must lie in the window. On a draft of the schematic at tt it read 40.43 dB with steps of at most 100 ns and 40.43 dB at 20 ns, against 40.15 dB from `.ac` after a Gear optran of 1 us steps.

## Start-up with an offset

tests/test_bandgap_start.py runs the startup deck on the schematic view bandgap_offset (build/spice/bandgap_offset.spice), which is the bandgap with a voltage source of offset_v in series with one input of the error amplifier. It runs each corner with +5 sigma and −5 sigma (sigma from gatra.blocks.bandgap.OFFSET_SIGMA) through gatra/spice.py, and judges every run with the startup bench's post script: VREF must end in the vref_value window, hold still and settle within the startup row's 20 us. The signed-off cell keeps no ideal source, so this case is a test of the project's own rather than a row.

## Running

`signoff sim signoff/bandgap.toml vref --schematic --corner tt --samples 0` runs one bench, and the same holds for startup, tempco, line, psrr and noise. `--samples 40` adds the 40 mismatch samples at tt that vref_value_mc, ibias_out_mc and tempco_mc need. A post script can also run alone on a run folder, for example `.venv/bin/python benches/bandgap/vref.py build/signoff/bandgap.sim.vref/spec/vref/tt`. tests/test_bandgap_checks.py runs every post script on synthetic data in about 15 s, and tests/test_bandgap_start.py the offset case in about 20 s on three cores.

A whole `signoff run signoff/bandgap.toml` on a draft of the schematic spent 861 s in spec on three cores of a shared machine, about 40 CPU-minutes, nearly all of it in the 45 runs each of vref and tempco. One run took:

| bench | seconds |
|---|---|
| vref | 25 to 40 |
| tempco | 22 to 36 |
| startup | 7 to 8 |
| line | 6 to 7 |
| psrr | 6 to 8 |
| noise | 3 to 4 |
