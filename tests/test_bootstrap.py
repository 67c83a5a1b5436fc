import importlib.util
import re
from pathlib import Path

import pytest

from gatra import spice
from gatra.tile import NET_ATTRIBUTE
from gatra.blocks import bootstrap
from gatra.primitives import caps

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bootstrap_bench", ROOT / "benches" / "bootstrap" / "run.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SWITCHES = {"xa": dict(zip(bootstrap.PORTS, ["in_a", "out_a", "ck", "ckb", "vdd", "0"])),
            "xb": dict(zip(bootstrap.PORTS, ["in_b", "out_b", "ck", "ckb", "vdd", "0"]))}


@pytest.fixture(scope="module")
def netlist():
    return bootstrap.spice()


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    return bench.measure("tt", tmp_path_factory.mktemp("bootstrap"), periods=3)


def body(netlist, name):
    match = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends {name}$", netlist, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(1).split(), [line.split() for line in match.group(2).splitlines() if line.strip()]


# NETLIST

def test_ports(netlist):
    ports, _ = body(netlist, "bootstrap")
    assert ports == ["IN", "OUT", "CK", "CKB", "VDD", "VSS"] == list(bootstrap.PORTS)


def test_one_instance_per_device_on_its_nets(netlist):
    _, lines = body(netlist, "bootstrap")
    made = bootstrap.tiles()
    assert [line[0] for line in lines] == [f"X{device}" for device in bootstrap.DEVICES]
    for line in lines:
        device = line[0][1:]
        pins = bootstrap.DEVICES[device][2]
        assert line[1:-1] == [pins[port] for port in made[device].ports]
        assert line[-1] == made[device].name


def test_devices_are_kit_devices_only(netlist):
    _, lines = body(netlist, "bootstrap")
    for tile in {line[-1] for line in lines}:
        _, elements = body(netlist, tile)
        assert len(elements) == 1
        assert elements[0][0].startswith("X")
        assert re.search(r"\s(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|cap_cmim)\s", " ".join(elements[0]) + " ")


def test_only_the_boosted_drain_is_thick_oxide():
    kinds = {device: arguments.get("kind") for device, (_, arguments, _) in bootstrap.DEVICES.items()}
    assert {device for device, kind in kinds.items() if kind and kind.startswith("hv_")} == {"protect"}
    assert bootstrap.DEVICES["protect"][1] == dict(kind="hv_nmos", width="2u", length="0.6u", fingers=1)


def test_boosted_gate_net():
    assert sorted(bootstrap.nets()["GATE"]) == sorted([("switch", "G"), ("charge", "G"), ("lift", "D"),
                                                       ("follow", "G"), ("sense", "G"), ("protect", "D")])


# LAYOUT

@pytest.fixture(scope="module")
def layout():
    return bootstrap.build()


def test_every_port_has_a_pin(layout):
    assert all(layout.pins[port] for port in bootstrap.PORTS)
    assert {pin.layer for port in bootstrap.PORTS for pin in layout.pins[port]} <= {"Metal3", "Metal4"}


def test_every_bulk_is_tied(layout):
    for device, (_, _, pins) in bootstrap.DEVICES.items():
        if "B" in pins:
            assert layout.instances[device].property(NET_ATTRIBUTE) == f"gatra_net=B:{pins['B']}"


def test_layout_fits_under_a_third_of_the_array(layout):
    assert layout.bbox.left >= 0 and layout.bbox.bottom >= 0
    assert layout.bbox.right <= bootstrap.WIDTH


# BENCH

def test_every_terminal_pair_is_probed():
    probed = bench.pairs(SWITCHES)
    for instance in SWITCHES:
        for device, (generator, _, _) in bootstrap.DEVICES.items():
            found = sorted(pair for inside, name, pair in probed.values() if (inside, name) == (instance, device))
            expected = ["PLUS-MINUS"] if generator is caps.mim else sorted(bench.MOS_PAIRS)
            assert found == expected


def test_gate_to_bulk_counts_only_outside_inversion():
    lines = bench.probes(SWITCHES)
    nmos = next(line for line in lines if line.startswith("let pair_xa_switch_gb "))
    pmos = next(line for line in lines if line.startswith("let pair_xa_lift_gb "))
    assert "abs(v(xa.gate) - 0)" in nmos
    assert "(v(xa.gate) - (v(out_a) + v(in_a) - abs(v(out_a) - v(in_a)))/2) lt $inverted" in nmos
    assert "((v(xa.gate) + v(xa.boot) + abs(v(xa.gate) - v(xa.boot)))/2 - v(xa.ctrl)) lt $inverted" in pmos
    assert "lt $inverted" not in next(line for line in lines if line.startswith("let pair_xa_switch_gs "))


