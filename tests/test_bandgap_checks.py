import importlib.util
import math
import runpy
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gatra.checks import bandgap
from gatra.checks.waveforms import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "bandgap.toml").read_text())["spec"]}
LIMITS = {row["name"]: row for row in tomllib.loads(bandgap.LIMITS.read_text())["spec"]}
WINDOW = (LIMITS["vref_value"]["min"], LIMITS["vref_value"]["max"])


def post(name):
    spec = importlib.util.spec_from_file_location(f"bandgap_{name}", ROOT / "benches" / "bandgap" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_data(path, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = [" " + " ".join(f"{name:<15}" for name in names)]
    rows += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


def passes(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


# VREF BENCH

STEP = 0.5e-9
PERIOD = 500e-9
VREF = 0.6


def pulse(time, rise, fall, edge=1e-9):
    """1 from rise to fall with linear edges of edge, 0 elsewhere."""
    return np.clip(np.minimum((time - rise) / edge, (fall - time) / edge), 0, 1)


def charge_pulse(time, centre, charge, width=1e-9):
    """A triangle of current about centre that carries charge."""
    return charge * pulse(time, centre - width, centre + width, edge=width) / width


def vref_run(folder, dips=(), scale=1.0, kick=bandgap.TOP_PLATE_KICK, ibias=2e-6, supply=12e-6, periods=2,
             drift=0.0):
    """outputs.txt of a vref run with an ideal reference: two blocks of periods whose DAC draws
    scale times the hand charges, and VREF dips of (block, period, phase, volts) at phase ends.
    VREF moves by drift (V) over the 5 us before the DAC starts."""
    starts = (6e-6, 6e-6 + periods * PERIOD + 1e-6)
    stop = starts[1] + periods * PERIOD + 1e-6
    time = np.arange(0, stop + STEP / 2, STEP)
    columns = {"time": time, "v(vref)": VREF + drift * np.clip((time - 1e-6) / 5e-6, 0, 1),
               "i(vdac)": np.zeros_like(time),
               "i(vdd)": np.full_like(time, -supply), "i(vibias)": np.full_like(time, ibias)}
    for block, start in zip("ab", starts):
        p1e, p2, kicks = (np.zeros_like(time) for _ in range(3))
        for period in range(periods):
            begin = start + period * PERIOD
            p1e += pulse(time, begin + 5e-9, begin + 242e-9)
            p2 += pulse(time, begin + 250e-9, begin + 500e-9)
            kicks += pulse(time, begin + 248e-9, begin + 250e-9)
            # the sample edge, then the amplify edge and the top plates' return from the kick's end
            columns["i(vdac)"] += charge_pulse(time, begin + 2.5e-9, scale * bandgap.DAC_ARRAY * VREF)
            columns["i(vdac)"] += charge_pulse(time, begin + 247.5e-9, scale * bandgap.DAC_ARRAY * (VREF - kick))
            after = time - (begin + 249.5e-9)
            columns["i(vdac)"] += np.where(after > 0, scale * bandgap.DAC_ARRAY * kick / bandgap.OTA_TAU
                                           * np.exp(-np.clip(after, 0, None) / bandgap.OTA_TAU), 0)
        columns[f"v(p1e{block})"], columns[f"v(p2{block})"], columns[f"v(kick{block})"] = p1e, p2, kicks
    for block, period, phase, volts in dips:
        begin = starts["ab".index(block)] + (period - 1) * PERIOD
        end = begin + (241.5e-9 if phase == "sample" else 499.5e-9)
        columns["v(vref)"] -= volts * pulse(time, end - 2e-9, end + 2e-9, edge=2e-9)
    write_data(folder / "outputs.txt", columns)
    return folder


def test_vref_figures_of_an_ideal_reference(tmp_path):
    found = figures(post("vref").report(vref_run(tmp_path)))
    assert float(found["vref_v"]) == pytest.approx(VREF)
    assert float(found["load_error_pct"]) < 1e-6
    assert float(found["sample_error_pct"]) < 1e-6
    assert float(found["idd_ua"]) == pytest.approx(12.0)
    assert float(found["ibias_ua"]) == pytest.approx(2.0)


@pytest.mark.parametrize("dips, amplify, sample", [
    ((("a", 1, "amplify", 10e-6), ("b", 2, "amplify", 20e-6)), 20e-6, 0.0),
    ((("a", 1, "amplify", 20e-6), ("b", 2, "amplify", 10e-6)), 20e-6, 0.0),
    ((("a", 2, "sample", 12e-6), ("b", 1, "sample", 25e-6), ("b", 1, "amplify", 5e-6)), 5e-6, 25e-6),
    ((("a", 2, "sample", 25e-6), ("b", 1, "sample", 12e-6), ("b", 1, "amplify", 5e-6)), 5e-6, 25e-6),
])
def test_worst_phase_end_in_both_orders(tmp_path, dips, amplify, sample):
    found = figures(post("vref").report(vref_run(tmp_path, dips)))
    assert float(found["load_error_pct"]) == pytest.approx(amplify / VREF * 100, abs=1e-6)
    assert float(found["sample_error_pct"]) == pytest.approx(sample / VREF * 100, abs=1e-6)


def test_load_error_just_past_the_limit(tmp_path):
    row = LIMITS["vref_load_error"]
    over = figures(post("vref").report(vref_run(tmp_path, [("a", 2, "amplify", 30.1e-6)])))
    assert not passes(row, float(over["load_error_pct"]))
    under = figures(post("vref").report(vref_run(tmp_path, [("a", 2, "amplify", 29.9e-6)])))
    assert passes(row, float(under["load_error_pct"]))


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_dac_model_off_by_a_factor_of_two_stops_the_run(tmp_path, scale):
    with pytest.raises(WaveformError, match="off the hand figures"):
        post("vref").report(vref_run(tmp_path, scale=scale))


def test_top_plates_that_start_twice_as_far_stop_the_run(tmp_path):
    with pytest.raises(WaveformError, match="top plates' return"):
        post("vref").report(vref_run(tmp_path, kick=2 * bandgap.TOP_PLATE_KICK))


def test_hand_charges():
    assert bandgap.DAC_ARRAY == pytest.approx(600e-15)
    assert bandgap.TOP_PLATE_KICK == pytest.approx(0.078)
    assert bandgap.DAC_ARRAY * VREF == pytest.approx(360e-15)
    assert bandgap.DAC_ARRAY * bandgap.TOP_PLATE_KICK * (1 - math.exp(-250 / 41)) == pytest.approx(46.7e-15, rel=1e-3)


@pytest.mark.parametrize("ibias, inside", [(1.69e-6, False), (1.71e-6, True), (2.29e-6, True), (2.31e-6, False)])
def test_ibias_range_both_ends(tmp_path, ibias, inside):
    found = figures(post("vref").report(vref_run(tmp_path, ibias=ibias)))
    assert float(found["ibias_ua"]) == pytest.approx(ibias * 1e6)
    assert passes(ROWS["ibias_out"], float(found["ibias_ua"])) is inside
    assert passes(ROWS["ibias_out_mc"], float(found["ibias_ua"])) is inside


def test_supply_current_just_past_the_limit(tmp_path):
    found = figures(post("vref").report(vref_run(tmp_path, supply=25.1e-6)))
    assert not passes(LIMITS["supply_current"], float(found["idd_ua"]))


def test_reference_still_moving_before_the_dac_stops_the_run(tmp_path):
    with pytest.raises(WaveformError, match="before the DAC starts, VREF moves by 0.0031 mV"):
        post("vref").report(vref_run(tmp_path, drift=3.1e-6))
    found = figures(post("vref").report(vref_run(tmp_path, drift=2.9e-6)))
    assert float(found["vref_v"]) == pytest.approx(VREF + 2.9e-6)


# STARTUP

def startup_run(folder, final, tau=2e-6, delay=10e-6, stop=50e-6, drift=0.0):
    time = np.linspace(0, stop, 5001)
    supply = 1.2 * np.clip(time / 10e-6, 0, 1)
    vref = final * (1 - np.exp(-np.clip(time - delay, 0, None) / tau)) + drift * time / stop
    write_data(folder / "startup.txt", {"time": time, "v(vref)": vref, "v(vdd)": supply})
    return folder


def test_settle_time_against_the_closed_form(tmp_path):
    found = figures(post("startup").report(startup_run(tmp_path, 0.6), WINDOW))
    assert float(found["settle_us"]) == pytest.approx(2 * math.log(100), abs=0.02)


@pytest.mark.parametrize("final, printed", [(0.5699, False), (0.5701, True), (0.6299, True), (0.6301, False)])
def test_startup_window_both_ends(tmp_path, final, printed):
    lines = post("startup").report(startup_run(tmp_path, final), WINDOW)
    assert ("settle_us" in figures(lines)) is printed
    if not printed:
        assert "outside the vref_value window" in lines[-1]


def test_startup_just_past_the_limit(tmp_path):
    # 1 % is reached 4.6 tau after the start
    slow = figures(post("startup").report(startup_run(tmp_path, 0.6, tau=20.05e-6 / math.log(100), stop=80e-6),
                                          WINDOW))
    assert not passes(LIMITS["startup"], float(slow["settle_us"]))
    quick = figures(post("startup").report(startup_run(tmp_path, 0.6, tau=19.95e-6 / math.log(100), stop=80e-6),
                                           WINDOW))
    assert passes(LIMITS["startup"], float(quick["settle_us"]))


def test_startup_still_moving_gives_no_figure(tmp_path):
    lines = post("startup").report(startup_run(tmp_path, 0.6, drift=0.01), WINDOW)
    assert "settle_us" not in figures(lines)
    assert "has not settled" in lines[-1]


def test_settle_time_zero_when_inside_at_the_ramp_end():
    time = np.linspace(0, 50e-6, 501)
    assert bandgap.settle_time(time, np.full_like(time, 0.6), 10e-6) == 0.0


# NOISE

def single_pole(density, corner, frequency):
    return density / np.sqrt(1 + (frequency / corner) ** 2)


def test_noise_of_a_resistor_behind_one_pole_by_hand():
    """100 kOhm at 300 K (40.7 nV/sqrt(Hz)) behind a pole at 159 kHz, as the RC of 100 kOhm and 10 pF.

    In band: S fc atan(fB/fc) = 2.13e-10 V^2, 14.6 uV. Above 1 MHz: S fc (pi/2 - atan(1 MHz/fc)) =
    4.16e-11 V^2, of which a sixth folds into the band. Together 14.8 uV."""
    density = math.sqrt(4 * 1.380649e-23 * 300 * 100e3)
    corner = 1 / (2 * math.pi * 100e3 * 10e-12)
    frequency = np.logspace(0, 10, 251)
    total, inside, folded = bandgap.in_band_noise(frequency, single_pole(density, corner, frequency))
    assert inside == pytest.approx(14.6e-6, rel=0.01)
    assert folded == pytest.approx(math.sqrt(4.16e-11 / 6), rel=0.01)
    assert total == pytest.approx(14.8e-6, rel=0.01)


def test_power_integral_exact_for_power_laws():
    frequency = np.logspace(0, 6, 7)
    assert bandgap.power_integral(frequency, np.full(7, 2.0), 10, 1e5) == pytest.approx(2 * (1e5 - 10))
    assert bandgap.power_integral(frequency, 1 / frequency, 10, 1e5) == pytest.approx(math.log(1e4))


def noise_run(folder, density, vref=0.6):
    (folder / "op.txt").write_text(f" vdd             v(vref)\n 1.2 {vref:.8e}\n")
    frequency = np.logspace(0, 10, 251)
    write_data(folder / "noise.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, density)})
    return folder


def test_noise_just_past_the_limit(tmp_path):
    # white noise up to 10 GHz: the band holds 166.7 kHz of it and the fold a sixth of the rest
    width = bandgap.SIGNAL_BAND - 1 + (1e10 - 1e6) / 6
    row = ROWS["vref_noise"]
    over = figures(post("noise").report(noise_run(tmp_path, 60.1e-6 / math.sqrt(width)), WINDOW))
    assert not passes(row, float(over["noise_uv"]))
    under = figures(post("noise").report(noise_run(tmp_path, 59.9e-6 / math.sqrt(width)), WINDOW))
    assert passes(row, float(under["noise_uv"]))


@pytest.mark.parametrize("vref", [0.5699, 0.6301, 0.0])
def test_noise_refuses_an_operating_point_outside_the_window(tmp_path, vref):
    with pytest.raises(WaveformError, match="outside the vref_value window"):
        post("noise").report(noise_run(tmp_path, 1e-9, vref), WINDOW)


# TEMPCO, LINE, PSRR

def test_box_tempco():
    temperatures = [-40, 0, 40, 80, 125]
    values = [0.6, 0.6005, 0.601, 0.6005, 0.5995]
    expected = 0.0015 / (np.mean(values) * 165) * 1e6
    assert bandgap.box_tempco(temperatures, values) == pytest.approx(expected)
    assert bandgap.box_tempco(temperatures[::-1], values[::-1]) == pytest.approx(expected)
    with pytest.raises(WaveformError, match="not -40 C to 125 C"):
        bandgap.box_tempco(temperatures[:-1], values[:-1])


def test_line_regulation_takes_the_steeper_segment_in_both_orders():
    assert bandgap.line_regulation([1.08, 1.2, 1.32], [0.6, 0.6001, 0.6004]) == pytest.approx(2.5)
    assert bandgap.line_regulation([1.08, 1.2, 1.32], [0.6, 0.6003, 0.6004]) == pytest.approx(2.5)
    assert bandgap.line_regulation([1.32, 1.08], [0.6012, 0.6]) == pytest.approx(5.0)
    with pytest.raises(WaveformError, match="two or more distinct"):
        bandgap.line_regulation([1.2, 1.2], [0.6, 0.6])


def line_run(folder, low, high, settle=2e-6):
    """line.txt with VREF that settles with settle after each supply move."""
    time = np.linspace(0, 100e-6, 10001)
    supply = np.interp(time, [0, 10e-6, 40e-6, 50e-6, 70e-6, 80e-6, 100e-6], [0, 1.2, 1.2, 1.08, 1.08, 1.32, 1.32])
    target = np.where(time < 75e-6, np.where(time < 45e-6, 0.6, low), high)
    vref = target + (0.6 - target) * np.exp(-np.clip(time - np.where(time < 75e-6, 45e-6, 75e-6), 0, None) / settle)
    write_data(folder / "line.txt", {"time": time, "v(vref)": np.where(time < 45e-6, 0.6, vref), "v(vdd)": supply})
    return folder


def test_line_reads_each_supply_at_the_end_of_its_hold(tmp_path):
    found = figures(post("line").report(line_run(tmp_path, 0.5994, 0.6006), WINDOW))
    assert float(found["reg_mv_v"]) == pytest.approx(5.0, rel=1e-3)
    assert not passes(LIMITS["line_regulation"], 5.01)


def test_line_with_vref_still_moving_gives_no_figure(tmp_path):
    lines = post("line").report(line_run(tmp_path, 0.5994, 0.6006, settle=10e-6), WINDOW)
    assert "reg_mv_v" not in figures(lines)
    assert "has not settled" in lines[-1]


def test_plateau_of_a_supply_that_never_holds():
    time = np.linspace(0, 1, 11)
    with pytest.raises(WaveformError, match="never holds 1.08 V"):
        bandgap.plateau(time, np.full_like(time, 1.2), 1.08)
    assert bandgap.plateau(time, np.where(time > 0.45, 1.08, 1.2), 1.08) == (0.5, 1.0)


def psrr_run(folder, ripple=10e-3, rejection_db=50.0, mean=0.6):
    time = np.linspace(0, 340e-6, 17001)
    sine = np.where(time > 40e-6, np.sin(2 * np.pi * 10e3 * (time - 40e-6)), 0)
    vref = mean + ripple * 10 ** (-rejection_db / 20) * np.roll(sine, 7) + 2e-6 * time / 340e-6
    write_data(folder / "psrr.txt", {"time": time, "v(vref)": vref, "v(vdd)": 1.2 + ripple * sine})
    return folder


@pytest.mark.parametrize("rejection", [49.9, 50.1, 70.0])
def test_rejection_just_past_the_limit(tmp_path, rejection):
    found = figures(post("psrr").report(psrr_run(tmp_path, rejection_db=rejection), WINDOW))
    assert float(found["psrr_db"]) == pytest.approx(rejection, abs=0.01)
    assert passes(LIMITS["psrr"], float(found["psrr_db"])) is (rejection > 50)


def test_rejection_without_a_ripple_stops(tmp_path):
    with pytest.raises(WaveformError, match="less than 1 mV"):
        post("psrr").report(psrr_run(tmp_path, ripple=0.5e-3), WINDOW)


def test_rejection_of_a_latched_core_gives_no_figure(tmp_path):
    lines = post("psrr").report(psrr_run(tmp_path, mean=0.25), WINDOW)
    assert "psrr_db" not in figures(lines)
    assert "outside the vref_value window" in lines[-1]


def test_tone_needs_whole_cycles():
    time = np.linspace(0, 1.5e-4, 301)
    with pytest.raises(WaveformError, match="whole cycles"):
        bandgap.tone(time, np.sin(2 * np.pi * 1e4 * time), 1e4)


# BROKEN INPUTS

@pytest.mark.parametrize("name, files", [
    ("vref", {}),
    ("vref", {"outputs.txt": "bandgap_garbled_outputs.txt"}),
    ("startup", {}),
    ("startup", {"startup.txt": "bandgap_garbled_startup.txt"}),
    ("noise", {"noise.txt": "bandgap_noise.txt"}),
    ("noise", {"op.txt": "bandgap_garbled_op.txt", "noise.txt": "bandgap_noise.txt"}),
    ("psrr", {"psrr.txt": "bandgap_garbled_startup.txt"}),
    ("tempco", {}),
    ("line", {"line.txt": "bandgap_garbled_startup.txt"}),
])
def test_missing_or_garbled_input_exits_non_zero(tmp_path, name, files, monkeypatch, capsys):
    for target, case in files.items():
        (tmp_path / target).write_text((CASES / case).read_text())
    monkeypatch.setattr(sys, "argv", [f"{name}.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        runpy.run_path(str(ROOT / "benches" / "bandgap" / f"{name}.py"), run_name="__main__")
    assert stop.value.code == 1
    printed = capsys.readouterr()
    assert " = " not in printed.out
    assert printed.err.startswith(f"{name}: ")


def test_window_comes_from_the_locked_limits(tmp_path):
    assert bandgap.vref_window() == WINDOW
    (tmp_path / "limits.toml").write_text("[[spec]]\nname = \"vref_value\"\nmin = 0.57\n")
    with pytest.raises(WaveformError, match="no vref_value row"):
        bandgap.vref_window(tmp_path / "limits.toml")
