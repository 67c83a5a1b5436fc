# Bandgap

The reference is a current-mode sub-1 V bandgap in the Banba arrangement. Two diode-connected
npn13G2 branches (4 units and 32 units) each sink a PTAT current through R1 and a CTAT current through
R2, an NMOS-input error amplifier holds the branch nodes A and B equal, and two more legs of the same
PMOS mirror send the summed current into R3 (node VR, 0.6 V) and out of IBIAS_OUT. A source follower
copies VR to VREF for the MDAC's DAC. `gatra.blocks.bandgap` holds the netlist description, and `make`
writes the schematic to build/spice/bandgap.spice. The layout is not drawn yet, so every figure here
is from the schematic.

## Ports

| port | direction | description |
|---|---|---|
| VREF | out | 0.6 V, buffered, with 2.2 pF of cap_cmim to VSS |
| IBIAS_OUT | out | bias for the MDAC, about 2 uA sourced into an NMOS diode |
| VDD, VSS | supply | 1.08 V to 1.32 V |

## Circuit

The sizing figures in this section (the one-unit spread, the resistor values, the latch of shorter legs,
the detector's release levels and the pull-down's leakage) come from ramp transients of the schematic
in scratch decks during the design, which are not kept, and over 40 seeds for the spread.

- Core: branch 1 is four npn13G2 units in parallel, branch 2 thirty-two. The kit gives every
  npn13G2 a 10 % sigma of emitter area (qarea in its HBT mismatch library), and VREF carries the
  first branch's VBE about 4.7 times. With one unit against eight the 40 samples of VREF spread with
  a sigma of 20.1 mV and one sample read 0.675 V, so the branch ratio of 8 is kept at four times the
  units.
- Resistors: rppd 0.5 um wide. R2 of each branch and R3 are one interdigitated string of ratios
  7, 7 and 4 with a dummy at each end (74.55 um units), because R3/R2 sets VREF one for one. R1 is a
  separate 133.7 um resistor in two segments, since a string takes at most three resistors. At tt
  R1 = 68.17 kOhm, R2 = 531.97 kOhm and R3 = 303.98 kOhm, so R2/R1 = 7.8 and each leg carries about
  2 uA.
- PMOS legs: four equal 12u/6u devices (two fingers) for A, B, VR and IBIAS_OUT. They are separate
  devices in the description because the mirror generator draws a diode-connected reference, which
  these legs have not. The layout will put them in one matched row. Shorter legs (3u/12u) latched at
  ss_cold for lack of headroom.
- Error amplifier: an NMOS ABBA pair of 10u/10u with PMOS loads of 3u/10u, whose VSG matches the
  legs', so that the branch difference stays within 0.3 mV at every corner. The tail takes 0.55 uA
  from a bias leg and an NMOS diode (NB), which also bias the buffer.
- Buffer: a two-stage amplifier (NMOS 8u/4u pair, about 1 pF of Miller cap_cmim) drives node G,
  which regulates a small replica follower (10u/0.5u) to VR. G reaches the main follower (NMOS
  75u/0.5u, fifteen fingers) through about 0.28 MOhm of rhigh and 7.4 pF of cap_cmim (node GF), so the DAC's
  charge never enters the loop and the follower answers the DAC's kicks alone. Follower and replica
  sit on sinks of 15 and 2 bias units, the 7.5 : 1 of their widths, so both run at one current
  density and VREF equals VR. The follower's sink takes its gate through its own filter (NF), so the
  kick that its drain couples back stays off NB. VREF has 2.2 pF of cap_cmim.

- Start-up: a long PMOS (0.3u/50u, 0.1 uA to 0.36 uA) pulls node S up while VR is low, and two
  inverters turn on a 0.3u/12u NMOS that pulls the legs' gate VG down. The detector on VR releases
  at 0.35 V (hot) to 0.45 V (cold), 60 % to 75 % of the final core current, where the branch
  difference is tens of millivolts. The pull-down is 12 um long so that its leakage into VG at ff_hot
  stays near 3 nA (a 2 um device leaked 77 nA).

## Start-up and the operating point

Every bench starts from a discharged circuit and a supply ramp from 0 V to {vdd} in 10 us, with no
initial condition, nodeset or operating-point guess, and every figure is judged only when VREF ends
within 0.57 V to 0.63 V (benches/bandgap/README.md). ngspice finds no DC operating point for the
schematic, so the noise bench reaches its point with a transient from all-zero.

The project's start-up case runs the same start-up deck on a second view of the description,
bandgap_offset, which puts a source of offset_v in series with the error amplifier's input at B.
tests/test_bandgap_start.py runs it at every corner with +5 sigma and −5 sigma, and each run must
start. The signed-off cell holds no such source.

