import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class KitError(Exception):
    pass


# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Passiv": (9, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "prBoundary": (189, 4),
    "Metal1.text": (8, 25),
    "Metal2.text": (10, 25),
    "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
    "Metal5.text": (67, 25),
    "TopMetal1.text": (126, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]  # VIAS[i] joins METALS[i] and METALS[i + 1]


# RULES
# Values in dbu (1 nm), from the SG13G2 layout rules as coded in the kit's
# klayout/tech/drc/rule_decks/sg13g2_tech_default.json.
RULES = {
    "grid": 5,  # grid, 0.005 um
    "activ_width": 150,  # Act.a
    "activ_space": 210,  # Act.b
    "poly_width": 130,  # Gat.a
    "hv_nmos_length": 450,  # Gat.a3, GatPoly width for the channel of a 3.3 V NFET
    "hv_pmos_length": 400,  # Gat.a4, the same for a 3.3 V PFET
    "poly_space": 180,  # Gat.b
    "poly_endcap": 180,  # Gat.c, GatPoly extension over Activ
    "poly_activ_space": 70,  # Gat.d
    "psd_enclosure": 30,  # pSD.c1, pSD around P+Activ in PWell
    "psd_space": 310,  # pSD.b
    "psd_nwell_enclosure": 180,  # pSD.c, pSD around P+Activ in NWell
    "psd_space_nactiv": 180,  # pSD.d
    "psd_space_ngate": 300,  # pSD.j
    "psd_pgate_enclosure": 300,  # pSD.i
    "nwell_enclosure_pactiv": 310,  # NW.c, NWell around P+Activ
    "nwell_space_nactiv": 310,  # NW.d, NWell to N+Activ outside it
    "nwell_enclosure_nactiv": 240,  # NW.e, NWell around N+Activ
    "nwell_space_pactiv": 240,  # NW.f, NWell to substrate tie P+Activ
    "nwell_width": 620,  # NW.a
    "nwell_space": 620,  # NW.b
    "nwell_space_nactiv_thick": 620,  # NW.d1, NWell to N+Activ inside ThickGateOx
    "thick_activ_space": 270,  # TGO.b, ThickGateOx to Activ outside it
    "psd_space_ngate_thick": 400,  # pSD.j1, pSD to an NFET gate inside ThickGateOx
    "cont_size": 160,  # Cnt.a
    "cont_space": 180,  # Cnt.b
    "cont_activ_enclosure": 70,  # Cnt.c
    "cont_poly_enclosure": 70,  # Cnt.d
    "cont_poly_activ_space": 140,  # Cnt.e, Cont on GatPoly to Activ
    "cont_gate_space": 110,  # Cnt.f, Cont on Activ to GatPoly
    "cont_psd_overlap": 90,  # Cnt.g2
    "metal1_width": 160,  # M1.a
    "metal1_space": 180,  # M1.b
    "metal1_wide_space": 220,  # M1.e, one line over 0.3 um and a run over 1 um
    "metal1_cont_endcap": 50,  # M1.c1
    "metal_width": 200,  # M2.a to M5.a
    "metal_space": 210,  # M2.b to M5.b
    "metal_wide_space": 240,  # M2.e to M5.e, one line over 0.39 um and a run over 1 um
    "metal_min_area": 144000,  # M2.d to M5.d, nm2 (0.144 um2)
    "metal1_min_area": 90000,  # M1.d, nm2 (0.09 um2)
    "via_size": 190,  # V1.a to V4.a
    "via_space": 220,  # V1.b to V4.b
    "via1_enclosure": 10,  # V1.c, Metal1 around Via1
    "via_enclosure": 5,  # V2.c to V4.c and M2.c to M5.c
    "via_endcap": 50,  # V1.c1, Vn.c1, M2.c1 to M5.c1, on two opposite sides
    "topvia1_size": 420,  # TV1.a
    "topvia1_space": 420,  # TV1.b
    "topvia1_metal5_enclosure": 100,  # TV1.c
    "topvia1_topmetal1_enclosure": 420,  # TV1.d
    "topmetal1_width": 1640,  # TM1.a
    "topmetal1_space": 1640,  # TM1.b
}


def micron(value):
    """dbu from microns."""
    return int(round(value / DBU))


