import klayout.db as db
import pytest

from gatra import kit
from gatra.checks import rings as check
from gatra.primitives import switches
from gatra import tile as tiles
from gatra.tile import NET_ATTRIBUTE

MDAC_DRIVER = dict(first=("0.5u", "1u", 1), second=("1u", "2u", 1))
MDAC_SWITCH = dict(nwidth="1u", pwidth="2u", low_width="1u")


def _devices(tile):
    """The flattened devices of a tile's subcircuit: (model, {terminal: net}, {parameter: value})."""
    bodies = {}
    for text in tile.subcircuits():
        lines = text.strip().splitlines()
        header = lines[0].split()
        bodies[header[1]] = (header[2:], lines[1:-1])

    def expand(name, nets):
        ports, lines = bodies[name]
        local = dict(zip(ports, nets))
        found = []
        for line in lines:
            words = line.split()
            terminals = [local.get(word, word) for word in words[1:5]]
            if words[5] in bodies:
                found += expand(words[5], terminals)
            else:
                parameters = dict(word.split("=") for word in words[6:])
                found.append((words[5], dict(zip("DGSB", terminals)), parameters))
        return found

    return expand(tile.name, tile.ports)


def _metal2_net(tile, box):
    """The merged Metal2 polygon of the tile that holds box."""
    metal = db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, "Metal2"))).merged()
    touching = metal.interacting(db.Region(box))
    assert len(touching) == 1
    return touching


# TRANSMISSION GATE
def test_transmission_gate_ports_and_subcircuit():
    tile = switches.transmission_gate("4u", "8u", fingers=2, layout=kit.new_layout())
    assert tile.name == "tg_n4u_p8u_l0p13u_f2"
    assert tile.ports == ["A", "B", "ON", "OFF", "VDD", "VSS"]
    assert sorted(_devices(tile), key=lambda device: device[0]) == [
        ("sg13_lv_nmos", dict(D="A", G="ON", S="B", B="VSS"), dict(w="4u", l="0.13u", ng="2", m="1")),
        ("sg13_lv_pmos", dict(D="A", G="OFF", S="B", B="VDD"), dict(w="8u", l="0.13u", ng="4", m="1")),
    ]


def test_transmission_gate_joins_channels_and_keeps_gates_apart():
    tile = switches.transmission_gate("1u", "2u", layout=kit.new_layout())
    assert all(pin.layer == "Metal2" for port in tile.ports for pin in tile.pins[port][:1])
    for net in ("A", "B"):
        joined = _metal2_net(tile, tile.pins[net][0].box)
        assert joined.bbox() == tile.pins[net][0].box
    on, off = (_metal2_net(tile, tile.pins[net][0].box) for net in ("ON", "OFF"))
    assert (on & off).is_empty()
    for net in ("A", "B", "VDD", "VSS"):
        assert (on & db.Region(tile.pins[net][0].box)).is_empty()


# INVERTER
@pytest.mark.parametrize("nwidth, pwidth", [("0.5u", "1u"), ("2u", "1u")])
def test_inverter_ports_and_wiring(nwidth, pwidth):
    tile = switches.inverter(nwidth, pwidth, layout=kit.new_layout())
    assert tile.ports == ["IN", "OUT", "VDD", "VSS"]
    assert sorted(_devices(tile), key=lambda device: device[0]) == [
        ("sg13_lv_nmos", dict(D="OUT", G="IN", S="VSS", B="VSS"), dict(w=nwidth, l="0.13u", ng="1", m="1")),
        ("sg13_lv_pmos", dict(D="OUT", G="IN", S="VDD", B="VDD"), dict(w=pwidth, l="0.13u", ng="1", m="1")),
    ]
    nets = {net: _metal2_net(tile, tile.pins[net][0].box) for net in tile.ports}
    assert not (nets["IN"] & db.Region(tile.pins["IN"][1].box)).is_empty()
    for net in ("VDD", "VSS"):
        source = tile.child_pins(tile.instances["n" if net == "VSS" else "p"], "S")[0].box
        assert not (nets[net] & db.Region(source)).is_empty()
    for first in tile.ports:
        for second in tile.ports:
            if first < second:
                assert (nets[first] & nets[second]).is_empty(), (first, second)


