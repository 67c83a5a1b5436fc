# NSS MDAC

The MDAC is the first-order noise-shaped stage of the reference paper (Highly Linear Noise-Shaped
Pipelined ADC Utilizing a Relaxed Accuracy Front-End, Section IV.A), fully differential, at 2 MS/s with
G = 4. `gatra.blocks.nss_mdac` describes it as a netlist of library tiles, and `make` draws its layout
from that description into build/gds/nss_mdac.gds, with the schematic in build/spice/nss_mdac.spice.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | in | differential input, common mode 0.6 V, ±0.3 V per side |
| OUTP, OUTN | out | residue, OUTP − OUTN = G·H_F·(Vin − DAC) |
| VCMO | in | output common mode, 0.6 V |
| VREFP, VREFN | in | DAC reference, 0.6 V and VSS |
| VCM, VCMI | in | bottom-plate and summing-node common mode, 0.6 V |
| IBIAS | in | 1.7 uA to 2.3 uA, sunk into the OTA's NMOS diode |
| P1, P1E, P2, P1A, P1B, P2A, P2B | in | phases from the sub-ADC model's PWL writer |
| D0 to D7 | in | DAC lines, D0 for unit 1, already phased by the model |
| VDD, VSS | supply | 1.08 V to 1.32 V |

## Circuit

Each side has one 6 x 6 array of 75 fF units inside a ring of dummies, and the top plates of the whole
array form that side's summing node. The side that samples INP (p) sits on the OTA's INN input and is
fed back from OUTP through its CF, so that the stage does not invert. Its array holds CA, CB1, CB2 (8
units each), CF (4 units, bottom plates on OUTP) and the eight DAC units, each capacitor placed
point-symmetric about the array's centre and each pair of units (i, 9 − i) as well.

- Phase 1 samples the input onto CA every period and onto CB1 or CB2 in alternate periods (P1A, P1B),
  through bootstrapped NMOS switches (gatra/blocks/bootstrap.py). The summing nodes are held at VCMI and
  each CF is shorted while P1E is high, which pins the outputs to VCMI. While P1 is high the outputs are
  also shorted together, and the OTA's reset gate shorts its first-stage outputs, so that no part of
  the last residue is left in the OTA when P1E falls (doc/ota.md). P1E falls first, so the sampled
  charge is fixed on the top plates before the input switches open (bottom-plate sampling).
- Phase 2 returns the bottom plates of CA and of the waiting CB (P2A or P2B) to VCM through
  transmission gates, so that CA and CB deliver Vin[n] and Vin[n − 1] together (G·H_F). Each DAC unit's
  bottom plate goes to VREFP through a transmission gate or to VREFN through an NMOS, as its line asks,
  in both phases.
- Every phase and DAC line enters through two inverters inside the block. The first gives the
  complement (_B) and the second the true phase (_K), so that each switch gate is driven by a local
  inverter and the supply current includes the clock drivers.

| switch | n / p width (L 0.13 um) | count |
|---|---|---|
| CA, CB bottom plates to VCM | 4u / 8u | 6 |
| summing node to VCMI | 6u / 12u | 2 |
| across CF | 2u / 4u | 2 |
| outputs together | 2u / 4u | 1 |
| the OTA's first-stage outputs together (inside the OTA) | 1u / 2u | 1 |
| DAC unit to VREFP | 1u / 2u | 16 |
| DAC unit to VREFN | 1u NMOS | 16 |
| clock inverters, first / second | 0.5u / 1u, 1u / 2u | 15 lines |

## Bootstrapped input switch

Each of the six input switches is an sg13_lv_nmos of 8u/0.13u whose gate is lifted about one supply
above the input while its phase is high (gatra/blocks/bootstrap.py, after the circuit of Abo and Gray).
While CK is low, a 218 fF boost capacitor charges to VDD and the gate is pulled to VSS through a
protect device. While CK is high, the boost capacitor's top plate joins the gate and its bottom plate
the input, so the gate sits 0.82 to 0.86 VDD above the input. A 55 fF ballast capacitor on the bottom
plate keeps it from dipping below VSS at turn-on.

