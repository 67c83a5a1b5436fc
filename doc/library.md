# Library

GATRA's generators draw matched structures on IHP SG13G2 with the kit's SG13_dev PCells, through the
pip klayout module. Each generator is a function of typed parameters that returns one Tile: a klayout.db
cell, the SPICE subcircuit it stands for, its pins on metal, and the records of its matched groups,
rings, shields and bulk ties. The same call returns the same tile, and the cell's name is made from the
parameters, so a tile used twice is drawn once.

```python
from gatra import kit
from gatra.primitives import pairs

layout = kit.new_layout()
tile = pairs.mirror("nmos", ratio=4, width="1u", length="2u", dummies=1, layout=layout)
tile.write_gds("mirror.gds")      # labels every port on its pin's metal in the top cell
tile.write_spice("mirror.spice")  # the subcircuits, children first
```

## Sizes

Sizes are strings such as "0.5u". Every size must lie on the kit's 5 nm drawing grid and reach the
least value of the kit rule that bears on it. Any other size fails with an error that names the
parameter, the value and the rule, for example `length=0.133u is off the 5 nm drawing grid (rule grid)`
or `width=2.2u is under the 2.4u least side of rule TM1.a`. No size is snapped, so the subcircuit always
states what is drawn.

Thick-oxide devices start at a gate length of 0.45u for hv_nmos (Gat.a3) and 0.4u for hv_pmos (Gat.a4),
with fingers of at least 0.3u (the kit's declared least width). The process specification rates their
3.3 V only from 0.6 um (HV-NMOS) and 0.5 um (HV-PMOS) of gate length (SG13G2 Process Specification,
Rev. 1.2, Sections 2.4 and 2.5), so a block that puts more than 1.65 V across one draws it at least that long.
Pairs, mirrors, common-centroid arrays and detours take thin-oxide devices only.

A ring placed by `rings.guard`, `rings.double_guard` or `rings.guarded_mos` also refuses a clearance under
the least clean value for what it guards. That value comes from the shapes the guarded instances draw
nearest each side of their box and from what the ring draws inward of its diffusion (pSD by 30 nm, an
n-well band by NW.e), for example `clearance=0.46u of ring ring_ntap around device is under the 0.465u
least value of rule NW.d`. For the kit's devices it is 0.18u for an nmos in a ptap ring (M1.b), 0.465u for
an nmos in a double ring (NW.d), and 0 for a pmos in a single or a double ring. A thick-oxide device needs
0.27u in a single ring and for an hv_pmos double ring (TGO.b), and 0.59u for an hv_nmos double ring (NW.d1).
`rings.guard_ring` draws a
ring around a bare box and cannot see what lies inside, so its caller keeps these spaces.

## Generators

| generator | structure | ports |
|---|---|---|
| `mos.mos(kind, width, length, fingers, tap)` | fingered sg13_lv_nmos or sg13_lv_pmos (kind nmos, pmos), or thick-oxide sg13_hv_nmos or sg13_hv_pmos (kind hv_nmos, hv_pmos), gate, source and drain strapped on Metal2, with its own tap | D G S B |
| `pairs.abba_pair(kind, width, length, fingers, dummies, tap)` | two matched devices in the order A B B A with shared source and dummy units at the ends | DA DB GA GB S B |
| `pairs.common_centroid(kind, width, length, fingers, rows, dummies, tap)` | two matched devices in an even number of rows alternating ABBA and BAAB | DA DB GA GB S B |
| `pairs.mirror(kind, ratio, width, length, fingers, dummies, tap)` | a 1:ratio current mirror of identical units about one centroid | IN OUT S B |
| `caps.mim(width, length, down)` | one cap_cmim, with both plates brought down to Metal2, Metal3 or Metal4 if asked | PLUS MINUS |
| `caps.mim_array(unit, columns, rows, placement, names, pairs, centred, dummies, shielded)` | cap_cmim unit array with a dummy ring and a placement map, each unit's bottom plate on its own Metal4 track between two DUM tracks, down to its capacitor's Metal3 bus; the buses of shielded capacitors come first, each with a DUM line below it | TOP, one port a capacitor, DUM |
| `resistors.resistor(kind, width, length, segments, gap)` | rhigh or rppd in series segments with a substrate tap | PLUS MINUS B |
| `resistors.resistor_string(kind, width, unit_length, ratios, dummies, gap)` | two or three resistors of equal units, interdigitated about one centroid, in a substrate ring | PLUS1 MINUS1 PLUS2 MINUS2 [PLUS3 MINUS3] B |
| `bipolar.npn()` | one npn13G2 of the kit's only extracted size (one 0.07 um x 0.9 um emitter) with a ptap strip over the PCell's substrate ring; larger devices are units in parallel, and any other size is refused naming Nx, le or we | C B E S |
| `rings.guard(tile, instances, kind, net)` | a ptap or ntap ring around placed instances of a tile, recorded | (the tile's) |
| `rings.double_guard(tile, instances, ntap_net, ptap_net)` | an ntap ring inside a ptap ring, both recorded | (the tile's) |
| `rings.guarded_mos(kind, width, length, fingers, double)` | one device without its own tap, in its rings, thin or thick oxide | D G S B, and NW or SUB for a double ring |
| `detour.detour(kind, width, length, fingers, reach, shield)` | two devices joined around a wall by the grid router, the joining net shielded | IN OUT, and VSS or VDD |
| `switches.transmission_gate(nwidth, pwidth, length, fingers)` | an sg13_lv_nmos beside an sg13_lv_pmos of twice its fingers, drains joined (A) and sources joined (B) on Metal2, each device with its own tap under a Metal2 rail | A B ON OFF VDD VSS |
| `switches.inverter(nwidth, pwidth, length, fingers)` | an sg13_lv_nmos beside an sg13_lv_pmos of equal fingers, gates and drains joined on Metal2, each source taken round its drain strap to the Metal2 rail over its own tap | IN OUT VDD VSS |
| `switches.line_driver(first, second, length)` | two inverters in series, each stage given as (nwidth, pwidth, fingers), the first mirrored under the second so that their taps share one VDD and one VSS rail, with B taken from the first stage's drains to the second stage's gates on Metal3 between the device columns | IN B K VDD VSS |
| `switches.dac_switch(nwidth, pwidth, low_width, length, fingers)` | a transmission gate from PLATE to REFP (HIGH on its nmos, LOW on its pmos) with an sg13_lv_nmos of low_width from PLATE to REFN to its left, whose gate is LOW too and is joined to the pmos gate by a Metal2 band over the HIGH strap | PLATE REFP REFN HIGH LOW VDD VSS |

The switch cells keep their wiring on Metal1 to Metal3 and leave Metal4 and Metal5 free. No metal of
another net lies over any of their Metal2 pins, so a router on Metal2 to Metal5 can land on every pin
from above. The K pin of a line driver is therefore its two drain straps, without the bridge under the B
column. Cells placed side by side in one orientation need 0.24 um between their boxes for line drivers
(M2.e between the VDD jog of one and the VSS jog of the next) and 0.21 um for DAC switches (NW.f between
the pmos n-well of one and the REFN tap of the next).

In an array no two bottom-plate tracks run side by side. A capacitor whose bottom plate floats while it
holds a sample (the MDAC's waiting CB) would otherwise take up the steps of its neighbours through the
coupling of tracks that span a whole column: before the DUM tracks, the extracted MDAC showed 107 fF (the run is named in doc/design_review.rst, L8)
from CA's bottom plates to CB2's. The DUM tracks join the bottom row of dummies, and a unit too small
for tracks beside the TOP stub puts them anywhere under its column. An array whose column cannot hold
a DUM track beside every bottom-plate track fails with the count that fits.

The blocks (gatra/blocks) are built from a netlist description: each block writes its schematic from
the same table of instances and nets that it places and routes, so LVS holds the drawing to it. The
OTA is described in doc/ota.md.

## Routing

`route.Router` is the channel router of the blocks: each pin is lifted to a Metal4 column that runs
straight to its net's Metal5 track. It can shield a net of one pin with quiet Metal4 rails, capped at
both ends and joined to the quiet net's track, and it can route two nets as mirror images of each
other at equal length. `route.GridRouter` routes pin to pin on a grid of Metal2 to Metal5 tracks
around the shapes already drawn, with an optional shield in a reserved corridor and a quiet plate
under crossings where the metal between is free.

## Records and checks

The GDS carries the records as cell and instance properties, and two checks read them back from any
GDS without the library's help.

| check | command | it fails |
|---|---|---|
| centroid | `python -m gatra.checks.centroid FILE.gds ...` (`make check-centroid`) | a matched group whose centroid lies more than 5 nm off its declared axis, or whose members in the drawing are more or fewer than the count its axis record declares; every pair of units that a common-centroid selection uses together is a group of its own |
| rings | `python -m gatra.checks.rings FILE.gds ...` (`make check-rings`) | a recorded ring whose diffusion or Metal1 is not one closed loop around what it guards, or lacks contacts on a side or corner; a shield that leaves part of a side or a free end of its net uncovered; a device whose bulk has no tap of its net in its own tile and no ring of its net around it; a transistor channel or resistor body that no tile with a bulk record covers |

Both fail, and never pass, on a missing or garbled record, an unreadable GDS or a layer that the kit
does not know. The primitive grid of signoff/tiles.toml (gatra/tiles.py) holds the generators to
signoff's DRC, LVS and extraction at 80 sizes, with the three characterisation benches of
benches/tiles/README.md.
