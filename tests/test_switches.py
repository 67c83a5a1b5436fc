import klayout.db as db
import pytest

from gatra import kit
from gatra.checks import rings as check
from gatra.primitives import switches
from gatra.tile import NET_ATTRIBUTE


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


# SIZES
@pytest.mark.parametrize("generator, arguments", [
    (switches.transmission_gate, dict(nwidth="0.15u", pwidth="0.3u")),
    (switches.inverter, dict(nwidth="0.15u", pwidth="0.15u")),
])
def test_least_sizes_are_drawn(generator, arguments):
    tile = generator(layout=kit.new_layout(), **arguments)
    assert len(_devices(tile)) == 2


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