| device | size | role |
|---|---|---|
| switch | nmos 8u/0.13u, 4 fingers | the input switch |
| boost | cap_cmim 12u x 12u | holds VDD across the gate drive |
| ballast | cap_cmim 6u x 6u | bottom plate to VSS |
| charge | pmos 2u/0.13u, well on the boosted node | recharges the boost capacitor |
| ground | nmos 2u/0.13u | resets the bottom plate |
| lift | pmos 4u/0.13u, well on the boosted node | joins the boosted node to the gate |
| follow | nmos 4u/0.13u | joins the bottom plate to the input |
| start, sense | nmos 1u/0.13u | pull the lift device's gate down and hold it |
| hold | pmos 1u/0.13u | holds the lift device off |
| protect | hv_nmos 2u/0.6u | gate at VDD, keeps the discharge device off the boosted gate |
| discharge | nmos 2u/0.13u | pulls the gate to VSS through protect |

The protect device's drain sits on the boosted gate, which reaches 1.99 V at ff_cold. Its drain to
bulk junction would put a thin-oxide device over the limit below, so it is a thick-oxide sg13_hv_nmos
at 0.6 um, the least length at which the kit rates it for 3.3 V.

No terminal pair of a thin-oxide device may exceed 1.65 V in operation, except gate to bulk across an
inverted channel. The SG13G2 Process Specification (Rev. 1.2, Sections 2.1 and 2.2) gives
VGS ≤ 1.65 V at 125 C for sg13_lv devices, and we apply it to every terminal pair. Sections 2.4 and 2.5
give 3.3 V for sg13_hv devices of at least 0.6 um (NMOS) and 0.5 um (PMOS).

`python benches/bootstrap/run.py` runs the switch alone into 600 fF at every corner with two tones of
±0.3 V (the band edge and 958 kHz) and prints the tracking error at the sampling instant, the
on-resistance and the largest voltage of every device. On the schematic, run on the working tree that
became commit 5ed8aed:

| corner | tracking, 958 kHz (mV) | on-resistance, 0.3 V to 0.9 V (ohm) | worst thin-oxide pair | protect D-B |
|---|---|---|---|---|
| tt | 0.148 | 116 to 149 | 1.472 V, switch G-B | 1.916 V |
| ss_cold | 0.219 | 158 to 230 | 1.546 V, switch G-B | 1.833 V |
| ss_hot | 0.231 | 178 to 236 | 1.490 V, switch G-B | 1.830 V |
| ff_cold | 0.111 | 89 to 111 | 1.447 V, switch G-B | 1.990 V |
| ff_hot | 0.142 | 118 to 140 | 1.394 V, charge G-D | 1.985 V |

The worst tracking error, 0.23 mV at ss_hot, is 0.019 %FS, and most of it is a delay of about 0.1 ns.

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

## Layout

The cell is 168.56 um wide and 289.49 um tall, 48796 um2 against the specification's 50000 um2 (the
area figure of `signoff run signoff/nss_mdac.toml`). The p half is on the left and the n half is its
mirror image about the cell's axis.

| rows, from the bottom | contents |
|---|---|
| line drivers | the fifteen two-inverter drivers (gatra.primitives.switches.line_driver) in one row under both halves, 3.66 um wide each, in a ptap ring |
| switch rows | per half, the eight DAC switches (switches.dac_switch) and the three bottom-plate return gates in the order of the array's buses, upside down so that their gates face the drivers, in a ptap ring |
| arrays | one 8 x 8 mim_array a half (6 x 6 units and a ring of dummies), the bottom-plate buses at the bottom and the top-plate pad at the top |
| band | per half, the summing node's reset gate and CF's reset gate, upside down beside the top-plate pad on the axis side, in a ptap ring, and the output short in the middle in its own ring |
| OTA | turned by 180 degrees so that its channel and port exits face the arrays, with the middle of its INP and INN exits on the cell's axis |
| beside the OTA | the three bootstrapped switches of each half, stacked (gatra/blocks/bootstrap.py, 24.93 x 20.65 um, five device blocks in their rings) |

Each of the OTA's ports leaves its channel on a TopMetal1 strap from a TopVia1 on its Metal5 track to the
OTA's top edge (gatra/blocks/ota.py, EXITS). OUTP and OUTN are stretched along their tracks so that
each leaves on the side of the half it feeds back to, and no feedback path crosses the other half. Every net of the
description is then routed by the grid router on Metal2 to Metal5, and the summing nodes (XP, XN) and
the inputs (INP, INN) and the bottom plates of CB1 and CB2 run between VSS rails with caps at their ends. Ports are Metal3 pads on the cell's
edge: the lines and references at the bottom, the inputs at the top corners.

Wiring capacitance from the extracted netlist of the run under Figures (build/signoff/nss_mdac/netlists,
every coupling capacitor of the net summed, the MIM units themselves left out):

