import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from gatra import spice
from gatra.blocks import capacitors

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ota" / "ota_loop.sp"
BEHAVIOURAL = ROOT / "tests" / "cases" / "ota_behavioural.sp"

FIGURES = ("dc_gain_db", "pm_deg", "ugf_mhz", "cm_pm_deg", "cm_error_mv")

CORNERS = {
    "tt": (27, 1.2),
    "ss_cold": (-40, 1.08),
    "ss_hot": (125, 1.08),
    "ff_cold": (-40, 1.32),
    "ff_hot": (125, 1.32),
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# Margins are read between sweep points (20 per decade), which moves them by
# about 0.01 degree here. 0.1 degree still catches a wrong sign,
# a dropped shunt run or a swapped loop, each of which moves them by degrees.
MARGIN_TOLERANCE_DEG = 0.1


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parameters(text, keyword):
    """Name=value pairs on the lines that start with keyword and their continuations."""
    values = {}
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(keyword):
            inside = True
            stripped = stripped[len(keyword):]
        elif not (inside and stripped.startswith("+")):
            inside = False
            continue
        for name, value in re.findall(r"(\w+)=(\S+)", stripped):
            values[name] = spice_number(value)
    return values


def parse_figures(output):
    return spice.figures(output, FIGURES)


def behavioural(**overrides):
    text = BEHAVIOURAL.read_text()
    for name, value in overrides.items():
        text, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, f"no parameter {name} in {BEHAVIOURAL.name}"
    return text


def run_deck(folder, cell, corner="tt", extra=""):
    temp, vdd = CORNERS[corner]
    deck = DECK.read_text()
    body = re.sub(r"^\.end\s*\Z", "", deck.rstrip() + "\n", flags=re.MULTILINE)
    assert body != deck, "the deck does not end with .end"
    text = f"{body}\n.temp {temp}\n.param vdd={vdd}\n{extra}\n{cell}\n.end\n"
    (folder / "ota_loop.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "ota_loop.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT)), timeout=60)
    return result.stdout + result.stderr


def crossing(gain, first_pole, second_pole):
    def loop(frequency):
        return gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))

    frequency = brentq(lambda frequency: abs(loop(frequency)) - 1, 1.0, 1e12)
    return frequency, loop(frequency)


def phase_margin(gain, first_pole, second_pole):
    return 180 + math.degrees(np.angle(crossing(gain, first_pole, second_pole)[1]))


def expected(overrides=None):
    model = parameters(BEHAVIOURAL.read_text(), ".subckt")
    model.update({name: spice_number(str(value)) for name, value in (overrides or {}).items()})
    network = capacitors.amplify_network()

    # The 10 TOhm DC path moves the loop by under 1e-6 near crossover, so it is left out.
    beta = network["c_feedback"] / (network["c_feedback"] + network["c_sample"]
                                    + network["c_dac"] + model["cin"])
    gain = model["a1"] * model["a2"]
    vcmo = 0.6
    output_cm = model["k2"] * (vcmo + model["voff"]) / (1 + model["k2"])
    return {
        "dc_gain_db": 20 * math.log10(gain),
        "pm_deg": phase_margin(beta * gain, model["fp1"], model["fp2"]),
        "ugf_mhz": crossing(beta * gain, model["fp1"], model["fp2"])[0] / 1e6,
        "cm_pm_first": phase_margin(model["k1"], model["fp1"], model["fg1"]),
        "cm_pm_output": phase_margin(model["k2"], model["focm"], model["fg2"]),
        "cm_error_mv": 1000 * abs(output_cm - vcmo),
    }


# KNOWN ANSWER

