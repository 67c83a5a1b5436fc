import re
from pathlib import Path

import klayout.db as db
import pytest

from gatra import kit, spice
from gatra.primitives import resistors
from gatra.sizing import cm_loops
from gatra.tile import read_groups

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tiles" / "rstring.sp"
CAPTURE = ROOT / "tests" / "cases" / "rstring_signoff_sim.txt"
BENCH_TILE = dict(kind="rppd", width="1u", unit_length="10u", ratios=(1, 2), dummies=1)
LEAST = {"rppd": ("Rppd.a", "Rppd.e"), "rhigh": ("Rhi.a", "Rhi.f")}


@pytest.fixture(scope="module")
def layout():
    return kit.new_layout()


def _region(tile, layer, instance=None):
    cell = tile.cell if instance is None else tile.layout.cell(instance.cell_index)
    region = db.Region(cell.begin_shapes_rec(kit.layer(tile.layout, layer)))
    return region if instance is None else region.transformed(instance.trans)


# SIZES

def test_off_grid_width_names_the_parameter_and_the_grid(layout):
    with pytest.raises(kit.KitError, match=r"width=0\.503u is off the 5 nm drawing grid"):
        resistors.resistor("rhigh", "0.503u", "10u", layout=layout)
    with pytest.raises(kit.KitError, match=r"unit_length=10\.002u is off the 5 nm drawing grid"):
        resistors.resistor_string("rppd", "1u", "10.002u", (1, 2), layout=layout)


@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_sizes_just_under_the_least_name_the_rule(kind, layout):
    width_rule, length_rule = LEAST[kind]
    with pytest.raises(kit.KitError, match=rf"width=0\.495u is under the 0\.5u least value of rule {width_rule}"):
        resistors.resistor(kind, "0.495u", "10u", layout=layout)
    with pytest.raises(kit.KitError, match=rf"length=0\.495u is under .* rule {length_rule}"):
        resistors.resistor(kind, "0.5u", "0.495u", layout=layout)
    with pytest.raises(kit.KitError, match=rf"segments of 0\.495u, under the 0\.5u least length of rule {length_rule}"):
        resistors.resistor(kind, "0.5u", "0.99u", 2, layout=layout)
    with pytest.raises(kit.KitError, match=rf"width=0\.495u .* rule {width_rule}"):
        resistors.resistor_string(kind, "0.495u", "10u", (1, 2), layout=layout)
    with pytest.raises(kit.KitError, match=rf"unit_length=0\.495u .* rule {length_rule}"):
        resistors.resistor_string(kind, "0.5u", "0.495u", (1, 2), layout=layout)


@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_least_sizes_build_as_drawn(kind, layout):
    for tile in (resistors.resistor(kind, "0.5u", "0.5u", layout=layout),
                 resistors.resistor_string(kind, "0.5u", "0.5u", (1, 2), layout=layout)):
        bodies = list(_region(tile, "PolyRes").merged().each())
        assert bodies and all(body.bbox().width() == 500 and body.bbox().height() == 500 for body in bodies)
        assert re.findall(r" w=(\S+) l=(\S+) ", tile.spice) == [("0.5u", "0.5u")] * len(bodies)


def test_odd_sizes_are_drawn_on_the_grid(layout):
    tile = resistors.resistor_string("rppd", "0.505u", "4.005u", (2, 3), dummies=2, layout=layout)
    bodies = [polygon.bbox() for polygon in _region(tile, "PolyRes").merged().each()]
    assert {(body.width(), body.height()) for body in bodies} == {(505, 4005)}
    for name in kit.LAYERS:
        if not name.endswith(".text"):
            for polygon in _region(tile, name).each():
                assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull()), name


def test_segments_split_on_the_grid(layout):
    with pytest.raises(kit.KitError, match=r"length=1\.005u does not split into 2 segments"):
        resistors.resistor("rppd", "0.5u", "1.005u", 2, layout=layout)
    tile = resistors.resistor("rppd", "0.5u", "1.01u", 2, layout=layout)
    assert tile.spice.count("w=0.5u l=0.505u") == 2