| net | total (fF) | to VSS (fF) | largest other couplings (fF) |
|---|---|---|---|
| XP (p summing node) | 100.7 | 44.7 | CB1_P 8.0, CA_P 7.7, CB2_P 7.7, OUTP 6.0, XN 5.0, VCMI 4.0 |
| XN (n summing node) | 98.8 | 46.2 | CA_N 7.9, CB1_N 7.8, CB2_N 7.7, OUTN 5.8, XP 5.0, VCMI 4.0 |
| OUTP | 288.5 | 182.6 | OUTN 29.6, VDD 12.1, the OTA's O1N 10.2, CA_P 8.3, the OTA's CASN 7.4, XP 6.0, CB1_P 5.8, P1_K 4.2 |
| OUTN | 276.0 | 175.3 | OUTP 29.6, VDD 9.5, the OTA's O1P 9.2, CA_N 7.4, CB1_N 6.9, XN 5.8, the OTA's TAIL 5.8 |

The couplings of XP and XN to the bottom plates are the arrays' own fringes beside the units, and they
scale with the capacitors. The 6.0 fF from XP to OUTP adds 2 % to CF (300 fF), and 5.8 fF from XN to
OUTN does the same on the n side. We have not split each output's 180 fF to VSS by where it lies.

A CB that waits holds its sample on a floating bottom plate for a whole period. Its largest coupling to
a net that steps meanwhile is 9.2 fF (CB1_P to CA_P), against 600 fF of CB. Before the arrays had DUM
tracks between their bottom-plate tracks and before the CB routes were shielded, that coupling was
107 fF (CA_P to CB2_P), and the extracted stage read a gain of 4.31 (design review, L8).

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
  time before P1 starts to fall. The MDAC's benches start with P1, P1E, P1A and P1B already high, so
  that the operating point is the reset of period 1 with both CBs sampling.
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

## Benches

benches/nss_mdac/settling.sp and gain.sp drive the MDAC with ideal supplies and references, 100 fF of
next-stage load on each output, and every clock, DAC line and input from PWL files that `make` writes
from gatra/model/sequences.py (benches/nss_mdac/README.md has the sequences). Their post scripts read
the waveforms through gatra/checks/waveforms.py.

- settling, at IBIAS 1.7 uA: four residue steps of ±FS/2, two through the DAC path and two through the
  input path, each read at the end of its 250 ns amplify phase and again at the end of the same step
  with a 1 us amplify phase. error_pct_fs is the largest difference in percent of FS. The bench also
  prints the output common mode at every amplify end (our row mdac_cm_error, 30 mV) and the largest
  terminal-pair voltage of every thin-oxide device in the six bootstrap circuits (our row
  bootstrap_device_voltage, 1.65 V). The input reaches only ±FS/4 here (below).
- gain, at IBIAS 1.7 uA: ±FS/8 inputs at code 4 and codes 5 and 3 at zero input, each read after a
  warm-up period, then ±FS/16 held for six periods at code 4, read in the last period of each CB.
  A held input repeats its residue, so the held periods carry whatever one residue leaves in the next.
  error_pct is the largest of the four errors against 4 (input path, DAC path, held CB1 and held CB2),
  each taken from the difference of two residues so that offsets cancel. A second, short transient at IBIAS 2.3 uA gives
  idd_ua, the VDD source's current averaged over two whole periods, clock drivers and IBIAS included.

## Figures

After extraction, from `.ci/run` on a clean clone of commit f87a0de, pinned to seven cores
(build/signoff/nss_mdac/spec/values.csv of its `signoff run signoff/nss_mdac.toml`). The speed and
accuracy rows run at IBIAS 1.7 uA, the supply row at 2.3 uA and 1.2 V.

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit | least margin |
|---|---|---|---|---|---|---|---|
| settling_error (%FS) | 0.0212 | 0.0178 | 0.0817 | 0.0109 | 0.0182 | at most 0.25 | 0.168 at ss_hot |
| gain_error (%) | 1.430 | 1.299 | 1.730 | 1.455 | 1.830 | at most 2 | 0.170 at ff_hot |
| supply_current (uA) | 46.1 | 42.4 | 46.7 | 46.4 | 50.6 | at most 60 | 9.4 at ff_hot |
| mdac_cm_error (mV), ours | 13.7 | 5.1 | 5.6 | 25.3 | 23.8 | at most 30 | 4.7 at ff_cold |
| bootstrap_device_voltage (V), ours | 1.316 | 1.544 | 1.310 | 1.413 | 1.413 | at most 1.65 | 0.106 at ss_cold |

