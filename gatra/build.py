import importlib
import sys
from pathlib import Path

BLOCKS = {
    "ota": "gatra.blocks.ota",
    "bootstrap": "gatra.blocks.bootstrap",
    "nss_mdac": "gatra.blocks.nss_mdac",
}
# Blocks whose layout is not drawn: only their schematic is written.
# The offset view is the project's start-up case, never signed off.
SCHEMATICS = {"bandgap": ("gatra.blocks.bandgap", "schematic"), "bandgap_offset": ("gatra.blocks.bandgap", "offset_schematic")}


def build(out, names=None):
    out = Path(out)
    for name in names or ["benches"] + list(BLOCKS) + list(SCHEMATICS) + ["tiles"]:
        if name == "tiles":
            build_tiles(out / "tiles")
            continue
        if name == "benches":
            build_benches(out / "benches")
            continue
        if name in SCHEMATICS:
            module, function = SCHEMATICS[name]
            path = getattr(importlib.import_module(module), function)().write_spice(out / "spice" / f"{name}.spice")
            print(f"built {path}")
            continue
        if name not in BLOCKS:
            raise SystemExit(f"unknown view {name}; known: benches, {', '.join(list(BLOCKS) + list(SCHEMATICS))}, tiles")
        tile = importlib.import_module(BLOCKS[name]).build()
        tile.write_gds(out / "gds" / f"{name}.gds")
        tile.write_spice(out / "spice" / f"{name}.spice")
        print(f"built {out}/gds/{name}.gds and {out}/spice/{name}.spice")


def build_benches(out):
    from gatra.blocks import capacitors
    from gatra.model import sequences

    out.mkdir(parents=True, exist_ok=True)
    (out / "stage.inc").write_text(capacitors.spice_params())
    print(f"built {out}/stage.inc")
    for path in sequences.write(out):
        print(f"built {path}")


def build_tiles(out):
    from gatra import tiles

    made = tiles.build()
    for tile in made:
        tile.write_gds(out / "gds" / f"{tile.name}.gds")
        tile.write_spice(out / "spice" / f"{tile.name}.spice")
    print(f"built {len(made)} tiles of the primitive grid into {out}")


def main(argv):
    if not argv:
        raise SystemExit("usage: python -m gatra.build OUT [NAME ...]")
    build(argv[0], argv[1:])


if __name__ == "__main__":
    main(sys.argv[1:])