def _region(tile, layer):
    return db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, layer))).merged()


def _pins_open_from_above(tile):
    """Every port has a Metal2 pin first, and no metal above any Metal2 pin but its own net's Metal3."""
    own = {}
    for port in tile.ports:
        assert tile.pins[port][0].layer == "Metal2", port
        own[port] = _metal2_net(tile, tile.pins[port][0].box)
    metal3 = _region(tile, "Metal3")
    assert _region(tile, "Metal4").is_empty() and _region(tile, "Metal5").is_empty()
    for port in tile.ports:
        for pin in tile.pins[port]:
            if pin.layer != "Metal2":
                continue
            over = metal3 & db.Region(pin.box)
            if not over.is_empty():
                assert not (metal3.interacting(over) & _region(tile, "Via2") & own[port]).is_empty(), port


def _apart(tile, nets):
    for first in nets:
        for second in nets:
            if first < second:
                assert (nets[first] & nets[second]).is_empty(), (first, second)


# LINE DRIVER
@pytest.mark.parametrize("arguments", [MDAC_DRIVER, dict(first=("1u", "2u", 1), second=("4u", "8u", 2))])
def test_line_driver_ports_and_wiring(arguments):
    tile = switches.line_driver(layout=kit.new_layout(), **arguments)
    assert tile.ports == ["IN", "B", "K", "VDD", "VSS"]
    (nfirst, pfirst, _), (nsecond, psecond, fingers) = arguments["first"], arguments["second"]
    assert sorted(_devices(tile), key=lambda device: (device[1]["G"], device[0])) == [
        ("sg13_lv_nmos", dict(D="K", G="B", S="VSS", B="VSS"), dict(w=nsecond, l="0.13u", ng=str(fingers), m="1")),
        ("sg13_lv_pmos", dict(D="K", G="B", S="VDD", B="VDD"), dict(w=psecond, l="0.13u", ng=str(fingers), m="1")),
        ("sg13_lv_nmos", dict(D="B", G="IN", S="VSS", B="VSS"), dict(w=nfirst, l="0.13u", ng="1", m="1")),
        ("sg13_lv_pmos", dict(D="B", G="IN", S="VDD", B="VDD"), dict(w=pfirst, l="0.13u", ng="1", m="1")),
    ]
    _pins_open_from_above(tile)
    nets = {net: _metal2_net(tile, tile.pins[net][0].box) for net in tile.ports}
    gates = _metal2_net(tile, tile.pins["B"][1].box)
    assert not (gates & db.Region(tile.pins["B"][2].box)).is_empty()
    _apart(tile, dict(nets, gates=gates))
    assert not (nets["K"] & db.Region(tile.pins["K"][1].box)).is_empty()

    # The B column lands on the first stage's drains and the second stage's gates.
    column = _region(tile, "Metal3")
    vias = _region(tile, "Via2")
    assert len(column) == 1 and len(vias) == 2
    assert len(vias & nets["B"]) == 1 and len(vias & gates) == 1
    for net in ("VDD", "VSS"):
        for label in ("1", "2"):
            source = tile.child_pins(tile.instances[("n" if net == "VSS" else "p") + label], "S")[0].box
            assert not (nets[net] & db.Region(source)).is_empty()


def test_line_driver_stages_share_rails():
    tile = switches.line_driver(layout=kit.new_layout(), **MDAC_DRIVER)
    for net in ("VDD", "VSS"):
        assert [pin.layer for pin in tile.pins[net]] == ["Metal2", "Metal1", "Metal1"]
        rail = tile.pins[net][0].box
        for strip in (pin.box for pin in tile.pins[net][1:]):
            assert rail.contains(strip.p1) and rail.contains(strip.p2)
    assert len(_region(tile, "NWell")) == 1