gain_error_mc reads 1.357 % to 1.573 % over the 40 mismatch samples at tt (sample 5 the worst), a
margin of 0.427 points. The area is 48796 um2 (`signoff run`'s area figure), against 50000 um2. DRC, LVS
and extraction of the MDAC and the OTA passed in the same run.

The gain of each path in the same run (post.log of each gain run):

| corner | input path | DAC path | held, CB2 | held, CB1 |
|---|---|---|---|---|
| tt | 4.0089 | 3.9895 | 3.9428 | 3.9886 |
| ss_cold | 4.0111 | 3.9928 | 3.9480 | 3.9908 |
| ss_hot | 3.9994 | 3.9783 | 3.9308 | 3.9744 |
| ff_cold | 4.0071 | 3.9921 | 3.9418 | 3.9899 |
| ff_hot | 3.9871 | 3.9768 | 3.9268 | 3.9748 |

The held periods of CB2 set the row at every corner, about 1.1 points below those of CB1. In the
extracted netlist the waiting CB1's bottom plates couple 5.78 fF to OUTP and 6.87 fF to OUTN, and the
waiting CB2's less than 1.7 fF. A waiting CB floats beside the summing node through the amplify phase,
so that coupling adds to CF while CB2 delivers and CB1 waits. With the four couplings of CB1 and CB2 to
the outputs deleted from the extracted netlist of the same tree, the gain deck at tt (run with ngspice
alone) read 3.9929 for the held periods of CB2 and 3.9905 for CB1, so those couplings account for the
difference. Just before P1E falls in the held periods of the gain deck at
tt, XP − XN is 0.001 mV and CF holds 0.004 mV (that deck with the summing nodes written out, run with
ngspice alone on the netlist of the same tree), so the reset carries nothing of the last residue into
the next.

The output common mode missed our row at every corner with the OTA's earlier routing: 54.3 mV at tt
and 37.9 mV to 49.9 mV at the other corners (`signoff run signoff/nss_mdac.toml` on the working tree
that became commit 007df1e). The error followed the differential output, because OUTN's Metal5 track
and its stretch to the port's exit ran 400 nm above the track of the first stage's sense node CMS1 for
64 um, which gave 8.9 fF from OUTN to CMS1 against 1.1 fF from OUTP. The OTA's router now keeps the
nodes of both common-mode loops under the VSS track and the outputs over it, and each track reaches its
port's exit in the router's plan, so the neighbours of the long output tracks are known (doc/ota.md).
OUTN couples 0.77 fF to CMS1 and OUTP 1.11 fF in the run above. The row is met at every corner, but
the ff corners keep 25.3 mV and 23.8 mV, both at the first amplify end (0.5 us), whose residue is
zero. In the ff_hot deck of commit b77caee, which read 25.5 mV, run again with ngspice
alone, the bench read 25.77 mV with the couplings of OUTP and OUTN to the eight common-mode nodes set
equal, and 24.85 mV with them removed, so those couplings do not set the ff figure. Its cause is not
found yet. On the schematic the same bench read 14.75 mV at worst.

The P1_K line also drives the OTA's reset gate now, and in the extracted netlist it couples 1.40 fF to
the OTA's VCMFB node through the MDAC's own wiring. We have not traced where.

## Second measures

- Gain at tt: the OTA's open-loop gain at IBIAS 1.7 uA is 66.9 dB (`signoff sim signoff/nss_mdac.toml
  ota_loop --schematic --corner tt --samples 0 --at ibias_current=1.7u`), and β = 300/(300 + 1200 + 600
  + 28.5) = 0.141 with the pair's input capacitance at tt, so 1/(Aβ) gives −0.32 %. The OTA alone in
  the same network with ideal switches settles 0.337 % short of FS/2 (ota_step at tt, 1.7 uA). After
  extraction the held periods of CB1 read −0.28 % at tt (the run under Figures), within 0.04 points of
  both. The DAC path reads −0.26 %, the held periods of CB2 −1.43 % (Figures, above), and the input
  path +0.22 %, of the other sign. We have not found the cause of the input path's sign.
- Supply at tt: `python benches/nss_mdac/branches.py` (operating point of the schematic in the reset
  state at tt, IBIAS 2.3 uA, 1.2 V) sums the currents of every branch from VDD and IBIAS to 43.77 uA,
  the same as the OTA's own ota_supply_current at tt (43.77 uA). The gain bench's whole-period average,
  46.06 uA, is 2.29 uA more, which is what the clock drivers, switches and bootstrap circuits draw on
  their edges; about 1.2 pF switched from 1.2 V at 2 MHz would be 2.9 uA.
- Settling at ss_hot: the OTA alone settles its FS/2 step to 0.031 %FS in 240 ns with ideal switches,
  7.40 time constants (doc/ota.md). The MDAC's worst step at ss_hot reaches 0.0817 %FS (the run under
  Figures), 6.42 time constants of its FS/2 step, so the switches, their parasitics and the clock edges
  cost about 1.0 of a time constant. A factor of 2 in the time constant would show as a factor of about
  20 in the error.

## Faults

Each planted fault of the specification is a patch under tests/faults and a [[fault]] entry of
signoff/nss_mdac.toml, whose build remakes the views that the patch touches. The faults check of
`signoff run signoff/nss_mdac.toml` applies each to a copy of the project and requires the named check
to fail there.

| fault | patch | build | must fail |
|---|---|---|---|
| tail_quarter | the drains of nine of the twelve output units of the OTA's tail mirror are left open, in the schematic and the layout, so the tail keeps a quarter of its W and of its current | make ota nss_mdac | spec:settling_error |
| cf_doubled | CF takes the four CB2 units of the top and bottom rows of each array, 8 units | make nss_mdac | spec:gain_error |
| dac_unit_moved | D1 trades places with the dummy on its left in the MDAC's arrays | make nss_mdac | make check-centroid |
| dac_units_swapped | D3 and D4 trade places in the MDAC's arrays | make nss_mdac | make check-centroid |
| m2_bias_short | a Metal2 bar from BP to CASN in the OTA's generator | make ota nss_mdac | lvs |

In `.ci/run` on a clean clone of commit f87a0de (the run under Figures) the faults check caught all
five: tail_quarter by spec:settling_error at every corner (5.41 %FS to 13.14 %FS, the worst at ss_hot),
cf_doubled by spec:gain_error at every corner (62.53 % to 63.16 %, the held periods included),
m2_bias_short by LVS of nss_mdac (xota/bp and xota/casn unmatched), and both unit moves by
`make check-centroid`. The faults check took 1652 s.

An earlier clean-clone run on cores 0 and 1 (commit 940481c) stopped tail_quarter's run at the
60-minute time-out of a fault's run, when a settling run took 15 to 18 minutes with the 5 us long
phase. signoff/nss_mdac.toml keeps patience = 3 so that a loaded machine does not stop that run. The
earlier patches of this fault turned the cut units into dummies, which shorted IBIAS to VSS through the
dummies' strap, or removed only their drain vias, which broke LVS and with it the probe names that the
settling bench reads.

## Weaknesses

- The output common mode meets our row with only 4.7 mV of margin at ff_cold, and the cause of the ff
  corners' 24 mV to 25 mV is not found (Figures).
- The gain row keeps 0.17 points of margin at ff_hot. The held periods of CB2 set it at every corner,
  about 1.1 points below CB1, because the waiting CB1's bottom plates couple 5.8 fF and 6.9 fF to the
  outputs (Figures). We have not found where those couplings lie. In each array CB1's units sit beside
  CF's, and CB2's do not.
- bootstrap_device_voltage reads 1.544 V at ss_cold (a sense device's gate to bulk, 1.4 ns after P1
  rises), against 1.413 V in the CI run of commit b77caee, before the OTA's reset gate. The P1_K line
  now also carries that gate and its wire, 53.5 fF of wiring against 48.1 fF in the extracted netlist of
  commit fe912cc, which slows its edges, but we have not shown that this is the cause.
- The settling bench drives the input only to ±FS/4. With periods at ±FS/2, ngspice stopped on a time
  step too small at the P1 edge after the input moved to or from full scale (ff_cold with trapezoidal
  and gear integration, ff_hot and tt with gear). The bootstrap bench reaches full scale on one switch.
- device_vmax_v is read at the sampled time points, and the first point after a channel stops being
  inverted can lie past the instant, so the figure can read up to about 0.09 V low
  (benches/nss_mdac/README.md).
- The gain bench measures codes 3, 4 and 5 only, and CB2 only with the held input.
- A settling run on the extracted MDAC takes about 4 minutes and a gain run about 4 minutes (the CI
  run of commit f87a0de, doc/ci_budget.md), and building the MDAC takes 6.5 minutes, so CI does not fit 60 minutes on two cores (doc/ci_budget.md).
- The summing nodes leave the OTA on TopMetal1 straps over its upper rows, which have no shield.
- The bootstrapped switch's boosted gate runs 24.7 um of wire inside the cell, and we have not measured
  its coupling to IN and OUT.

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
