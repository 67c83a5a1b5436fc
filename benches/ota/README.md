# OTA loop bench

ota_loop.sp places one instance of the OTA in the amplify-phase network of the MDAC and measures its three loops with Tian's double injection. Every run works on the same instance, and only AC magnitudes change between runs (`alter`), so a mismatch sample keeps one draw through all of them.

| figure | meaning |
|---|---|
| dc_gain_db | differential return ratio at 10 Hz divided by beta at 10 Hz, in dB |
| pm_deg | 180 + phase of the differential return ratio at its unity crossing |
| cm_pm_deg | the smaller margin of the two CM loops |
| cm_error_mv | distance of the output common mode from VCMO at the operating point |
| ugf_mhz | unity crossing of the differential return ratio, where pm_deg is read (no row; for the settling budget) |
| supply_ua | current from the supply source into the OTA's VDD pin and the IBIAS source, at the operating point |

The bias current is the parameter ibias_current (2 uA), so a run can move it, for example `signoff sim signoff/nss_mdac.toml ota_loop --schematic --at ibias_current=1.8u`.

## Network and operating point

The deck includes build/benches/stage.inc, which `make` writes from the stage's capacitor table (gatra/blocks/capacitors.py), so the network always holds the MDAC's own capacitors. Each side has CS = 1.2 pF (CA and the waiting CB) and CDAC = 600 fF from the summing node to a quiet 0.6 V node, CF = 300 fF from the opposite output, and a noiseless 10 TOhm resistor across CF. Each output has 100 fF of next-stage load.

The 10 TOhm resistor cannot carry the DC operating point. The kit's PSP model gives each input of the OTA about 0.5 pA of gate current (an ngspice operating point of one sg13_lv_nmos of 8u/0.5u at tt, VGS 0.3 V and VDS 0.15 V, gave 0.44 pA), which is about 5 V across 10 TOhm, and with DC feedback from output to input alone the network also has a solution with the OTA off and every node near VSS. Two bench elements stand for what the reset phase does in the MDAC:

- A servo of two ideal voltage sources, each reaching its summing node through 1e15 H, closes the differential loop with unity gain at DC and holds the summing-node common mode at 0.6 V. The inductors are 6e16 Ohm at 10 Hz, so no AC figure sees them.
- A common-mode-only conductance of 1 uS from each summing node to the quiet node holds the summing-node common mode below about 110 kHz. In the MDAC the summing nodes are reset every 500 ns, so their common mode floats only inside the amplify band. Without this element the output common mode reaches the tail through CF at low frequency, and the first-stage CM return ratio turns negative at low frequency (this deck without the two lines, on the schematic at tt, gave -336 at 1 Hz). Both injections cancel in differential mode, so the differential figures do not see it.

The .nodeset lines only help convergence.

## Return ratio

A series voltage source splits the loop into a driving side x and a driven side y, with v(y) = v(x) + Vi. A shunt current source injects Ii into x. We run twice, once with Vi = 1 and once with Ii = 1, and take V = v(x) from the first run and I, the current through the series source into y, from the second. Then

    T = -(V + I) / (1 + V + I)

which is Middlebrook's (Tv·Ti - 1)/(Tv + Ti + 2) written in those two quantities. For a network described at the break by y-parameters it equals (y12 - y21)/(y11 + y22 + 2·y21), Tian's return ratio, and it is positive at low frequency for negative feedback.

The differential probe has a series source and a shunt source on each side, driven with opposite signs. V is half the differential summing-node voltage and I half the differential current into the OTA inputs, which is the half-circuit form of the same formula.

Each CM loop is broken at its small series resistor RSk between the sense midpoint cmsk and the gate net cmgk. A current I from cmsk to cmgk is the Norton form of a voltage I·RSk in series with RSk, and the shunt current goes into cmgk. With unit currents, V = v(cmgk)/RSk - 1 and I = (v(cmsk) - v(cmgk))/RSk + 1. RSk is read from the shunt run at 1 Hz, where the gates draw no current. On a draft of the OTA's schematic the Norton form gave the same CM loop gain as an ideal series source inserted in the netlist, within 0.01 dB from 1 Hz to 10 GHz and within 0.01 degree up to 100 MHz. That comparison ran during design and is not kept as a test.

## Feedback factor

The summing node obeys yx·vx + yf·vo + iy = Iinj in both differential runs (vx the summing node, vo the output, iy the current into the OTA input, all half-differential). The two runs give yx and yf at each frequency, the first run gives the OTA's input admittance yin = iy/vy, and beta = yf/(yx + yin). The 10 Hz point therefore holds whatever the DC path across CF does at 10 Hz, and dc_gain_db stays the OTA's open-loop gain even when the DC path dominates there (the known-answer test runs it with 1 GOhm as well).

## Margins

The phase is unwrapped from 1 Hz. Every unity crossing counts and the smallest margin is printed. A loop whose gain at 1 Hz is not above 1 with a positive real part, or which never crosses 1, prints no figure and a line starting with `ota_loop:`, so that row fails.

## Requirements on the cell

- Ports in the order INP INN OUTP OUTN VCMO IBIAS RESET RESETB VDD VSS. The benches hold RESET at 0 and RESETB at VDD, so the cell's reset switch stays open.
- Nets cms1, cmg1, cms2 and cmg2 inside the cell, with only RS1 and RS2 between each pair and only gates on cmg1 and cmg2.
- The AC runs must land in plots ac1 to ac6, which is the case when the deck's own control block is the only one that runs analyses.

# OTA step bench

ota_step.sp holds the OTA in the same network with ideal switches (1 Ohm on, 1e15 Ohm off). Until 250 ns the reset shorts each CF and the two outputs and holds the summing nodes at 0.6 V. The reset then opens, and the CS bottom plates step by ±75 mV in 1 ns, which the loop turns into a step of FS/2 (0.6 V differential) at the output. step_sign = 1 or -1 picks the direction.

| figure | meaning |
|---|---|
| step_error_pct_fs | magnitude of the differential output 240 ns after the reset opens less its value 5 us later, in percent of the 1.2 V full scale |
| step_constants | ln(0.6 V / that difference), the time constants that the step settled by |
| settled_v | the differential output 5 us after the reset opens |

No row reads the bench, so `signoff run` does not run it. `signoff sim signoff/nss_mdac.toml ota_step --corner ss_hot --at ibias_current=1.7u --at step_sign=1,-1` runs it (with --schematic on the schematic).