@pytest.mark.parametrize("corner", list(CORNERS))
def test_known_answer(tmp_path, corner):
    figures = parse_figures(run_deck(tmp_path, behavioural(), corner))
    answer = expected()

    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.2)
    assert figures["pm_deg"] == pytest.approx(answer["pm_deg"], abs=MARGIN_TOLERANCE_DEG)
    # the crossing is read between sweep points 12 % apart (0.04 % off here); 1 % still catches a factor of 2
    assert figures["ugf_mhz"] == pytest.approx(answer["ugf_mhz"], rel=0.01)
    worst = min(answer["cm_pm_first"], answer["cm_pm_output"])
    assert figures["cm_pm_deg"] == pytest.approx(worst, abs=MARGIN_TOLERANCE_DEG)
    assert figures["cm_error_mv"] == pytest.approx(answer["cm_error_mv"], abs=0.01)


def test_gain_independent_of_dc_path(tmp_path):
    # At 1 GOhm the network is resistive at 10 Hz, so beta is near 1 there and a
    # capacitive beta would overstate the gain by about 17 dB.
    figures = parse_figures(run_deck(tmp_path, behavioural(), extra=".param r_dc=1G"))

    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["pm_deg"] == pytest.approx(expected()["pm_deg"], abs=MARGIN_TOLERANCE_DEG)


def test_gain_just_below_window(tmp_path):
    a2 = 10 ** (59.7 / 20) / 100
    figures = parse_figures(run_deck(tmp_path, behavioural(a2=a2)))

    assert figures["dc_gain_db"] == pytest.approx(59.7, abs=0.01)
    assert abs(figures["dc_gain_db"] - 60) > 0.2


# WORST CM LOOP

@pytest.mark.parametrize("overrides", [{"fg1": "8meg", "fg2": "20meg"},
                                       {"fg1": "40meg", "fg2": "6meg"}],
                         ids=["first_stage_worse", "output_worse"])
def test_worst_cm_loop(tmp_path, overrides):
    figures = parse_figures(run_deck(tmp_path, behavioural(**overrides)))
    answer = expected(overrides)

    first, output = answer["cm_pm_first"], answer["cm_pm_output"]
    assert abs(first - output) > 5
    assert figures["cm_pm_deg"] == pytest.approx(min(first, output), abs=MARGIN_TOLERANCE_DEG)


# UNMEASURABLE LOOPS

@pytest.mark.parametrize("overrides", [{"k2": 0.5}, {"k1": -300}],
                         ids=["no_crossing", "positive_feedback"])
def test_unmeasurable_cm_loop_prints_no_margin(tmp_path, overrides):
    output = run_deck(tmp_path, behavioural(**overrides))

    assert "no cm_pm_deg" in output
    with pytest.raises(spice.SimulationError, match="missing.*cm_pm_deg"):
        parse_figures(output)


# PARSER

GOOD_OUTPUT = """\
Circuit: ota loop gains in the amplify-phase network
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cm_error_mv = 3.9604
dc_gain_db = 60
pm_deg = 64.8024
ugf_mhz = 0.5123
cm_pm_deg = 57.8693
"""


def test_parser_reads_figures():
    assert parse_figures(GOOD_OUTPUT) == {"cm_error_mv": 3.9604, "dc_gain_db": 60.0, "pm_deg": 64.8024,
                                          "ugf_mhz": 0.5123, "cm_pm_deg": 57.8693}


@pytest.mark.parametrize("old, new, message", [
    ("pm_deg = 64.8024\n", "", "missing.*pm_deg"),
    ("pm_deg = 64.8024", "pm_deg = 64.80x4", "unreadable"),
    ("pm_deg = 64.8024", "pm_deg = nan", "not finite"),
    ("dc_gain_db = 60", "dc_gain_db = ", "unreadable"),
    ("cm_pm_deg = 57.8693", "cm_pm_deg = 57.8693\ncm_pm_deg = 57.8693", "twice"),
])
def test_parser_rejects_garbled_output(old, new, message):
    with pytest.raises(spice.SimulationError, match=message):
        parse_figures(GOOD_OUTPUT.replace(old, new))