# DAC SWITCH
@pytest.mark.parametrize("arguments", [MDAC_SWITCH, dict(nwidth="4u", pwidth="8u", low_width="2u", fingers=2)])
def test_dac_switch_ports_and_wiring(arguments):
    tile = switches.dac_switch(layout=kit.new_layout(), **arguments)
    assert tile.ports == ["PLATE", "REFP", "REFN", "HIGH", "LOW", "VDD", "VSS"]
    fingers = arguments.get("fingers", 1)
    assert sorted(_devices(tile), key=lambda device: (device[0], device[1]["S"])) == [
        ("sg13_lv_nmos", dict(D="PLATE", G="LOW", S="REFN", B="VSS"),
         dict(w=arguments["low_width"], l="0.13u", ng=str(fingers), m="1")),
        ("sg13_lv_nmos", dict(D="PLATE", G="HIGH", S="REFP", B="VSS"),
         dict(w=arguments["nwidth"], l="0.13u", ng=str(fingers), m="1")),
        ("sg13_lv_pmos", dict(D="PLATE", G="LOW", S="REFP", B="VDD"),
         dict(w=arguments["pwidth"], l="0.13u", ng=str(2 * fingers), m="1")),
    ]
    _pins_open_from_above(tile)
    assert _region(tile, "Metal3").is_empty()
    nets = {net: _metal2_net(tile, tile.pins[net][0].box) for net in tile.ports}
    _apart(tile, nets)
    for pin in tile.pins["LOW"][1:]:
        assert not (nets["LOW"] & db.Region(pin.box)).is_empty()
    for label, net in (("low", "PLATE"), ("n", "PLATE"), ("p", "PLATE"), ("low", "REFN"), ("n", "REFP"), ("p", "REFP")):
        strap = tile.child_pins(tile.instances[label], "D" if net == "PLATE" else "S")[0].box
        assert not (nets[net] & db.Region(strap)).is_empty()


# SIZES
@pytest.mark.parametrize("generator, arguments", [
    (switches.transmission_gate, dict(nwidth="0.15u", pwidth="0.3u")),
    (switches.inverter, dict(nwidth="0.15u", pwidth="0.15u")),
    (switches.line_driver, dict(first=("0.15u", "0.15u", 1), second=("0.15u", "0.15u", 1))),
    (switches.dac_switch, dict(nwidth="0.15u", pwidth="0.3u", low_width="0.15u")),
])
def test_least_sizes_are_drawn(generator, arguments):
    tile = generator(layout=kit.new_layout(), **arguments)
    assert len(_devices(tile)) == len(tile.instances)


@pytest.mark.parametrize("generator, arguments, message", [
    (switches.transmission_gate, dict(nwidth="0.14u", pwidth="0.3u"), r"nwidth=0.14u gives fingers of 140 nm.*rule Act.a"),
    (switches.transmission_gate, dict(nwidth="0.15u", pwidth="0.28u"), r"pwidth=0.28u gives fingers of 140 nm.*rule Act.a"),
    (switches.transmission_gate, dict(nwidth="0.3u", pwidth="0.56u", fingers=2),
     r"pwidth=0.56u gives fingers of 140 nm.*rule Act.a"),
    (switches.inverter, dict(nwidth="0.14u", pwidth="1u"), r"nwidth=0.14u gives fingers of 140 nm.*rule Act.a"),
    (switches.inverter, dict(nwidth="1u", pwidth="0.14u"), r"pwidth=0.14u gives fingers of 140 nm.*rule Act.a"),
    (switches.transmission_gate, dict(nwidth="1u", pwidth="2u", length="0.125u"),
     r"length=0.125u is under the 0.13u least value of rule Gat.a"),
    (switches.inverter, dict(nwidth="1u", pwidth="2u", length="0.125u"),
     r"length=0.125u is under the 0.13u least value of rule Gat.a"),
    (switches.line_driver, dict(first=("0.14u", "1u", 1), second=("1u", "2u", 1)),
     r"first nwidth=0.14u gives fingers of 140 nm.*rule Act.a"),
    (switches.line_driver, dict(first=("0.5u", "1u", 1), second=("1u", "0.28u", 2)),
     r"second pwidth=0.28u gives fingers of 140 nm.*rule Act.a"),
    (switches.line_driver, dict(length="0.125u", **MDAC_DRIVER), r"length=0.125u is under the 0.13u least value of rule Gat.a"),
    (switches.dac_switch, dict(nwidth="1u", pwidth="2u", low_width="0.14u"),
     r"low_width=0.14u gives fingers of 140 nm.*rule Act.a"),
    (switches.dac_switch, dict(nwidth="0.3u", pwidth="0.6u", low_width="0.28u", fingers=2),
     r"low_width=0.28u gives fingers of 140 nm.*rule Act.a"),
    (switches.dac_switch, dict(length="0.125u", **MDAC_SWITCH), r"length=0.125u is under the 0.13u least value of rule Gat.a"),
])
def test_size_under_least_fails(generator, arguments, message):
    with pytest.raises(kit.KitError, match=message):
        generator(layout=kit.new_layout(), **arguments)


