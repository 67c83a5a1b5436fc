# NSS MDAC

The MDAC is the first-order noise-shaped stage of the reference paper (Highly Linear Noise-Shaped
Pipelined ADC Utilizing a Relaxed Accuracy Front-End, Section IV.A), fully differential, at 2 MS/s with
G = 4. `gatra.blocks.nss_mdac` describes it as a netlist of library tiles, and `make` writes its
schematic to build/spice/nss_mdac.spice. Its layout is not drawn yet, so every figure below is from
the schematic.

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
  each CF is shorted while P1E is high, so the OTA stays in a closed loop through the reset, and the
  outputs are shorted together while P1 is high. P1E falls first, so the sampled charge is fixed on the
  top plates before the input switches open (bottom-plate sampling).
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
on-resistance and the largest voltage of every device. On the schematic:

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
  time before P1 starts to fall. The MDAC's benches start with P1, P1E and P1A already high, so that
  the operating point is the reset of period 1.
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
