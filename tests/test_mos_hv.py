import re

import klayout.db as db
import pytest

from gatra import kit, tiles
from gatra.checks import rings as check
from gatra.primitives import detour, mos, pairs, rings
from gatra.tile import Tile


def _region(tile, layer):
    return db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, layer))).merged()


# SUBCIRCUITS
@pytest.mark.parametrize("kind, width, length, fingers, model", [
    ("hv_nmos", "2u", "0.45u", 1, "sg13_hv_nmos"),
    ("hv_nmos", "1.2u", "0.45u", 4, "sg13_hv_nmos"),
    ("hv_pmos", "4u", "0.505u", 2, "sg13_hv_pmos"),
])
def test_thick_oxide_subcircuit(kind, width, length, fingers, model):
    tile = mos.mos(kind, width, length, fingers, layout=kit.new_layout())
    assert tile.name == f"{kind}_w{width.replace('.', 'p')}_l{length.replace('.', 'p')}_f{fingers}"
    assert f"XM1 D G S B {model} w={width} l={length} ng={fingers} m=1" in tile.spice
    assert "sg13_lv_" not in tile.spice
    assert tile.bulk == ("B", mos.BULKS[kind])


def test_thick_oxide_covers_every_channel_and_not_the_tap():
    layout = kit.new_layout()
    tile = mos.mos("hv_nmos", "1.2u", "0.45u", 4, layout=layout)
    oxide = _region(tile, "ThickGateOx")
    channels = _region(tile, "GatPoly") & _region(tile, "Activ")
    assert len(channels) == 4
    assert (channels - oxide).is_empty()
    strip = tile.taps[0].box
    # TGO.b: diffusion outside the oxide keeps 0.27 um from it
    assert oxide.bbox().bottom - strip.top >= kit.RULES["thick_activ_space"]


def test_thin_oxide_kinds_are_unchanged():
    layout = kit.new_layout()
    nmos = mos.mos("nmos", "1u", "0.13u", 1, layout=layout)
    pmos = mos.mos("pmos", "1u", "0.145u", 1, layout=layout)
    assert nmos.name == "nmos_w1u_l0p13u_f1" and pmos.name == "pmos_w1u_l0p145u_f1"
    assert "XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1" in nmos.spice
    assert "XM1 D G S B sg13_lv_pmos w=1u l=0.145u ng=1 m=1" in pmos.spice
    assert _region(nmos, "ThickGateOx").is_empty() and _region(pmos, "ThickGateOx").is_empty()
    with pytest.raises(kit.KitError, match=r"length=0.125u is under the 0.13u least value of rule Gat.a"):
        mos.mos("pmos", "1u", "0.125u", 1, layout=layout)
    assert mos.mos("nmos", "0.3u", "0.13u", 2, layout=layout).name == "nmos_w0p3u_l0p13u_f2"


# LIMITS
@pytest.mark.parametrize("kind, least, rule", [("hv_nmos", "0.45u", "Gat.a3"), ("hv_pmos", "0.4u", "Gat.a4")])
def test_length_one_step_under_the_least_fails(kind, least, rule):
    layout = kit.new_layout()
    assert f"l={least} " in mos.mos(kind, "1u", least, 1, layout=layout).spice
    under = kit.length_text(kit.to_dbu(least) - kit.RULES["grid"])
    with pytest.raises(kit.KitError, match=rf"length={re.escape(under)} is under the {re.escape(least)} least value "
                                           rf"of rule {re.escape(rule)}"):
        mos.mos(kind, "1u", under, 1, layout=layout)


@pytest.mark.parametrize("kind", ["hv_nmos", "hv_pmos"])
def test_finger_under_the_kit_least_width_fails(kind):
    layout = kit.new_layout()
    assert mos.mos(kind, "0.6u", "0.45u", 2, layout=layout).name == f"{kind}_w0p6u_l0p45u_f2"
    pcell = mos.PCELLS[kind]
    with pytest.raises(kit.KitError, match=rf"width=0.58u gives fingers of 290 nm, under the 300 nm least width "
                                           rf"of rule {pcell}_minW"):
        mos.mos(kind, "0.58u", "0.45u", 2, layout=layout)


@pytest.mark.parametrize("call", [
    lambda layout: pairs.abba_pair("hv_nmos", "2u", "0.45u", 2, layout=layout),
    lambda layout: pairs.mirror("hv_pmos", 1, "1u", "0.4u", layout=layout),
    lambda layout: pairs.common_centroid("hv_nmos", "4u", "0.45u", 4, layout=layout),
    lambda layout: detour.detour("hv_nmos", "1u", "0.45u", layout=layout),
])
def test_groups_and_detours_refuse_thick_oxide(call):
    with pytest.raises(kit.KitError, match="is not one of nmos, pmos: thick-oxide devices are drawn only on their own"):
        call(kit.new_layout())