def test_worst_pair_is_the_largest_in_either_order():
    values = {name: 1.0 for name in bench.pairs(SWITCHES)}
    values["pair_xa_protect_db"] = 1.70
    values["pair_xb_protect_ds"] = 1.71
    assert bench.worst(values, SWITCHES)["protect"] == (1.71, "D-S", "xb")
    values["pair_xa_protect_db"], values["pair_xb_protect_ds"] = 1.71, 1.70
    assert bench.worst(values, SWITCHES)["protect"] == (1.71, "D-B", "xa")
    assert bench.worst(values, SWITCHES)["switch"] == (1.0, "G-S", "xa")


# LIMITS

def test_limits_follow_the_kind():
    limits = bench.limits()
    assert limits["protect"] == 3.3
    assert limits["boost"] == limits["ballast"] == 1.65
    assert {limits[device] for device in bootstrap.DEVICES if device not in ("protect", "boost", "ballast")} == {1.65}


def test_thick_oxide_under_its_rated_length_fails(monkeypatch):
    generator, arguments, pins = bootstrap.DEVICES["protect"]
    monkeypatch.setitem(bootstrap.DEVICES, "protect", (generator, dict(arguments, length="0.595u"), pins))
    with pytest.raises(SystemExit, match="protect: hv_nmos of length 0.595u has no rating"):
        bench.limits()


def test_unknown_kind_has_no_limit(monkeypatch):
    generator, arguments, pins = bootstrap.DEVICES["switch"]
    monkeypatch.setitem(bootstrap.DEVICES, "switch", (generator, dict(arguments, kind="nokit_nmos"), pins))
    with pytest.raises(SystemExit, match="switch: no voltage limit known for kind nokit_nmos"):
        bench.limits()


@pytest.mark.parametrize("name, value, found", [
    ("pair_xa_switch_db", 1.651, [("switch", "D-B", "xa", 1.651, 1.65)]),
    ("pair_xa_switch_db", 1.65, []),
    ("pair_xb_protect_db", 3.301, [("protect", "D-B", "xb", 3.301, 3.3)]),
    ("pair_xb_protect_db", 3.2, []),
])
def test_over_limit_just_past_each_limit(name, value, found):
    values = {figure: 1.0 for figure in bench.pairs(SWITCHES)}
    values[name] = value
    assert bench.over(values, SWITCHES) == found


def output(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def figures():
    names = [f"track_{case}_mv" for case in bench.CASES] + ["inverted_v"]
    names += [f"r{state}_{level}_ohm" for level in bench.LEVELS for state in ("on", "off")]
    return {name: 1.0 for name in names + list(bench.pairs(SWITCHES))}


def test_read_takes_every_figure():
    assert bench.read(output(figures()), SWITCHES) == figures()


def test_missing_figure_fails():
    values = figures()
    del values["pair_xb_hold_ds"]
    with pytest.raises(spice.SimulationError, match="pair_xb_hold_ds"):
        bench.read(output(values), SWITCHES)


def test_garbled_figure_fails():
    text = output(figures()).replace("track_every_fast_mv = 1.0", "track_every_fast_mv = 1.0.2")
    with pytest.raises(spice.SimulationError, match="track_every_fast_mv"):
        bench.read(text, SWITCHES)


def test_deck_without_switch_fails():
    with pytest.raises(SystemExit):
        bench.instances("short\nvdd vdd 0 1.2\n.end\n")


# SIMULATION AT TT

def test_switch_closes_with_ck_high(tt_run):
    values, _ = tt_run
    for level in bench.LEVELS:
        assert 50 < values[f"ron_{level}_ohm"] < 300


def test_switch_opens_with_ck_low(tt_run):
    values, _ = tt_run
    for level in bench.LEVELS:
        assert values[f"roff_{level}_ohm"] > 1e8


def test_gate_is_boosted_and_under_the_limit(tt_run):
    values, switches = tt_run
    for instance in switches:
        assert 0.8 * 1.2 < values[f"pair_{instance}_switch_gs"] < 1.5  # at least 0.8 VDD
        assert values[f"pair_{instance}_switch_gd"] < 1.5


def test_no_device_exceeds_its_limit(tt_run):
    values, switches = tt_run
    assert bench.over(values, switches) == []
    assert "over_limit = none" in bench.report("tt", values, switches)
