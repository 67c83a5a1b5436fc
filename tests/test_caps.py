import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from gatra import kit, spice, tiles
from gatra.primitives import caps
from gatra.tile import NAME_ATTRIBUTE, read_groups

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tiles" / "caparray.sp"
SIGNOFF_SIM = ROOT / "tests" / "cases" / "caparray_signoff_sim.txt"

DAC, DAC_NAMES, DAC_PAIRS = tiles.DAC, tiles.DAC_NAMES, tiles.DAC_PAIRS
UNITS, UNIT_NAMES, UNIT_PAIRS = tiles.UNITS, tiles.UNIT_NAMES, tiles.UNIT_PAIRS


def sheet_ff(side_um):
    """cap_cmim from the kit's sheet figures: 1.5 fF/um2 of area and 0.04 fF/um of perimeter."""
    return 1.5 * side_um ** 2 + 0.04 * 4 * side_um


@pytest.fixture(scope="module")
def layout():
    return kit.new_layout()


@pytest.fixture(scope="module")
def units(layout):
    return caps.mim_array("5.8u", 4, 4, UNITS, UNIT_NAMES, pairs=UNIT_PAIRS, layout=layout)


def _region(cell, layout, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()


# SIZES
def test_off_grid_side_names_parameter_and_grid():
    with pytest.raises(kit.KitError, match=r"width=5\.803u is off the 5 nm drawing grid"):
        caps.mim("5.803u", "5.8u", layout=kit.new_layout())
    with pytest.raises(kit.KitError, match=r"unit=5\.803u is off the 5 nm drawing grid"):
        caps.mim_array("5.803u", 2, 2, layout=kit.new_layout())


def test_side_just_under_least_names_rule():
    assert caps.LEAST_SIDE == 2400
    with pytest.raises(kit.KitError, match=r"length=2\.395u is under the 2\.4u least side of rule TM1\.a"):
        caps.mim("5u", "2.395u", layout=kit.new_layout())
    with pytest.raises(kit.KitError, match=r"unit=2\.395u .* TM1\.a"):
        caps.mim_array("2.395u", 2, 2, layout=kit.new_layout())
    with pytest.raises(kit.KitError, match=r"width=1\.135u is under the 1\.14u least value of rule MIM\.a"):
        caps.mim("1.135u", "5u", layout=kit.new_layout())


def test_largest_area_names_rule():
    caps.mim("75u", "75u", layout=kit.new_layout())
    with pytest.raises(kit.KitError, match=r"75\.005u x 75u has 5625\.38 um2 of MIM, over .* rule MIM\.g"):
        caps.mim("75.005u", "75u", layout=kit.new_layout())


def test_least_side_is_where_the_pcell_meets_tm1_a():
    layout = kit.new_layout()
    least = kit.RULES["topmetal1_width"]
    under = _region(kit.pcell(layout, "cmim", w="2.395u", l="2.395u"), layout, "TopMetal1")
    assert under.width_check(least).count() > 0
    tile = caps.mim("2.4u", "2.4u", layout=layout)
    assert _region(tile.cell, layout, "TopMetal1").width_check(least).count() == 0
    assert "cap_cmim w=2.4u l=2.4u" in tile.spice
    assert (caps.LEAST_SIDE / 1000) ** 2 >= caps.MIM_AREA


def _off_grid(tile):
    grid = kit.RULES["grid"]
    points = []
    for name in kit.LAYERS:
        if name.endswith(".text"):
            continue
        for polygon in _region(tile.cell, tile.layout, name).each():
            points += [(name, point) for point in polygon.each_point_hull() if point.x % grid or point.y % grid]
    return points


def test_odd_sides_draw_on_the_grid():
    layout = kit.new_layout()
    assert _off_grid(caps.mim("2.405u", "3.005u", down="Metal2", layout=layout)) == []
    assert _off_grid(caps.mim_array("2.405u", 2, 2, ["AB", "BA"], {"A": "P", "B": "Q"}, layout=layout)) == []
    assert _off_grid(caps.mim_array("5.805u", 3, 2, ["ABA", "ABA"], {"A": "P", "B": "Q"}, centred=["Q"],
                                    dummies=0, layout=layout)) == []


# ARRAY
def test_array_ports_units_and_dummies(units):
    assert units.ports == ["TOP"] + [f"U{index}" for index in range(1, 17)] + ["DUM"]
    spice = units.spice
    assert len(re.findall(r"^XU\d+_0 TOP U\d+ mim_w5p8u_l5p8u$", spice, re.M)) == 16
    assert len(re.findall(r"^Xdummy_\d+ DUM DUM mim_w5p8u_l5p8u$", spice, re.M)) == 19
    assert len(re.findall(r"^Xfeed_\d+ TOP DUM mim_w5p8u_l5p8u$", spice, re.M)) == 1
    assert [pin.layer for pin in units.pins["TOP"]] == ["TopMetal1", "Metal3"]
    assert all(units.pins[port][0].layer == "Metal3" for port in units.ports[1:-1])


def test_every_active_unit_has_the_same_top_metal_over_its_plate(units, layout):
    top = _region(units.cell, layout, "TopMetal1")
    shapes = set()
    for name, instance in units.instances.items():
        if not name.startswith("U"):
            continue
        plate = units.children[0].bbox.transformed(instance.trans)
        local = (top & db.Region(plate)).moved(-instance.trans.disp.x, -instance.trans.disp.y)
        shapes.add(tuple(sorted(str(polygon) for polygon in local.each())))
    assert len(shapes) == 1


def _centroids(path, layout_name="MIM"):
    """Centre of each named instance's shapes on a layer, read back from the GDS."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*kit.LAYERS[layout_name])
    centres = {}
    for instance in top.each_inst():
        name = instance.property(NAME_ATTRIBUTE)
        if name:
            box = db.Region(instance.cell.begin_shapes_rec(index)).bbox().transformed(instance.trans)
            centres[name.split("=", 1)[1]] = (box.center().x, box.center().y)
    return centres


def test_dac_groups_sit_on_their_centre(layout, tmp_path):
    tile = caps.mim_array("5.8u", 4, 4, DAC, DAC_NAMES, pairs=DAC_PAIRS, layout=layout)
    path = tile.write_gds(tmp_path / "dac.gds")
    members, axes = read_groups(path)
    assert sorted(axes) == sorted(["CS", "D1_D8", "D2_D7", "D3_D6", "D4_D5"])
    assert members["D3_0"] == ["D3_D6"] and members["CS_0"] == ["CS"]
    centres = _centroids(path)
    for group, (axis, (x, y), layer, count) in axes.items():
        assert axis == "point" and layer == "MIM"
        inside = [centres[name] for name, groups in members.items() if group in groups]
        assert len(inside) == count
        assert abs(sum(point[0] for point in inside) / len(inside) - x) <= 5
        assert abs(sum(point[1] for point in inside) / len(inside) - y) <= 5


EIGHT = {str(unit): f"D{unit}" for unit in range(1, 9)}
TWO = {"A": "CA", "B": "CB"}


@pytest.mark.parametrize("columns, rows, placement, names, pairs, centred, message", [
    (2, 2, ["AB", "AB"], TWO, [], None, r"CA is not common-centroid: its 2 units lie -0\.5 columns"),
    (2, 4, ["12", "34", "56", "78"], EIGHT, [("D1", "D2"), ("D3", "D6"), ("D4", "D5"), ("D7", "D8")], None,
     r"pair D1/D2 is not common-centroid"),
    (3, 3, ["ABA", "CCC", "ABA"], {"A": "P", "B": "Q", "C": "P_Q"}, [("P", "Q")], None,
     r"pair group P_Q has the name of a capacitor"),
    (2, 2, ["AB", "BA"], TWO, [], ["CA", "CZ"], r"centred names 'CZ'"),
    (2, 2, ["AB", "BX"], TWO, [], None, r"holds letter 'X', which names no capacitor"),
    (2, 2, ["AB"], TWO, [], None, r"placement has 1 rows, not rows=2"),
    (2, 2, ["AB", "BAA"], TWO, [], None, r"has 3 slots, not columns=2"),
    (2, 2, "ABBA", TWO, [], None, r"list of row strings"),
    (2, 2, ["AB", "BA"], {"A": "TOP", "B": "CB"}, [], None, r"capacitor name 'TOP'"),
    (2, 2, ["AB", "BA"], {"A": "CA", "B": "CB", "C": "CC"}, [], None, r"capacitor CC has no slot"),
    (2, 2, ["AB", "BA"], TWO, [("CA", "CX")], None, r"names 'CX', which is no capacitor"),
])
def test_bad_maps_fail_clearly(columns, rows, placement, names, pairs, centred, message):
    with pytest.raises(kit.KitError, match=message):
        caps.mim_array("5.8u", columns, rows, placement, names, pairs=pairs, centred=centred, layout=kit.new_layout())


def test_bad_counts_fail_clearly():
    with pytest.raises(kit.KitError, match="dummies must be a whole number"):
        caps.mim_array("5.8u", 2, 2, dummies=-1, layout=kit.new_layout())
    with pytest.raises(kit.KitError, match="columns must be a whole number"):
        caps.mim_array("5.8u", 0, 2, layout=kit.new_layout())
    with pytest.raises(kit.KitError, match="needs 9 bottom-plate tracks with a DUM track beside each, and only 8 fit"):
        caps.mim_array("5.8u", 1, 9, layout=kit.new_layout())


# BENCH
def _figures(text):
    figures = {}
    for name, value in re.findall(r"^(unit_spread_pct|unit_ff) = (\S+)$", text, re.M):
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = float(value)
    return figures


def test_bench_instantiates_the_grid_tile(units):
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("xarray "))
    words = line.split()
    assert words[-1] == units.name
    assert [word.upper() for word in words[1:-1]] == units.ports


def test_extracted_mean_unit_against_sheet():
    text = SIGNOFF_SIM.read_text()
    match = re.search(r"^caparray tt: unit_spread_pct=(\S+), unit_ff=(\S+)$", text, re.M)
    assert match, f"no tt line in {SIGNOFF_SIM.name}"
    # the extracted unit adds its wiring to TOP (under 1 fF), a factor of 2 is far outside
    assert float(match.group(2)) == pytest.approx(sheet_ff(5.8), rel=0.05)
    assert 0 < float(match.group(1)) < 0.5


def _run_deck(tmp_path, units, extra=(), open_unit=None):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    spice.spiceinit(tmp_path)
    netlist = "\n".join(units.subcircuits())
    if open_unit:
        netlist = netlist.replace(f" TOP {open_unit} mim_", " TOP floating mim_")
    (tmp_path / "array.spice").write_text(netlist)
    lines = DECK.read_text().rstrip().splitlines()
    assert lines[-1] == ".end"
    header = [lines[0], ".param vdd=1.2", ".lib cornerCAP.lib cap_typ", ".include array.spice"]
    (tmp_path / "deck.sp").write_text("\n".join(header + lines[1:-1] + list(extra) + [".end"]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    if result.returncode:
        raise RuntimeError(f"ngspice failed on the caparray deck: {result.stderr[-2000:]}")
    return _figures(result.stdout), result.stdout


def test_deck_on_schematic_reads_the_sheet_value(units, tmp_path):
    figures, _ = _run_deck(tmp_path, units)
    assert figures["unit_ff"] == pytest.approx(sheet_ff(5.8), abs=1e-3)
    assert figures["unit_spread_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, last", [("0.5f", "0.3f"), ("0.3f", "0.5f")])
def test_deck_picks_the_worst_unit_in_both_orders(units, tmp_path, first, last):
    extra = [f"cextra1 top u1 {first}", f"cextra16 top u16 {last}"]
    figures, _ = _run_deck(tmp_path, units, extra)
    mean = sheet_ff(5.8) + 0.8 / 16
    assert figures["unit_spread_pct"] == pytest.approx(100 * (0.5 - 0.05) / mean, rel=1e-4)


def test_deck_sees_a_unit_below_the_mean(units, tmp_path):
    extra = [f"cextra{unit} top u{unit} 0.5f" for unit in range(1, 17) if unit != 9]
    figures, _ = _run_deck(tmp_path, units, extra)
    mean = sheet_ff(5.8) + 0.5 * 15 / 16
    assert figures["unit_spread_pct"] == pytest.approx(100 * (0.5 * 15 / 16) / mean, rel=1e-4)


def test_deck_prints_nothing_for_an_open_unit(units, tmp_path):
    figures, output = _run_deck(tmp_path, units, open_unit="U5")
    assert figures == {}
    assert "no figures" in output


def test_no_two_bottom_plate_tracks_side_by_side():
    layout = kit.new_layout()
    tile = caps.mim_array("7.02u", 6, 6, ["ABCCBA", "1FABF2", "C3BA4C", "C5AB6C", "7FBAF8", "ABCCBA"],
                          {"A": "CA", "B": "CB1", "C": "CB2", "F": "CF", **{str(unit): f"D{unit}" for unit in range(1, 9)}},
                          pairs=[(f"D{unit}", f"D{9 - unit}") for unit in range(1, 5)], layout=layout)
    tracks = [box for box in (shape.bbox() for shape in tile.shapes("Metal4").each()) if box.width() == caps.TRACK]
    vias3 = [shape.bbox().center().x for shape in tile.shapes("Via3").each()]
    signal = sorted(box.center().x for box in tracks if box.center().x in vias3)
    shield = sorted(box.center().x for box in tracks if box.center().x not in vias3)
    assert len(signal) == 36 and shield
    for left, right in zip(signal, signal[1:]):
        if right - left < 3 * caps.TRACK_PITCH:
            assert any(left < x < right for x in shield), (left, right)
    for x in signal:
        assert x - caps.TRACK_PITCH in shield and x + caps.TRACK_PITCH in shield


def test_shielded_buses_lie_between_dum_lines():
    layout = kit.new_layout()
    tile = caps.mim_array("5.8u", 2, 2, ["AB", "CA"], {"A": "P", "B": "Q", "C": "R"}, centred=[], shielded=["Q"],
                          layout=layout)
    bus = {port: tile.pins[port][0].box for port in ("P", "Q", "R")}
    lines = [box for box in (shape.bbox() for shape in tile.shapes("Metal3").each())
             if box.height() == caps.BUS and box.width() > 2 * caps.BUS and box not in bus.values()]
    assert len(lines) == 1
    assert bus["Q"].bottom - lines[0].top == caps.BUS_PITCH - caps.BUS
    assert lines[0].bottom > max(bus["P"].top, bus["R"].top)
    with pytest.raises(kit.KitError, match="shielded="):
        caps.mim_array("5.8u", 2, 2, ["AB", "BA"], {"A": "P", "B": "Q"}, shielded=["Z"], layout=kit.new_layout())
    with pytest.raises(kit.KitError, match="shielded="):
        caps.mim_array("5.8u", 2, 2, ["AB", "BA"], {"A": "P", "B": "Q"}, shielded=["Q"], dummies=0,
                       layout=kit.new_layout())