## Buffer under the DAC load

The vref bench holds VREF at the ends of both phases to the unloaded value (benches/bandgap/README.md).
On the first buffer, a 40u/0.5u follower behind 2 MOhm and 1 pF, load_error_pct read 0.0123 % to
0.0189 % and sample_error_pct 0.0144 % to 0.0221 % at the five corners. VREF rose under the load
instead of falling, so the follower's output resistance was not the cause. A probe at tt showed GF
about 0.1 mV above its unloaded value between kicks and G only 0.011 mV: each kick dips GF, and the
filter holds only the average of GF at G. Three changes were tried, each run with `signoff sim
signoff/bandgap.toml vref --schematic --samples 0` at the five corners:

| attempt | change | load_error_pct | sample_error_pct | result |
|---|---|---|---|---|
| 1 | hold 70u x 70u with the filter cut to keep 2 us, a filtered sink gate, sink 14 units | 0.00086 to 0.00324 | 0.00169 to 0.00226 | VREF 5 mV low, follower and replica at unequal current densities |
| 2 | attempt 1 with the follower at 75u and sinks of 15 and 2 units | 0.00103 to 0.00236 | 0.00235 to 0.00377 | kept |
| 3 | attempt 2 with both followers at L = 0.25 um | 0.00108 to 0.00288 | 0.00059 to 0.00089 | rejected: at ss_cold G reached 1.040 V of 1.08 V and VREP sat 6.5 mV below VR |

The cost is area: the gate's hold capacitor grew from 676 um2 to 4900 um2 of MIM, and the sink's
filter adds 676 um2 more. The bandgap has no area row.

## Figures

All on the schematic, from `signoff run signoff/bandgap.toml` on the working tree of this change
(every row also fails on the layout, which does not exist yet). Limits in brackets are ours.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst margin |
|---|---|---|---|---|---|---|---|
| vref_value (V) | 0.57 to 0.63 | 0.59936 | 0.60206 | 0.60160 | 0.59830 | 0.59965 | 0.0279 |
| vref_load_error (%) | at most 0.005 | 0.00127 | 0.00117 | 0.00236 | 0.00120 | 0.00103 | 0.00264 |
| startup (us) | at most 20 | 5.52 | 12.98 | 7.45 | 2.63 | 1.30 | 7.02 |
| supply_current (uA) | at most 25 | 20.93 | 19.19 | 18.49 | 23.91 | 23.07 | 1.09 |
| vref_sample_error (%) | (at most 0.005) | 0.00241 | 0.00235 | 0.00377 | 0.00237 | 0.00303 | 0.00123 |
| ibias_out (uA) | (1.7 to 2.3) | 1.983 | 1.831 | 1.776 | 2.218 | 2.159 | 0.076 |
| vref_noise (uVrms) | (at most 60) | 251.3 | 216.3 | 298.4 | 222.7 | 317.9 | missed by 257.9 |
| tempco (ppm/K), stretch | at most 20 | 7.22 | 6.60 | 6.60 | 17.96 | 17.96 | 2.04 |
| line_regulation (mV/V), stretch | at most 5 | 2.31 | 1.33 | 7.16 | 2.90 | 5.93 | missed by 2.16 |
| psrr (dB), stretch | at least 50 | 36.4 | 32.8 | 30.1 | 40.7 | 36.9 | missed by 19.9 |

Over 40 mismatch samples at tt: vref_value_mc 0.57747 V (sample 9) to 0.62277 V (sample 24), mean
0.60014 V and sigma 9.2 mV, so the closer edge is 7.2 mV inside the window; ibias_out_mc 1.8935 uA to
2.0551 uA; tempco_mc (stretch) a mean of 42.75 ppm/K, missed. The supply current counts IBIAS_OUT.
The tempco bench sets its own temperatures, so the cold and hot corners of one process read alike.

The follower's transconductance, from a ramp transient of the schematic probed at 59 us (a scratch
deck, not kept), is 264 uS at tt (8.7 uA), 306 uS at ss_cold, 180 uS at ss_hot (7.7 uA), 378 uS at
ff_cold and 223 uS at ff_hot, above the 120 uS that finding 17 asks for at ss_hot. Its sink mirrors
the core's bias, which holds the current within 7.7 uA to 10 uA over the corners, rather than a PTAT
current.

### Second measures