@pytest.mark.parametrize("arguments, message", [
    (dict(nwidth="1.003u", pwidth="2u"), r"nwidth=1.003u is off the 5 nm drawing grid \(rule grid\)"),
    (dict(nwidth="1u", pwidth="2.003u"), r"pwidth=2.003u is off the 5 nm drawing grid \(rule grid\)"),
    (dict(nwidth="1u", pwidth="2u", length="0.133u"), r"length=0.133u is off the 5 nm drawing grid"),
    (dict(nwidth="0.145u", pwidth="1u"), r"nwidth=0.145u does not split into 1 fingers on the 10 nm grid"),
    (dict(nwidth="3u", pwidth="1u", fingers=3), r"pwidth=1u does not split into 6 fingers"),
    (dict(nwidth="2x", pwidth="2u"), r"nwidth=2x: garbled value"),
    (dict(nwidth=1e-6, pwidth="2u"), r"nwidth=1e-06 must be a string"),
    (dict(nwidth="1u", pwidth="2u", fingers=0), r"fingers must be a whole number"),
])
def test_bad_sizes_fail(arguments, message):
    with pytest.raises(kit.KitError, match=message):
        switches.transmission_gate(layout=kit.new_layout(), **arguments)


@pytest.mark.parametrize("generator, arguments, message", [
    (switches.line_driver, dict(first=("0.5u", "1.003u", 1), second=("1u", "2u", 1)),
     r"first pwidth=1.003u is off the 5 nm drawing grid \(rule grid\)"),
    (switches.line_driver, dict(first=("0.5u", "1u", 1), second=("1u", "2u", 1), length="0.133u"),
     r"length=0.133u is off the 5 nm drawing grid"),
    (switches.line_driver, dict(first=("0.5u", "1u", 1), second=("1u", "2u", 3)),
     r"second nwidth=1u does not split into 3 fingers on the 10 nm grid"),
    (switches.line_driver, dict(first="0.5u", second=("1u", "2u", 1)),
     r"first='0.5u' must be a tuple \(nwidth, pwidth, fingers\)"),
    (switches.line_driver, dict(first=("0.5u", "1u", 1), second=("1u", "2u")),
     r"second=\('1u', '2u'\) must be a tuple \(nwidth, pwidth, fingers\)"),
    (switches.line_driver, dict(first=("0.5u", "1u", 0), second=("1u", "2u", 1)),
     r"first fingers must be a whole number of at least 1, not 0"),
    (switches.line_driver, dict(first=("0.5u", "1u", 1), second=("1u", "2u", True)),
     r"second fingers must be a whole number"),
    (switches.line_driver, dict(first=("0.5x", "1u", 1), second=("1u", "2u", 1)), r"first nwidth=0.5x: garbled value"),
    (switches.line_driver, dict(first=("0.5u", 1e-6, 1), second=("1u", "2u", 1)), r"first pwidth=1e-06 must be a string"),
    (switches.dac_switch, dict(nwidth="1u", pwidth="2u", low_width="1.003u"),
     r"low_width=1.003u is off the 5 nm drawing grid \(rule grid\)"),
    (switches.dac_switch, dict(nwidth="1u", pwidth="2u", low_width="1u", fingers=3),
     r"nwidth=1u does not split into 3 fingers"),
    (switches.dac_switch, dict(nwidth="1.2u", pwidth="2.4u", low_width="1u", fingers=3),
     r"low_width=1u does not split into 3 fingers"),
    (switches.dac_switch, dict(nwidth="1u", pwidth="2u", low_width="2x"), r"low_width=2x: garbled value"),
    (switches.dac_switch, dict(nwidth="1u", pwidth="2u", low_width=1e-6), r"low_width=1e-06 must be a string"),
    (switches.dac_switch, dict(nwidth="1u", pwidth="2u", low_width="1u", fingers="1"), r"fingers must be a whole number"),
])
def test_new_cells_reject_bad_arguments(generator, arguments, message):
    with pytest.raises(kit.KitError, match=message):
        generator(layout=kit.new_layout(), **arguments)