_loaded = {}
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))([eE][+-]?\d+)?(meg|[afpnumkKMGT])?")
_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
          "k": 1e3, "K": 1e3, "meg": 1e6, "M": 1e6, "G": 1e9, "T": 1e12}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def load(kit=KIT):
    """The SG13_dev PCell library, loaded once per process."""
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: GATRA draws only for {KIT}")
    if kit in _loaded:
        return _loaded[kit]
    klayout = pdk_root() / KIT / "libs.tech" / "klayout"
    technology = klayout / "tech" / "sg13g2.lyt"
    paths = [klayout / "python", klayout / "python" / "pycell4klayout-api" / "source" / "python"]
    missing = [str(path) for path in [technology, paths[0] / "sg13g2_pycell_lib", paths[1]] if not path.exists()]
    if missing:
        raise KitError(f"kit {kit} is not installed under {pdk_root()}: missing {', '.join(missing)}")
    for path in reversed(paths):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    if not db.Technology.has_technology(TECHNOLOGY):
        db.Technology.create_technology(TECHNOLOGY).load(str(technology))

    # The library warns on stderr when psutil is absent, which is harmless. It writes a preprocessed
    # module to a fixed name in the temporary folder and removes it again, so two builds that load it
    # at once (signoff builds its faults in parallel) race on that file. Each load gets its own folder.
    previous = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="gatra_kit_") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = previous

    library = db.Library.library_by_name(LIBRARY, TECHNOLOGY) or db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"the {LIBRARY} PCell library did not register")
    _loaded[kit] = library
    return library


def new_layout():
    load()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout, name):
    """Index of a layer of LAYERS in layout, created when absent."""
    if name not in LAYERS:
        raise KitError(f"unknown layer {name!r}")
    return layout.layer(*LAYERS[name])


def label_layer(metal):
    if metal not in METALS:
        raise KitError(f"no label layer for {metal!r}")
    return metal + ".text"


def parse_value(text):
    """A SPICE-style number such as "2u" or "150n" as a float, or KitError."""
    if not isinstance(text, str):
        raise KitError(f"value {text!r} must be a string such as '2u'")
    match = _VALUE.fullmatch(text.strip())
    if not match:
        raise KitError(f"garbled value {text!r}, expected a number with an optional scale such as '2u'")
    return float(match.group(1) + (match.group(2) or "")) * _SCALE[match.group(3) or ""]


def to_dbu(text):
    """dbu from a length string such as "0.5u", held to the 1 nm database grid."""
    value = parse_value(text) / 1e-6 / DBU
    if abs(value - round(value)) > 1e-6:
        raise KitError(f"length {text!r} is off the 1 nm database grid")
    return int(round(value))


def size(parameter, text, least=None, rule=None):
    """dbu from a drawn size such as "0.5u", which must lie on the 5 nm drawing grid and reach least.

    The kit's PCells snap an off-grid size, so the subcircuit would then state a size that is not
    drawn. An error names the parameter, its value and the rule.
    """
    if not isinstance(text, str):
        raise KitError(f"{parameter}={text!r} must be a string such as '2u'")
    try:
        nanometres = parse_value(text) / 1e-9
    except KitError as error:
        raise KitError(f"{parameter}={text}: {error}") from None
    grid = RULES["grid"]
    if abs(nanometres / grid - round(nanometres / grid)) > 1e-6:
        raise KitError(f"{parameter}={text} is off the {grid} nm drawing grid (rule grid)")
    value = int(round(nanometres))
    if value <= 0:
        raise KitError(f"{parameter}={text} must be a positive size")
    if least is not None and value < least:
        raise KitError(f"{parameter}={text} is under the {length_text(least)} least value of rule {rule}")
    return value


def length_text(dbu):
    """"0.5u" from 500 dbu."""
    return f"{dbu * DBU:.3f}".rstrip("0").rstrip(".") + "u"


REQUIRED = {
    "nmos": ("w", "l", "ng"),
    "pmos": ("w", "l", "ng"),
    "nmosHV": ("w", "l", "ng"),
    "pmosHV": ("w", "l", "ng"),
    "cmim": ("w", "l"),
    "rhigh": ("w", "l"),
    "rppd": ("w", "l"),
    "ptap1": ("w", "l"),
    "ntap1": ("w", "l"),
}


def pcell(layout, name, **params):
    """A variant of the SG13_dev PCell name. Every value is a string ("2u", "3", "Serial")."""
    library = load()
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise KitError(f"unknown PCell {name!r} in {LIBRARY}")
    declared = {parameter.name: parameter for parameter in declaration.get_parameters()}
    missing = [key for key in REQUIRED.get(name, ()) if key not in params]
    if missing:
        raise KitError(f"PCell {name} needs {', '.join(missing)}")
    values = {}
    for key, text in params.items():
        if key not in declared:
            raise KitError(f"PCell {name} has no parameter {key!r}")
        if not isinstance(text, str):
            raise KitError(f"PCell {name} parameter {key}={text!r} must be a string such as '2u'")
        parameter = declared[key]
        if parameter.type == db.PCellParameterDeclaration.TypeInt:
            if not re.fullmatch(r"\d+", text.strip()):
                raise KitError(f"PCell {name} parameter {key}={text!r} must be a whole number")
            values[key] = int(text)
        elif isinstance(parameter.default, str) and _VALUE.fullmatch(parameter.default.strip()):
            parse_value(text)
            values[key] = text
        else:
            values[key] = text
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None:
        raise KitError(f"PCell {name} could not be built with {params}")
    return cell