def test_unknown_kind_names_every_kind():
    with pytest.raises(kit.KitError, match=r"device kind 'nfet' is not one of nmos, pmos, hv_nmos, hv_pmos$"):
        mos.mos("nfet", "1u", "1u", 1, layout=kit.new_layout())


# RINGS
# One grid step under each least value failed signoff DRC on the rule named here (TGO.b at 0.265u, NW.d1 at 0.585u).
@pytest.mark.parametrize("kind, width, length, fingers, ring, well, least, rule", [
    ("hv_nmos", "1u", "0.45u", 1, "ptap", "fill", 270, "TGO.b"),
    ("hv_nmos", "2u", "0.6u", 2, "ntap", "ring", 590, "NW.d1"),
    ("hv_pmos", "1u", "0.4u", 1, "ntap", "fill", 270, "TGO.b"),
    ("hv_pmos", "2u", "0.4u", 2, "ntap", "fill", 270, "TGO.b"),
])
def test_least_clearance_of_thick_oxide(kind, width, length, fingers, ring, well, least, rule):
    layout = kit.new_layout()
    top = Tile("holder", layout, ["B"])
    top.place(mos.mos(kind, width, length, fingers, tap=False, layout=layout), 0, 0, name="device")
    assert rings.least_clearance(top, ["device"], ring, well) == (least, rule)


@pytest.mark.parametrize("kind, double, clearance, message", [
    ("hv_nmos", False, "0.265u", "clearance=0.265u of ring ring around device is under the 0.27u least value of rule TGO.b"),
    ("hv_nmos", True, "0.585u", "clearance=0.585u of ring ring_ntap around device is under the 0.59u least value of rule NW.d1"),
    ("hv_pmos", False, "0u", "clearance=0u of ring ring around device is under the 0.27u least value of rule TGO.b"),
])
def test_guarded_thick_oxide_under_least_clearance_fails(kind, double, clearance, message):
    with pytest.raises(kit.KitError, match=re.escape(message)):
        rings.guarded_mos(kind, "2u", "0.6u", 2, double=double, clearance=clearance, layout=kit.new_layout())


@pytest.mark.parametrize("kind, double, ports", [
    ("hv_nmos", True, ["D", "G", "S", "B", "NW"]),
    ("hv_pmos", False, ["D", "G", "S", "B"]),
])
def test_guarded_thick_oxide_passes_the_ring_check(tmp_path, kind, double, ports):
    tile = rings.guarded_mos(kind, "2u", "0.6u", 2, double=double, clearance="0.6u", layout=kit.new_layout())
    assert tile.ports == ports
    assert [child.name for child in tile.children] == [f"{kind}_w2u_l0p6u_f2_notap"]
    results = check.check(tile.write_gds(tmp_path / f"{tile.name}.gds"))
    assert results and all(result.passed for result in results)


def test_grid_holds_each_thick_oxide_least_clearance():
    inner_ring = {("hv_nmos", False): ("ptap", "fill"), ("hv_nmos", True): ("ntap", "ring"),
                  ("hv_pmos", False): ("ntap", "fill"), ("hv_pmos", True): ("ntap", "fill")}
    at_least = set()
    for generator, arguments in tiles.GRID:
        if generator is not rings.guarded_mos or arguments["kind"] in mos.THIN_OXIDE:
            continue
        key = (arguments["kind"], arguments.get("double", False))
        tile = generator(layout=kit.new_layout(), **arguments)
        least, _ = rings.least_clearance(tile, ["device"], *inner_ring[key])
        clearance = round(kit.parse_value(arguments.get("clearance", "0.5u")) / 1e-9)
        assert clearance >= least
        if clearance == least:
            at_least.add(key)
    assert at_least == set(inner_ring)


def test_bare_thick_oxide_device_fails_the_ring_check(tmp_path):
    layout = kit.new_layout()
    top = Tile("top", layout, ["VSS"])
    pin = db.Box(-9000, -9000, -8000, -8600)
    top.box("Metal1", pin)
    top.add_pin("VSS", "Metal1", pin)
    device = kit.pcell(layout, "nmosHV", w="1u", l="0.45u", ng="1")
    top.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(5000, 2000)))
    results = check.check(top.write_gds(tmp_path / "bare.gds"))
    assert [(result.kind, result.passed, result.text) for result in results] == [
        ("device", False, "no bulk record covers it")]