@pytest.mark.parametrize("generator, arguments", [(switches.line_driver, MDAC_DRIVER),
                                                  (switches.dac_switch, MDAC_SWITCH)])
def test_missing_kit_fails(generator, arguments, monkeypatch, tmp_path):
    monkeypatch.delitem(kit._loaded, kit.KIT, raising=False)
    monkeypatch.delitem(tiles._built, "layout", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=f"kit {kit.KIT} is not installed under {tmp_path}"):
        generator(**arguments)


def test_same_call_same_tile():
    layout = kit.new_layout()
    assert switches.inverter("1u", "2u", layout=layout) is switches.inverter("1u", "2u", layout=layout)


# BULK RECORDS
@pytest.mark.parametrize("generator, widths", [(switches.transmission_gate, ("2u", "4u")),
                                               (switches.inverter, ("1u", "2u"))])
def test_bulk_records_and_ties(generator, widths, tmp_path):
    tile = generator(*widths, layout=kit.new_layout())
    assert tile.bulk is None
    children = {child.name[:4]: child for child in tile.children}
    assert children["nmos"].bulk == ("B", "ptap") and children["pmos"].bulk == ("B", "ntap")
    assert [tap.kind for tap in children["nmos"].taps] == ["ptap"]
    assert [tap.kind for tap in children["pmos"].taps] == ["ntap"]
    assert tile.instances["n"].property(NET_ATTRIBUTE) == "gatra_net=B:VSS"
    assert tile.instances["p"].property(NET_ATTRIBUTE) == "gatra_net=B:VDD"

    results = check.check(tile.write_gds(tmp_path / f"{tile.name}.gds"))
    ties = {result.name: result for result in results if result.kind == "tie"}
    assert sorted(ties) == ["n", "p"]
    assert all(result.passed for result in results), [result.line() for result in results if not result.passed]


@pytest.mark.parametrize("generator", [switches.transmission_gate, switches.inverter])
def test_rails_are_lifted_to_metal2(generator):
    tile = generator("1u", "2u", layout=kit.new_layout())
    vias = db.Region(tile.shapes("Via1"))
    for net in ("VDD", "VSS"):
        assert [pin.layer for pin in tile.pins[net]] == ["Metal2", "Metal1"]
        rail, strip = (pin.box for pin in tile.pins[net])
        assert rail.contains(strip.p1) and rail.contains(strip.p2)
        assert len(vias.inside(db.Region(strip))) >= 2


@pytest.mark.parametrize("generator, arguments, ties", [
    (switches.line_driver, MDAC_DRIVER, {"n1": "VSS", "p1": "VDD", "n2": "VSS", "p2": "VDD"}),
    (switches.dac_switch, MDAC_SWITCH, {"low": "VSS", "n": "VSS", "p": "VDD"}),
])
def test_new_cells_tie_every_bulk(generator, arguments, ties, tmp_path):
    tile = generator(layout=kit.new_layout(), **arguments)
    assert tile.bulk is None
    for name, net in ties.items():
        assert tile.instances[name].property(NET_ATTRIBUTE) == f"gatra_net=B:{net}"
    results = check.check(tile.write_gds(tmp_path / f"{tile.name}.gds"))
    assert sorted(result.name for result in results if result.kind == "tie") == sorted(ties)
    assert all(result.passed for result in results), [result.line() for result in results if not result.passed]