@pytest.mark.parametrize("call, message", [
    (lambda layout: resistors.resistor("rppd", "wide", "10u", layout=layout), r"width=wide: garbled value"),
    (lambda layout: resistors.resistor("rppd", 1e-6, "10u", layout=layout), r"width=1e-06 must be a string"),
    (lambda layout: resistors.resistor("rsil", "1u", "10u", layout=layout), r"kind 'rsil' is not one of"),
    (lambda layout: resistors.resistor("rppd", "1u", "10u", gap="0.815u", layout=layout), r"gap=0\.815u .* Sal\.b"),
    (lambda layout: resistors.resistor_string("rppd", "1u", "10u", (1,), layout=layout), r"two or three"),
    (lambda layout: resistors.resistor_string("rppd", "1u", "10u", (1, 2, 3, 4), layout=layout), r"two or three"),
    (lambda layout: resistors.resistor_string("rppd", "1u", "10u", "12", layout=layout), r"two or three"),
    (lambda layout: resistors.resistor_string("rppd", "1u", "10u", (1, 0), layout=layout), r"0 is no whole number"),
    (lambda layout: resistors.resistor_string("rppd", "1u", "10u", (1, 1.5), layout=layout), r"1\.5 is no whole"),
    (lambda layout: resistors.resistor_string("rppd", "1u", "10u", (1, 2), dummies=-1, layout=layout), r"dummies"),
    (lambda layout: resistors.resistor_string("rppd", "1u", "10u", (1, 2), gap="0.5u", layout=layout), r"gap=0\.5u"),
])
def test_bad_input_fails_clearly(call, message, layout):
    with pytest.raises(kit.KitError, match=message):
        call(layout)


# STRINGS

@pytest.mark.parametrize("ratios, counts", [((1, 2), [1, 2]), ((2, 1), [2, 1]), ((3, 2), [3, 2]),
                                            ((1, 1, 4), [2, 2, 8]), ((4, 1, 1), [8, 2, 2]), ((1, 2, 3), [2, 4, 6])])
def test_units_are_common_centroid(ratios, counts):
    assert resistors.unit_counts(ratios) == counts
    slots = resistors.order(counts)
    middle = (len(slots) - 1) / 2
    for index, count in enumerate(counts):
        positions = [slot for slot, owner in enumerate(slots) if owner == index]
        assert len(positions) == count
        assert sum(positions) / count == middle


def test_interleaving_spreads_the_smaller_resistor():
    assert resistors.order([2, 3]) == [1, 0, 1, 0, 1]
    assert resistors.order([1, 2]) == [1, 0, 1]


def test_string_subcircuit_states_every_segment(layout):
    tile = resistors.resistor_string(layout=layout, **BENCH_TILE)
    assert tile.name == "rstring_rppd_w1u_l10u_r1_2_d1"
    assert tile.ports == ["PLUS1", "MINUS1", "PLUS2", "MINUS2", "B"]
    devices = re.findall(r"^X\S+ (\S+) (\S+) (\S+) rppd w=1u l=10u m=1 b=0$", tile.spice, re.M)
    assert sorted(devices) == sorted([("B", "B", "B")] * 2 + [("PLUS1", "MINUS1", "B"), ("PLUS2", "r2_1", "B"),
                                                              ("r2_1", "MINUS2", "B")])


def test_string_records_and_groups(layout, tmp_path):
    tile = resistors.resistor_string("rppd", "1u", "5u", (1, 1, 4), dummies=1, layout=layout)
    path = tile.write_gds(tmp_path / "string.gds")
    members, axes = read_groups(path)
    assert sorted(axes) == ["r1", "r2", "r3"]
    assert sorted(name for name, groups in members.items() if groups == ["r3"]) == [f"R3_{index}" for index in range(8)]
    for group, (axis, position, layer, count) in axes.items():
        assert (axis, layer) == ("x", "PolyRes")
        centres = [_region(tile, "PolyRes", tile.instances[name]).bbox().center().x
                   for name, groups in members.items() if group in groups]
        assert len(centres) == count
        assert abs(sum(centres) / len(centres) - position) <= 5
    ring = tile.rings[0]
    assert (ring.kind, ring.net) == ("ptap", "B")
    assert sorted(ring.guarded) == sorted(name for name in tile.instances if name != "ring")
    assert tile.bulk == ("B", "ptap")


