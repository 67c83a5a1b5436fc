import importlib.util
import json
import math
import re
import sys
import tomllib
import types
from pathlib import Path

import numpy as np
import pytest

from gatra.checks import waveforms
from gatra.checks.waveforms import Device, WaveformError
from gatra.model import ModelError, pwl, sequences

ROOT = Path(__file__).resolve().parents[1]
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "nss_mdac.limits.toml").read_text())["spec"]}


def write_data(path, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = [" " + " ".join(f"{name:<15}" for name in names)]
    rows += [" " + " ".join(f"{value: .8e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")
    return path


def outputs(path, time, differential, common=None, vcmo=0.6):
    common = np.full_like(time, vcmo) if common is None else common
    return write_data(path, {"time": time, "v(outp)": common + differential / 2,
                             "v(outn)": common - differential / 2, "v(vcmo)": np.full_like(time, vcmo)})


# READING

def test_reads_columns_by_name(tmp_path):
    data = waveforms.read(write_data(tmp_path / "a.txt", {"time": np.array([0.0, 1e-9, 2e-9]),
                                                          "v(x)": np.array([0.1, 0.2, 0.4])}), ["v(x)"])
    assert data.vector("v(x)").tolist() == pytest.approx([0.1, 0.2, 0.4])
    assert data.at(data.vector("v(x)"), 1.5e-9) == pytest.approx(0.3)
    assert data.at(data.vector("v(x)"), 0.0) == pytest.approx(0.1)
    assert data.at(data.vector("v(x)"), 2e-9) == pytest.approx(0.4)


def test_sampling_outside_the_data_fails(tmp_path):
    data = waveforms.read(write_data(tmp_path / "a.txt", {"time": np.array([1e-9, 2e-9]), "v(x)": np.array([0.0, 1.0])}))
    with pytest.raises(WaveformError, match="outside the data"):
        data.at(data.vector("v(x)"), 0.999e-9)
    with pytest.raises(WaveformError, match="outside the data"):
        data.at(data.vector("v(x)"), 2.001e-9)
    # a time a rounding step past the end, as 28e-6 of a transient's plan may be
    assert data.at(data.vector("v(x)"), 2e-9 * (1 + 2e-16)) == pytest.approx(1.0)
    with pytest.raises(WaveformError, match="outside the data"):
        data.at(data.vector("v(x)"), 2e-9 * (1 + 2e-8))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        waveforms.read(tmp_path / "absent.txt")
    path = write_data(tmp_path / "a.txt", {"time": np.array([0.0, 1e-9]), "v(x)": np.array([0.0, 1.0])})
    with pytest.raises(WaveformError, match=r"no column v\(y\)"):
        waveforms.read(path, ["v(x)", "v(y)"])
    with pytest.raises(WaveformError, match=r"no column v\(z\)"):
        waveforms.read(path).vector("v(z)")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1.0\n 1e-9 2.0\n", "first line must name the columns"),
    (" time v(x)\n 0.0 1.0\n 1e-9 2.0x\n", "garbled number '2.0x'"),
    (" time v(x)\n 0.0 1.0\n 1e-9 nan\n", r"v\(x\) is nan on line 3"),
    (" time v(x)\n 0.0 1.0\n 1e-9 inf\n", r"v\(x\) is inf on line 3"),
    (" time v(x)\n 0.0 1.0\n 1e-9\n", "line 3 holds 1 values, not 2"),
    (" time v(x)\n 0.0 1.0 3.0\n 1e-9 2.0\n", "line 2 holds 3 values, not 2"),
    (" time v(x)\n 0.0 1.0\n", "1 points, fewer than the 2 needed"),
    (" time v(x)\n 2e-9 1.0\n 1e-9 2.0\n", "time does not run forward"),
    (" time v(x) v(x)\n 0.0 1.0 1.0\n 1e-9 2.0 2.0\n", "named twice"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        waveforms.read(path)


def test_too_few_points_for_the_run_fail(tmp_path):
    path = write_data(tmp_path / "a.txt", {"time": np.linspace(0, 1e-6, 100), "v(x)": np.zeros(100)})
    waveforms.read(path, least_points=100)
    with pytest.raises(WaveformError, match="100 points, fewer than the 101 needed"):
        waveforms.read(path, least_points=101)


def test_flat_node_names_of_an_extracted_cell(tmp_path):
    time = np.array([0.0, 1e-9])
    path = write_data(tmp_path / "a.txt", {"time": time, "v(xmdac.xboot_ca_p_gate)": np.array([1.0, 2.0]),
                                           "v(xmdac.ca_p)": np.array([0.5, 0.5])})
    data = waveforms.read(path)
    assert waveforms.flat("xmdac.xboot_ca_p.gate") == "xmdac.xboot_ca_p_gate"
    assert waveforms.flat("xmdac.ca_p") == "xmdac.ca_p"
    assert data.node("xmdac.xboot_ca_p.gate").tolist() == [1.0, 2.0]
    assert data.node("xmdac.ca_p").tolist() == [0.5, 0.5]
    assert data.node("0").tolist() == [0.0, 0.0]
    with pytest.raises(WaveformError, match=r"no column v\(xmdac.xboot_ca_n.gate\)"):
        data.node("xmdac.xboot_ca_n.gate")


# SETTLING

def exponential_steps(steps, tau_short, tau_long):
    """OUTP - OUTN of steps that settle from zero with one time constant, in a 250 ns amplify phase
    and again in a 5 us one; steps is [(residue, t_end, t_settled)]."""
    marks = [time for _, end, settled in steps for time in (end - 250e-9, end, settled - 5e-6, settled)]
    time = np.union1d(np.linspace(0, max(marks), 20001), marks)
    differential = np.zeros_like(time)
    for residue, end, settled in steps:
        for stop, length, tau in ((end, 250e-9, tau_short), (settled, 5e-6, tau_long)):
            inside = (time > stop - length) & (time <= stop)
            differential[inside] = residue * (1 - np.exp(-(time[inside] - stop + length) / tau))
    return time, differential


def records(steps):
    return [{"period": number, "residue": residue, "t_end": end, "t_settled": settled}
            for number, (residue, end, settled) in enumerate(steps, start=1)]


def test_settling_error_of_a_known_exponential(tmp_path):
    # six time constants in 250 ns leave e^-6 of a 0.6 V step: 0.6 e^-6 / 1.2 V = 50 e^-6 %FS
    steps = [(0.6, 0.5e-6, 6e-6)]
    time, differential = exponential_steps(steps, 250e-9 / 6, 250e-9 / 6)
    data = waveforms.read(outputs(tmp_path / "o.txt", time, differential))
    [step] = waveforms.settling_steps(data, records(steps))
    assert step.end == pytest.approx(0.6 * (1 - math.exp(-6)), abs=1e-8)
    assert step.settled == pytest.approx(0.6, abs=1e-8)
    assert step.error_pct_fs == pytest.approx(50 * math.exp(-6), rel=1e-5)


def test_settling_error_of_a_negative_step(tmp_path):
    steps = [(-0.6, 0.5e-6, 6e-6)]
    time, differential = exponential_steps(steps, 250e-9 / 8, 250e-9 / 8)
    data = waveforms.read(outputs(tmp_path / "o.txt", time, differential))
    assert waveforms.settling_steps(data, records(steps))[0].error_pct_fs == pytest.approx(50 * math.exp(-8), rel=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_step_in_either_order(tmp_path, order):
    # the step with five time constants is worse than the one with seven
    steps = [(0.6, 0.5e-6, 6e-6), (-0.6, 1e-6, 12e-6)]
    time, differential = exponential_steps(steps, 250e-9 / 7, 250e-9 / 7)
    slow_time, slow = exponential_steps([steps[1]], 250e-9 / 5, 250e-9 / 7)
    differential = np.where((time > 0.75e-6) & (time <= 1e-6), np.interp(time, slow_time, slow), differential)
    data = waveforms.read(outputs(tmp_path / "o.txt", time, differential))
    measured = waveforms.settling_steps(data, records(steps))
    worst = waveforms.worst_step([measured[index] for index in order])
    assert worst.period == 2
    assert worst.error_pct_fs == pytest.approx(50 * math.exp(-5), rel=1e-4)


@pytest.mark.parametrize("error, fails", [(0.2501, True), (0.2499, False)])
def test_settling_figure_at_the_row_limit(tmp_path, error, fails):
    limit = LIMITS["settling_error"]["max"]
    time = np.array([0.0, 0.5e-6, 6e-6])
    differential = np.array([0.0, 0.6 - error / 100 * 1.2, 0.6])
    data = waveforms.read(outputs(tmp_path / "o.txt", time, differential))
    [step] = waveforms.settling_steps(data, records([(0.6, 0.5e-6, 6e-6)]))
    assert step.error_pct_fs == pytest.approx(error, rel=1e-6)
    assert (step.error_pct_fs > limit) == fails


def test_unreached_steps_just_past_the_tolerance():
    def step(settled):
        return waveforms.Step(period=3, residue=-0.6, end=settled, settled=settled)

    assert waveforms.unreached([step(-0.54001)], 0.1) == []
    assert waveforms.unreached([step(-0.53999)], 0.1) == [step(-0.53999)]
    assert waveforms.unreached([step(0.6)], 0.1) == [step(0.6)]  # a step of the wrong sign


def test_no_step_to_judge_fails():
    with pytest.raises(WaveformError, match="no settling step"):
        waveforms.worst_step([])


# COMMON MODE

@pytest.mark.parametrize("first, second", [(30.001, 10.0), (10.0, 30.001)])
def test_cm_error_picks_the_worst_amplify_end(tmp_path, first, second):
    time = np.array([0.0, 0.5e-6, 1e-6, 1.5e-6])
    common = 0.6 + np.array([0.0, -first, second, 0.050]) / 1000  # 1.5 us is not an amplify end
    data = waveforms.read(outputs(tmp_path / "o.txt", time, np.full_like(time, 0.3), common))
    error, when = waveforms.cm_error_mv(data, [0.5e-6, 1e-6])
    assert error == pytest.approx(30.001, abs=1e-6)
    assert error > 30
    assert when == (0.5e-6 if first > second else 1e-6)


def test_cm_error_just_inside_30_mv(tmp_path):
    time = np.array([0.0, 0.5e-6])
    data = waveforms.read(outputs(tmp_path / "o.txt", time, np.zeros(2), 0.6 + np.array([0.0, 29.999e-3])))
    error, _ = waveforms.cm_error_mv(data, [0.5e-6])
    assert error == pytest.approx(29.999, abs=1e-6) and error < 30


def test_cm_error_reads_vcmo(tmp_path):
    time = np.array([0.0, 0.5e-6])
    data = waveforms.read(outputs(tmp_path / "o.txt", time, np.zeros(2), np.full(2, 0.62), vcmo=0.61))
    assert waveforms.cm_error_mv(data, [0.25e-6])[0] == pytest.approx(10.0, abs=1e-6)
    with pytest.raises(WaveformError, match="no amplify end"):
        waveforms.cm_error_mv(data, [])


# GAIN

def gain_run(tmp_path, residues, offset=0.01):
    """Outputs that hold each period's residue plus a common offset at its end."""
    ends = [0.5e-6 * number for number in range(1, len(residues) + 1)]
    time = np.union1d([0.0], ends)
    differential = np.concatenate(([0.0], np.array(residues) + offset))
    return waveforms.read(outputs(tmp_path / "o.txt", time, differential)), ends


def paths_of(ends, model):
    return {"input": ({"residue": model[0], "t_end": ends[0]}, {"residue": model[1], "t_end": ends[1]}),
            "dac": ({"residue": model[2], "t_end": ends[2]}, {"residue": model[3], "t_end": ends[3]})}


def test_gain_error_by_hand(tmp_path):
    # input path 4 x 0.99, DAC path 4 x 1.015, each with a 10 mV offset that cancels
    model = [0.6, -0.6, -0.6, 0.6]
    data, ends = gain_run(tmp_path, [0.6 * 0.99, -0.6 * 0.99, -0.6 * 1.015, 0.6 * 1.015])
    ratios = {path: waveforms.path_gain(data, *pair) for path, pair in paths_of(ends, model).items()}
    assert ratios == pytest.approx({"input": 0.99, "dac": 1.015}, abs=1e-7)
    assert waveforms.gain_error_pct(ratios) == pytest.approx(1.5, abs=1e-5)
    assert waveforms.gain_error_pct({"input": 1.015, "dac": 0.99}) == pytest.approx(1.5)
    assert waveforms.gain_error_pct({"input": 0.99, "dac": 1.005}) == pytest.approx(1.0)


def test_gain_of_the_wrong_sign_fails_the_row(tmp_path):
    model = [0.6, -0.6, -0.6, 0.6]
    data, ends = gain_run(tmp_path, [0.6, -0.6, 0.6, -0.6])
    ratios = {path: waveforms.path_gain(data, *pair) for path, pair in paths_of(ends, model).items()}
    assert ratios["dac"] == pytest.approx(-1.0, abs=1e-7)
    assert waveforms.gain_error_pct(ratios) == pytest.approx(200, abs=1e-4)


@pytest.mark.parametrize("ratio, fails", [(1.020001, True), (0.979999, True), (1.019999, False)])
def test_gain_figure_at_the_row_limit(tmp_path, ratio, fails):
    model = [0.6, -0.6, -0.6, 0.6]
    data, ends = gain_run(tmp_path, [0.6 * ratio, -0.6 * ratio, -0.6, 0.6])
    ratios = {path: waveforms.path_gain(data, *pair) for path, pair in paths_of(ends, model).items()}
    assert (waveforms.gain_error_pct(ratios) > LIMITS["gain_error"]["max"]) == fails


def test_gain_needs_two_different_residues(tmp_path):
    data, ends = gain_run(tmp_path, [0.6, 0.6, 0.0, 0.0])
    with pytest.raises(WaveformError, match="give no gain"):
        waveforms.path_gain(data, {"residue": 0.6, "t_end": ends[0]}, {"residue": 0.6, "t_end": ends[1]})
    with pytest.raises(WaveformError, match="no gain path"):
        waveforms.gain_error_pct({})


# SUPPLY

def test_supply_current_over_whole_periods(tmp_path):
    # 40 uA with a 10 uA ripple of 500 ns: whole periods average to 40 uA
    time = np.linspace(0, 1.5e-6, 3001)
    current = -(40e-6 + 10e-6 * np.sin(2 * np.pi * time / 500e-9))
    data = waveforms.read(write_data(tmp_path / "s.txt", {"time": time, "i(vdd)": current}), ["i(vdd)"])
    assert waveforms.supply_ua(data, 0.5e-6, 1.5e-6) == pytest.approx(40.0, abs=1e-3)
    # half a period is not a whole one: 40 + 20/pi uA
    assert waveforms.supply_ua(data, 0.5e-6, 0.75e-6) == pytest.approx(40 + 20 / math.pi, abs=1e-3)


def test_supply_window_between_points(tmp_path):
    time = np.array([0.0, 1e-6, 2e-6])
    current = np.array([-10e-6, -30e-6, -30e-6])
    data = waveforms.read(write_data(tmp_path / "s.txt", {"time": time, "i(vdd)": current}))
    # from 0.5 us (20 uA) to 1.5 us: 0.5 us rising to 30 uA, then 0.5 us at 30 uA
    assert waveforms.supply_ua(data, 0.5e-6, 1.5e-6) == pytest.approx(27.5, abs=1e-6)
    with pytest.raises(WaveformError, match="outside the data"):
        waveforms.supply_ua(data, 0.5e-6, 2.5e-6)
    with pytest.raises(WaveformError, match="is empty"):
        waveforms.supply_ua(data, 1e-6, 1e-6)


# DEVICE VOLTAGES

NMOS = Device("boot/n", "nmos", {"D": "d", "G": "g", "S": "s", "B": "0"})
PMOS = Device("boot/p", "pmos", {"D": "pd", "G": "pg", "S": "ps", "B": "pb"})


def device_data(tmp_path, **nodes):
    time = np.arange(len(next(iter(nodes.values())))) * 1e-9
    return waveforms.read(write_data(tmp_path / "d.txt", {"time": time, **{f"v({name})": np.array(values, dtype=float)
                                                                          for name, values in nodes.items()}}))


@pytest.mark.parametrize("volts, fails", [(1.6501, True), (1.6499, False), (1.65, False)])
def test_device_limit(tmp_path, volts, fails):
    # drain and source apart by volts, every other pair at half of it
    data = device_data(tmp_path, d=[0.0, volts / 2, 0.0], g=[0.0, 0.0, 0.0], s=[0.0, -volts / 2, 0.0])
    found = waveforms.stresses(data, [NMOS])
    assert found[0].pair == "D-S" and found[0].volts == pytest.approx(volts)
    assert found[0].time == pytest.approx(1e-9)
    assert bool(waveforms.over_limit(found)) == fails


def test_gate_to_bulk_is_exempt_over_an_inverted_nmos_channel(tmp_path):
    # gate at 2 V over a channel at 0.9 V at both ends: VGS = VGD = 1.1 V
    on = device_data(tmp_path, d=[0.9, 0.9], g=[0.0, 2.0], s=[0.9, 0.9])
    assert waveforms.stress(on, NMOS).volts == pytest.approx(1.1)
    assert waveforms.over_limit(waveforms.stresses(on, [NMOS])) == []
    # with the drain at 1.71 V, VGD is 0.29 V and the channel is pinched off at that end
    off = device_data(tmp_path, d=[0.9, 1.71], g=[0.0, 2.0], s=[0.9, 0.9])
    found = waveforms.stress(off, NMOS)
    assert (found.pair, found.volts) == ("G-B", pytest.approx(2.0))
    assert waveforms.over_limit([found]) == [found]


def test_inversion_threshold_is_inclusive(tmp_path):
    edge = 2.0 - waveforms.INVERSION
    at_threshold = device_data(tmp_path, d=[edge, edge], g=[0.0, 2.0], s=[edge, edge])
    assert waveforms.stress(at_threshold, NMOS).volts == pytest.approx(edge)  # D-B, G-B exempt
    below = device_data(tmp_path, d=[edge + 1e-4, edge + 1e-4], g=[0.0, 2.0], s=[edge, edge])
    assert waveforms.stress(below, NMOS).pair == "G-B"


def test_gate_to_bulk_of_a_pmos(tmp_path):
    # bulk at 2.1 V, gate at 0.2 V, source and drain at 0.9 V: VSG = VDG = 0.7 V, exempt
    on = device_data(tmp_path, pd=[0.9, 0.9], pg=[0.9, 0.2], ps=[0.9, 0.9], pb=[2.1, 2.1])
    assert waveforms.stress(on, PMOS).pair != "G-B"
    assert waveforms.stress(on, PMOS).volts == pytest.approx(1.2)  # D-B and S-B
    # the same gate with the source at 0.6 V leaves VSG at 0.4 V
    off = device_data(tmp_path, pd=[0.9, 0.9], pg=[0.9, 0.2], ps=[0.9, 0.6], pb=[2.1, 2.1])
    found = waveforms.stress(off, PMOS)
    assert (found.pair, found.volts) == ("G-B", pytest.approx(1.9))
    # an NMOS rule on the same voltages would not have exempted the PMOS
    flipped = Device("boot/p", "nmos", PMOS.nodes)
    assert waveforms.stress(on, flipped).pair == "G-B"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_in_either_order(tmp_path, order):
    data = device_data(tmp_path, d=[0.0, 1.2], g=[0.0, 0.0], s=[0.0, 0.0], x=[0.0, 1.4], y=[0.0, 0.0])
    devices = [Device("low", "nmos", {"D": "d", "G": "g", "S": "s", "B": "0"}),
               Device("high", "nmos", {"D": "x", "G": "y", "S": "0", "B": "0"})]
    found = waveforms.stresses(data, [devices[index] for index in order])
    worst = waveforms.worst_stress(found)
    assert (worst.device, worst.volts) == ("high", pytest.approx(1.4))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_pair_and_time_of_one_device(tmp_path, order):
    # G-S reaches 1.3 V at one point, D-S 1.5 V at the other
    columns = {"d": [0.0, 0.0, 0.75], "g": [0.0, 1.3, 0.0], "s": [0.0, 0.0, -0.75]}
    data = device_data(tmp_path, **{name: columns[name][:1] + [columns[name][1 + index] for index in order]
                                    for name in columns})
    found = waveforms.stress(data, NMOS)
    assert (found.pair, found.volts) == ("D-S", pytest.approx(1.5))
    assert found.time == pytest.approx(1e-9 * (order.index(1) + 1))


def test_device_check_fails_on_garbled_devices(tmp_path):
    data = device_data(tmp_path, d=[0.0, 1.0], g=[0.0, 1.0], s=[0.0, 0.0])
    with pytest.raises(WaveformError, match="kind 'hv_nmos'"):
        waveforms.stress(data, Device("x", "hv_nmos", NMOS.nodes))
    with pytest.raises(WaveformError, match="not D, G, S and B"):
        waveforms.stress(data, Device("x", "nmos", {"D": "d", "G": "g", "S": "s"}))
    with pytest.raises(WaveformError, match=r"no column v\(missing\)"):
        waveforms.stress(data, Device("x", "nmos", {**NMOS.nodes, "B": "missing"}))
    with pytest.raises(WaveformError, match="no device"):
        waveforms.stresses(data, [])
    with pytest.raises(WaveformError, match="no device"):
        waveforms.worst_stress([])


# BOOTSTRAP DEVICES IN THE MDAC

def fake_blocks(monkeypatch, bootstrap_devices, instances=None):
    """Stand-ins for gatra.blocks.bootstrap and gatra.blocks.nss_mdac with the layout of their tables."""
    bootstrap = types.ModuleType("gatra.blocks.bootstrap")
    bootstrap.PORTS = ("IN", "OUT", "CK", "CKB", "VDD", "VSS")
    bootstrap.DEVICES = bootstrap_devices
    mdac = types.ModuleType("gatra.blocks.nss_mdac")
    mdac.PORTS = ("INP", "INN", "VDD", "VSS")
    mdac.DEVICES = {
        "boot_ca_p": (None, {}, dict(IN="INP", OUT="CA_P", CK="P1_K", CKB="P1_B", VDD="VDD", VSS="VSS")),
        "boot_ca_n": (None, {}, dict(IN="INN", OUT="CA_N", CK="P1_K", CKB="P1_B", VDD="VDD", VSS="VSS")),
        "short_n": (None, {}, dict(D="OUTP", G="P1_K", S="OUTN", B="VSS")),
    }
    mdac.DEVICES.update(instances or {})
    blocks = importlib.import_module("gatra.blocks")
    for name, module in (("bootstrap", bootstrap), ("nss_mdac", mdac)):
        monkeypatch.setitem(sys.modules, f"gatra.blocks.{name}", module)
        monkeypatch.setattr(blocks, name, module, raising=False)
    monkeypatch.setattr(importlib.util, "find_spec", lambda name, *rest: object())


def test_bootstrap_devices_map_to_deck_nodes(monkeypatch):
    fake_blocks(monkeypatch, {
        "switch": (None, dict(kind="nmos"), dict(D="OUT", G="GATE", S="IN", B="VSS")),
        "boost": (None, {}, dict(PLUS="BOOT", MINUS="BASE")),
        "charge": (None, dict(kind="pmos"), dict(D="BOOT", G="GATE", S="VDD", B="BOOT")),
    })
    devices = waveforms.bootstrap_devices()
    assert [device.name for device in devices] == ["boot_ca_p/switch", "boot_ca_p/charge",
                                                    "boot_ca_n/switch", "boot_ca_n/charge"]
    assert devices[0].nodes == {"D": "xmdac.ca_p", "G": "xmdac.xboot_ca_p.gate", "S": "inp", "B": "0"}
    assert devices[3].nodes == {"D": "xmdac.xboot_ca_n.boot", "G": "xmdac.xboot_ca_n.gate", "S": "vdd",
                                "B": "xmdac.xboot_ca_n.boot"}
    assert waveforms.device_nodes(devices)[:4] == ["xmdac.ca_p", "xmdac.xboot_ca_p.gate", "inp",
                                                    "xmdac.xboot_ca_p.boot"]


def test_thick_oxide_devices_are_left_out(monkeypatch):
    fake_blocks(monkeypatch, {
        "switch": (None, dict(kind="nmos"), dict(D="OUT", G="GATE", S="IN", B="VSS")),
        "protect": (None, dict(kind="hv_nmos"), dict(D="GATE", G="VDD", S="MID", B="VSS")),
    })
    assert [device.name for device in waveforms.bootstrap_devices()] == ["boot_ca_p/switch", "boot_ca_n/switch"]


def test_bootstrap_devices_of_an_unknown_kind_fail(monkeypatch):
    fake_blocks(monkeypatch, {"switch": (None, dict(kind="nokit_nmos"), dict(D="OUT", G="GATE", S="IN", B="VSS"))})
    with pytest.raises(WaveformError, match="bootstrap device switch .* kind 'nokit_nmos'"):
        waveforms.bootstrap_devices()
    fake_blocks(monkeypatch, {"switch": (None, dict(kind="nmos"), dict(D="OUT", G="GATE", S="IN"))})
    with pytest.raises(WaveformError, match="bootstrap device switch has terminals"):
        waveforms.bootstrap_devices()
    fake_blocks(monkeypatch, {"boost": (None, {}, dict(PLUS="BOOT", MINUS="BASE"))})
    with pytest.raises(WaveformError, match="holds no thin-oxide MOS device"):
        waveforms.bootstrap_devices()


def test_bootstrap_instance_with_other_pins_fails(monkeypatch):
    fake_blocks(monkeypatch, {"switch": (None, dict(kind="nmos"), dict(D="OUT", G="GATE", S="IN", B="VSS"))},
                {"boot_cb1_p": (None, {}, dict(IN="INP", OUT="CB1_P", CK="P1A_K", VDD="VDD", VSS="VSS"))})
    with pytest.raises(WaveformError, match="nss_mdac's boot_cb1_p has pins"):
        waveforms.bootstrap_devices()


def test_missing_bootstrap_cell_fails(monkeypatch):
    monkeypatch.setattr(importlib.util, "find_spec", lambda name, *rest: None)
    with pytest.raises(waveforms.MissingCell, match="gatra.blocks.bootstrap does not exist"):
        waveforms.bootstrap_devices()


# BENCH DECKS AND POST SCRIPTS

def deck_lines(name):
    text = (ROOT / "benches" / "nss_mdac" / f"{name}.sp").read_text()
    return text, re.sub(r"\n\+", " ", text).splitlines()


@pytest.mark.parametrize("name", ["settling", "gain"])
def test_decks_place_the_mdac_on_the_nodes_of_the_sources(name):
    from gatra.blocks import nss_mdac

    text, lines = deck_lines(name)
    assert lines[0] and lines[0][0] not in ".*"
    assert f".include $ROOT/build/benches/{name}.inc" in lines
    assert ".include $ROOT/build/benches/stage.inc" in lines
    assert ".param ibias_current=1.7u" in lines
    assert "vdd vdd 0 {vdd}" in lines and "ibias vdd ibias {ibias_current}" in lines
    [instance] = [line.split() for line in lines if line.startswith("xmdac ")]
    assert instance[-1] == "nss_mdac"
    assert instance[1:-1] == [waveforms.deck_node(port) for port in nss_mdac.PORTS]
    driven = set(pwl.NODES + pwl.INPUTS)
    assert driven <= set(instance[1:-1])
    assert "tran 0.1n $tran_stop 0 0.5n" in lines


def load_post(name):
    spec = importlib.util.spec_from_file_location(f"post_{name}", ROOT / "benches" / "nss_mdac" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_settling_post_script_prints_the_figures(tmp_path):
    steps = [(0.6, 0.5e-6, 6e-6), (-0.6, 1e-6, 12e-6)]
    time, differential = exponential_steps(steps, 250e-9 / 6, 250e-9 / 6)
    outputs(tmp_path / "outputs.txt", time, 0.99 * differential)
    gate = np.where(time < 1e-6, 2.0, 0.0)
    write_data(tmp_path / "devices.txt", {"time": time, "v(d)": np.full_like(time, 0.9), "v(g)": gate,
                                          "v(s)": np.full_like(time, 0.9)})
    plan = {"steps": records(steps), "amplify_ends": [0.5e-6, 1e-6], "least_points": 1000}
    lines = load_post("settling").report(tmp_path, plan, [NMOS])
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines if " = " in line)
    assert figures.keys() == {"error_pct_fs", "cm_error_mv", "device_vmax_v"}
    assert float(figures["error_pct_fs"]) == pytest.approx(0.99 * 50 * math.exp(-6), rel=1e-4)
    assert float(figures["cm_error_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["device_vmax_v"]) == pytest.approx(1.1)  # G-S and G-D, G-B exempt
    assert not any(re.match(r"\s*[A-Za-z_]\w*\s*=", line) for line in lines[:-3])


def test_settling_post_script_stops_on_a_step_that_never_came(tmp_path):
    steps = [(0.6, 0.5e-6, 6e-6)]
    time, differential = exponential_steps(steps, 250e-9 / 6, 250e-9 / 6)
    outputs(tmp_path / "outputs.txt", time, -differential)  # outputs swapped
    plan = {"steps": records(steps), "amplify_ends": [0.5e-6], "least_points": 100}
    with pytest.raises(WaveformError, match="settled output of period 1 is -0.6000 V against \\+0.600 V"):
        load_post("settling").report(tmp_path, plan, [NMOS])


def test_post_scripts_fail_without_their_files(tmp_path, monkeypatch):
    plan = {"steps": records([(0.6, 0.5e-6, 6e-6)]), "amplify_ends": [0.5e-6], "least_points": 100}
    with pytest.raises(WaveformError, match="outputs.txt: no such file"):
        load_post("settling").report(tmp_path, plan, [NMOS])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(WaveformError, match="set SIGNOFF_DIR"):
        waveforms.run_folder([])


def test_gain_post_script_prints_the_figures(tmp_path):
    plan = sequences.record(sequences.gain_plan())
    model = sequences.GAIN_SEQUENCE.residues()
    ends = pwl.amplify_ends(sequences.clocks(20))
    time = np.union1d(np.linspace(0, 10e-6, 20001), ends)
    differential = np.interp(time, ends, [value * 1.01 + 0.02 for value in model])
    outputs(tmp_path / "outputs.txt", time, differential)
    supply_time = np.linspace(0, 1.5e-6, 3001)
    write_data(tmp_path / "supply.txt", {"time": supply_time, "i(vdd)": np.where(supply_time < 0.5e-6, -1e-3, -45e-6)})
    lines = load_post("gain").report(tmp_path, plan)
    assert lines[-2:] == ["error_pct = 1", "idd_ua = 45"]
    # the record on disk says the same
    assert sequences.read_record(write_record(tmp_path, plan), "gain") == plan


def test_gain_post_script_reads_the_held_periods(tmp_path):
    # Each held period reads 3 % low and every other period exactly, so only the held paths err.
    plan = sequences.record(sequences.gain_plan())
    model = sequences.GAIN_SEQUENCE.residues()
    held = {number for path in ("held_cb1", "held_cb2") for number in sequences.PATHS[path]}
    ends = pwl.amplify_ends(sequences.clocks(20))
    time = np.union1d(np.linspace(0, 10e-6, 20001), ends)
    values = [value * (0.97 if number in held else 1) for number, value in enumerate(model, 1)]
    outputs(tmp_path / "outputs.txt", time, np.interp(time, ends, values))
    supply_time = np.linspace(0, 1.5e-6, 3001)
    write_data(tmp_path / "supply.txt", {"time": supply_time, "i(vdd)": np.full(supply_time.shape, -45e-6)})
    lines = load_post("gain").report(tmp_path, plan)
    assert lines[-2] == "error_pct = 3"
    assert "held_cb2 path: gain 3.88000 from periods 13 and 19" in lines


def write_record(folder, plan):
    path = folder / "gain.json"
    path.write_text(json.dumps(plan))
    return path


def test_records_that_cannot_be_read_fail(tmp_path):
    with pytest.raises(ModelError, match="missing; `make` writes it"):
        sequences.read_record(tmp_path / "gain.json", "gain")
    (tmp_path / "gain.json").write_text("{not json")
    with pytest.raises(ModelError, match="not JSON"):
        sequences.read_record(tmp_path / "gain.json", "gain")
    (tmp_path / "gain.json").write_text('{"bench": "settling"}')
    with pytest.raises(ModelError, match="not the record of bench gain"):
        sequences.read_record(tmp_path / "gain.json", "gain")