tests/test_bandgap.py runs the schematic from the supply ramp at tt and holds the core to the hand
relations, with the resistors at the kit's sheet value (R1 = 67.9 kOhm, R2 = 530.0 kOhm,
R3 = 302.9 kOhm): A and B within 2 mV (0.26 mV), ΔVBE = 54.76 mV against VT·ln 8 = 53.76 mV, the PTAT
current ΔVBE/R1 = 806.6 nA against VT·ln 8/R1 = 791.8 nA, and VR = 0.60022 V against
(R3/R2)·(VBE + (R2/R1)·VT·ln 8) = 0.59569 V with VBE = 0.62282 V. Each must hold within 5 % (1.5 % for
VR), which catches a factor of 2 or a swapped sign. The vref bench checks its DAC model's charge
against the hand figures in every phase, and the noise integral is held to a hand case in
tests/test_bandgap_checks.py (benches/bandgap/README.md).

The noise is compared with a hand estimate of its white floor at tt. A fit of A/f + B to the noise
bench's spectrum at tt from 1 kHz to 50 kHz (the run above) gives a white floor of 0.61 uV/rtHz (0.66
from 100 Hz to 3 kHz) and a flicker part of 48 uV/rtHz at 1 Hz. The hand estimate takes each source's
white density at the operating point, with gm and currents read from a ramp transient at tt
probed at 59 us (a scratch deck, not kept), and with 4kT·(2/3)·gm for a device in
moderate inversion, 2qI for one in weak inversion and for the npn13G2 branches, and refers every source
at the amplifier's input to VREF by R3/R1 + R3/R2 = 5.03. Branch node A is 30 kOhm to VSS (the first
branch's 1/gm in parallel with R2) and branch node B 84 kOhm.

| source | at VREF (nV/rtHz) |
|---|---|
| error amplifier: pair (weak inversion, 0.27 uA a side) and loads | 357 |
| leg of branch B, into node B | 211 |
| leg of R3, into R3 (22.5 uS) | 151 |
| R1 | 141 |
| first and second branch's shot noise | 76 and 68 |
| leg of branch A, into node A | 75 |
| R2 of branch B, R2 of branch A | 75 and 27 |
| R3 | 71 |
| buffer's amplifier, at unity (its pair and loads taken like the error amplifier's, 0.27 uA a side) | 71 |
| sum of squares | 497 |

0.50 uV/rtHz by hand against 0.61 uV/rtHz fitted is 0.81 times, close enough to catch a factor of 2.
The fit and the hand sum are not kept as code, so no test holds them.

## Misses and weaknesses

- VREF noise is 216 uVrms to 318 uVrms in band against our 60 uVrms, at every corner. The spectrum at
  tt falls from 4.6 uV/rtHz at 100 Hz to 0.80 uV/rtHz at 10 kHz and 0.42 uV/rtHz at 100 kHz, so
  flicker noise and the white floor (Second measures) give about equal shares of the 251 uVrms. 60
  uVrms over 166.7 kHz allows 0.15 uV/rtHz in all, which the R3 leg alone takes. Three changes were
  tried on copies of the schematic with
  `signoff sim signoff/bandgap.toml noise --schematic --samples 0` (and startup), none kept:

  | attempt | change | noise_uv at the five corners | result |
  |---|---|---|---|
  | A | the amplifier's tail four times wider (2.2 uA), loads 12u/10u | not measured | at tt the noise run's transient fallback had not reached its point after 12 minutes and was stopped, and ss_cold ended on an ngspice error |
  | B | four times the gate area of the legs (24u/12u), loads (6u/20u) and pair (20u/20u) | 173 to 282 | start-up met (13.1 us at ss_cold); 11 % to 20 % less noise |
  | C | B with A's tail and loads 24u/20u | 159 to 285, ff_cold no operating point | VREF did not settle at tt, ss_cold and ff_cold (3.7 mV over the last 5 us at tt) |

  More gate area buys little, and lower white noise needs more current in the legs, R3 and the
  amplifier, while the supply row leaves 1.1 uA at ff_cold. The row is thus out of reach for this
  core within 25 uA, on these three attempts and the estimate above, and it stays in signoff/pending
  as missed.
- line_regulation (7.16 mV/V at ss_hot, 5.93 at ff_hot), psrr (30 dB to 41 dB) and tempco_mc (42.8
  ppm/K mean) miss their stretch rows.
- ngspice finds no DC operating point for the schematic, so the noise bench's point comes from a
  transient from all-zero (signoff notes this on the noise bench), and its figure moved from 501 to
  519 uVrms with the fallback's step from 20 ns to 2 us on a draft.
- The vref bench's eight periods a block do not reach a steady state with the buffer's 2 us filters
  (benches/bandgap/README.md), so its two error figures can read a little low.
- At ss_cold the buffer's driver is short of headroom: G sits at 0.97 V to 0.98 V on 1.08 V, and VREP
  is 1.4 mV to 1.6 mV below VR.
- The follower's bias is not PTAT, as the architecture asks, but a mirror of the core's bias current.
- The legs and the follower's large hold capacitor (4900 um2) will set the layout's area.