def test_every_head_has_the_same_wiring_and_no_nets_touch(layout):
    tile = resistors.resistor_string("rppd", "1u", "5u", (1, 2, 3), dummies=1, layout=layout)
    cuts = {layer: _region(tile, layer) for layer in ("Via1", "Via2")}
    stubs = _region(tile, "Metal2").merged()
    active = [instance for name, instance in tile.instances.items() if name.startswith("R")]
    for instance in active:
        heads = _region(tile, "Metal1", instance).merged()
        assert heads.count() == 2
        for head in heads.each():
            stub = stubs.interacting(db.Region(head))
            assert stub.count() == 1
            assert cuts["Via1"].interacting(db.Region(head)).count() == 2
            assert cuts["Via2"].inside(stub).count() == 2
    # one stub a head and one track a net, none merged with another
    assert stubs.count() == 2 * len(active)
    nets = set(re.findall(r"\b(PLUS\d|MINUS\d|r\d_\d+)\b", tile.spice))
    assert _region(tile, "Metal3").merged().count() == len(nets)


# BENCH

def _deck(subcircuit, corner="tt"):
    title, body = DECK.read_text().split("\n", 1)
    return f"{title}\n{spice.header(corner)}{subcircuit}{body}"


def _stand_in(first, second):
    return (f".subckt rstring_rppd_w1u_l10u_r1_2_d1 PLUS1 MINUS1 PLUS2 MINUS2 B\n"
            f"R1 PLUS1 MINUS1 {first}\nR2 PLUS2 MINUS2 {second}\n.ends rstring_rppd_w1u_l10u_r1_2_d1\n")


@pytest.mark.parametrize("second", ["2.02k", "1.98k"])
def test_bench_reads_a_known_ratio_error(second, tmp_path):
    output = spice.run(_deck(_stand_in("1k", second)), tmp_path)
    found = spice.figures(output, ["ratio_error_pct", "r_a_kohm", "r_b_kohm"])
    assert found["ratio_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert found["r_b_kohm"] == pytest.approx(kit.parse_value(second) / 1e3, rel=1e-4)


def test_bench_prints_nothing_for_an_open_resistor(tmp_path):
    output = spice.run(_deck(_stand_in("1k", "2k").replace("R1 PLUS1 MINUS1", "R1 PLUS1 OPEN")), tmp_path)
    assert "ratio_error_pct" not in output
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.figures(output, ["ratio_error_pct"])


def test_bench_fails_without_the_cell(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.figures(spice.run(_deck(""), tmp_path), ["ratio_error_pct"])


def test_bench_on_the_schematic_against_the_sheet(layout, tmp_path):
    tile = resistors.resistor_string(layout=layout, **BENCH_TILE)
    found = spice.figures(spice.run(_deck(tile.spice), tmp_path), ["ratio_error_pct", "r_a_kohm", "r_b_kohm"])
    unit = cm_loops.resistor("rppd", "1u", "10u")[0] / 1e3
    assert found["r_a_kohm"] == pytest.approx(unit, rel=0.01)
    assert found["r_b_kohm"] == pytest.approx(2 * unit, rel=0.01)
    assert found["ratio_error_pct"] < 0.01


def _captured(text, corner):
    """{figure: value} of one corner's line of a `signoff sim` printout."""
    lines = [line for line in text.splitlines() if line.startswith(f"rstring {corner}:")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines for corner {corner} in the capture, not 1")
    found = {}
    for item in lines[0].split(":", 1)[1].split(","):
        match = re.fullmatch(r"\s*(\w+)=([-+0-9.eE]+)\s*", item)
        if not match:
            raise ValueError(f"unreadable figure {item.strip()!r} at corner {corner}")
        found[match.group(1)] = float(match.group(2))
    return found


def test_extracted_figures_against_the_sheet():
    found = _captured(CAPTURE.read_text(), "tt")
    # The extraction adds a few ohms of vias and tracks to each head, well under 3 % of a unit.
    unit = cm_loops.resistor("rppd", "1u", "10u")[0] / 1e3
    assert found["r_a_kohm"] == pytest.approx(unit, rel=0.03)
    assert found["r_b_kohm"] == pytest.approx(2 * unit, rel=0.03)
    assert 0 <= found["ratio_error_pct"] <= 0.5


def test_capture_reader_fails_on_garbled_or_missing_lines():
    with pytest.raises(ValueError, match="unreadable"):
        _captured("rstring tt: r_a_kohm=2.6, ratio_error_pct=n/a", "tt")
    with pytest.raises(ValueError, match="0 lines"):
        _captured("rstring ss_cold: r_a_kohm=2.6", "tt")
