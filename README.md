# GATRA

GATRA (Generated Analog Tiles for References and ADCs) is a Python library of klayout.db layout generators for matched analog structures on IHP SG13G2, using its 1.2 V CMOS devices. Each generator returns a tile, which holds the layout cell, the SPICE subcircuit it stands for, its pins and the records of its matched groups and guard rings.

The library is proved by two blocks built from it and signed off:

- a first-order noise-shaped pipeline stage MDAC at 2 MS/s
- a sub-1 V current-mode bandgap, which supplies the MDAC's DAC reference

## Requirements

- `signoff`, the project's sign-off command
- ngspice 45, KLayout 0.30, Magic 8.3 and netgen
- the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk)
- Python 3.11 or newer, with venv

## Use

| command | what it does |
|---|---|
| `make` | creates .venv on first use and builds every layout, netlist and view into build/, and again only after a source changed |
| `make test` | runs pytest, the centroid test and the ring check, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make ota` | rebuilds the OTA's views only |
| `make nss_mdac` | rebuilds the MDAC's layout and schematic and the benches' PWL files (the routing takes about 6.5 minutes) |
| `make bandgap` | rebuilds the bandgap's schematic and its offset view for the start-up test |
| `make tiles` | rebuilds the primitive grid of signoff/tiles.toml only |
| `make check-centroid` | holds every matched group in the built GDS to its declared axis, within 5 nm |
| `make check-rings` | holds every recorded guard ring, shield and bulk tie in the built GDS to the drawing |
| `make clean` | removes build/ |

A block is signed off only when its run ends with the line SIGNOFF PASS. A run that ends with SIGNOFF OPEN has failing items, and every one of them is listed in signoff/pending. `make test` accepts both, and fails on any other last line. The output of each run is kept in build/signoff-NAME.out.

## Repository

| path | contents |
|---|---|
| gatra/ | the library: kit access, tiles, primitives, router, blocks, sizing, behavioural model, checks |
| benches/ | ngspice decks and their post scripts, one folder for each block |
| signoff/ | sign-off configurations (nss_mdac.toml for the OTA and the MDAC, bandgap.toml for the bandgap, tiles.toml for the primitive grid), the locked limits copies and the open list (pending) |
| tests/ | pytest files, with tests/cases (inputs we write), tests/fixtures (files from elsewhere) and tests/faults (patches) |
| views/ | committed symbols, LEF and Verilog-A |
| doc/ | datasheets, the design review table and notes |
| .ci/run | installs what CI needs, then runs `make test` |

The files signoff/*.limits.toml are copies of the locked specification and are never edited here.
