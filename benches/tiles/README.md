# Tile benches

The three decks measure the characterisation rows of signoff/tiles.toml on the extracted netlists of
three tiles of the primitive grid (gatra/tiles.py), each extracted with wire and contact resistance
(parasitics = "rc"). `signoff run signoff/tiles.toml` gave the figures below at tt, ss_cold and ff_hot, in the two-core CI run of commit 8f68876 (doc/ci_budget.md).

| row | tile | worst | corner |
|---|---|---|---|
| mirror_ratio (at most 1 %) | mirror_nmos_r1_w1u_l1u_f1_d1 | 0.0043 % | ss_cold |
| cap_unit_spread (at most 0.5 %) | mimarray_u5p8u_c4_r4_d1_dd0c2326 | 0.095 % | ff_hot |
| resistor_ratio (at most 0.5 %) | rstring_rppd_w1u_l10u_r1_2_d1 | 0.011 % | ff_hot |

No row applies mismatch, so each figure holds only the systematic error of the drawing and its wiring.

## mirror

mirror.sp forces 5 uA into IN of the 1:1 NMOS mirror and holds OUT at the voltage of IN with a
voltage-controlled source, so both halves see the same VDS. ratio_error_pct is 100·|I(OUT)/I(IN) − 1|.
tests/test_mirror_bench.py runs the deck on two stand-ins of six devices against five and five against
six (by m, so the ratio is exact), which must read 20 % and 16.7 %.

## rstring

rstring.sp forces 10 uA through each resistor of the 1:2 rppd string and reads the voltage across it.
ratio_error_pct is 100·|(R_b/R_a)/2 − 1|, and an open resistor prints nothing. tests/test_resistors.py
holds the deck against stand-ins with a known 1 % error in both directions, and holds the extracted
resistances recorded in tests/cases/rstring_signoff_sim.txt within 3 % of the kit's sheet figures.

## caparray

caparray.sp measures the unit capacitance of the 4 x 4 cap_cmim array with its dummy ring, `mim_array("5.8u", 4, 4, ["abcd", "efgh", "ijkl", "mnop"], {"a": "U1", ..., "p": "U16"}, pairs=[("U1", "U16"), ..., ("U8", "U9")], dummies=1)`. Every active unit of that tile has its own bottom-plate port (U1 to U16), so each unit can be read alone. The deck runs one AC analysis at 1 MHz for each unit, with that unit's bottom plate driven by 1 V and every other bottom plate, DUM and the top plate at AC ground. The top plate sits at VDD/2 for DC. The unit's capacitance is the imaginary part of the top-plate current divided by 2πf, so it holds the unit's own parasitic capacitance to TOP and nothing that goes to another bottom plate.

| figure | meaning |
|---|---|
| unit_spread_pct | largest \|C_i − mean\| / mean over the 16 units, in % (row cap_unit_spread, at most 0.5 %) |
| unit_ff | mean unit capacitance in fF |

If a run is short or any unit reads no positive capacitance, the deck prints neither figure, so the row fails.

The kit's sheet figures give 1.5 fF/um2 · 5.8² + 0.04 fF/um · 4 · 5.8 = 51.39 fF at tt, and the deck reads exactly that on the schematic. On the extracted netlist (`signoff sim` in a scratch copy, recorded in tests/cases/caparray_signoff_sim.txt) it read 52.245 fF at tt with a spread of 0.086 %, 0.078 % at ss_cold and 0.095 % at ff_hot. The extra 0.86 fF is each unit's TopMetal1 stubs and fringe to its own bottom plate. Units on the edge of the active block have one stub fewer that runs on to a neighbour, which is most of the spread.
