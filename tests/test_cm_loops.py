import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gatra import kit, spice
from gatra.blocks import capacitors, ota
from gatra.sizing import cm_loops
from gatra.tile import Tile

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ota" / "ota_loop.sp"
CASES = ROOT / "tests" / "cases"
LOOPS = ("cm1", "cm2")
LUMPED = {name: {"segments": 1} for name in ("r1a", "r1b", "r2a", "r2b")}

# TOLERANCES
# A factor of 2 in a gm or conductance on a loop path moves the 10 Hz return ratio by 6 dB, and one in
# the Miller or bypass capacitors, or in the gm that charges them, moves a crossing by 1.6x to 2.7x.
# Each limit sits halfway in logarithm, so such an error lands outside it. The margins change by 4 to
# 35 degrees under the same errors, and the model leaves out terms worth about a degree (the cascoded
# stack's conductance, the cascode-bias node, the CM pair's tail node), so 3 degrees. A swapped sense
# flips the sign of T at 10 Hz. A factor of 2 in the driver's gate capacitance alone, or in r1's body
# alone, moves no figure past these limits.
LOW_DB = 3.0
CROSSING_RATIO = math.sqrt(2)
MARGIN_DEG = 3.0

PER_LOOP = """\
* PER-LOOP FIGURES FOR THE HAND MODEL
foreach loop cm1 cm2
  let t = t_$loop
  let mdb = db(t)
  let t10_re = real(t[k10])
  let t10_db = mdb[k10]
  let pm = pm_$loop
  let crossings = 0
  let crossing = 0
  let k = 1
  while k < length(mdb)
    if (mdb[k-1] ge 0) ne (mdb[k] ge 0)
      let share = mdb[k-1]/(mdb[k-1] - mdb[k])
      let crossing = 10^(log10(freq[k-1]) + share*(log10(freq[k]) - log10(freq[k-1])))
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  echo "$loop t10_re = $&t10_re"
  echo "$loop t10_db = $&t10_db"
  echo "$loop crossing_hz = $&crossing"
  echo "$loop crossings = $&crossings"
  echo "$loop pm_deg = $&pm"
end
"""
PER_LOOP_NAMES = ("t10_re", "t10_db", "crossing_hz", "crossings", "pm_deg")
DECK_FIGURES = [f"{loop}_{name}" for loop in LOOPS for name in PER_LOOP_NAMES] + ["cm_pm_deg"]


def schematic(overrides=None):
    layout = kit.new_layout()
    made = ota.tiles(layout, overrides)
    top = Tile(ota.NAME, layout, ota.PORTS, ota.subcircuit(made))
    top.children = list(made.values())
    return "\n".join(top.subcircuits())


def loop_deck(netlist):
    """The loop bench as signoff assembles it at tt, with the per-loop figures echoed before its own."""
    title, rest = DECK.read_text().split("\n", 1)
    if "\n* FIGURES\n" not in rest:
        raise ValueError(f"{DECK.name} has no '* FIGURES' line")
    rest = rest.replace("\n* FIGURES\n", "\n" + PER_LOOP + "\n* FIGURES\n", 1)
    return "\n".join([title, ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
                      ".lib cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.2", netlist, rest])


def bench():
    """The bench's load on each output, from the stage's capacitor table that the deck includes."""
    text = DECK.read_text()
    assert ".include $ROOT/build/benches/stage.inc" in text
    values = capacitors.amplify_network()
    conductance = re.search(r"^bcmp \S+ \S+ i=(\S+?)\*", text, re.M).group(1)
    return cm_loops.Bench(c_load=values["c_load"], c_feedback=values["c_feedback"],
                          c_summing=values["c_sample"] + values["c_dac"], g_summing=kit.parse_value(conductance))


def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=kit.KIT, ROOT=str(spice.ROOT)), timeout=120)
    return result.stdout + result.stderr


def read_deck(output):
    figures = {}
    for line in output.splitlines():
        match = re.match(r"\s*(cm[12] )?(\w+)\s*=\s*(\S*)\s*$", line)
        if match is None:
            continue
        name = (match.group(1) or "").replace(" ", "_") + match.group(2)
        if name not in DECK_FIGURES:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise ValueError(f"deck figure {name} is garbled: {match.group(3)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"deck figure {name} is not finite")
        figures[name] = value
    missing = [name for name in DECK_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the loop deck printed no {', '.join(missing)}")
    return figures


def compare(hand, deck, loop):
    """Misses of one hand-model loop against the deck's figures for it, as text."""
    misses = []
    if (hand.low.real > 0) != (deck[f"{loop}_t10_re"] > 0):
        misses.append(f"{loop}: T(10 Hz) has real part {hand.low.real:.4g} by the hand model, {deck[f'{loop}_t10_re']:.4g} by the deck")
    gap = hand.low_db - deck[f"{loop}_t10_db"]
    if abs(gap) > LOW_DB:
        misses.append(f"{loop}: T(10 Hz) is {hand.low_db:.2f} dB by the hand model, {deck[f'{loop}_t10_db']:.2f} dB by the deck")
    ratio = hand.crossing / deck[f"{loop}_crossing_hz"]
    if not 1 / CROSSING_RATIO <= ratio <= CROSSING_RATIO:
        misses.append(f"{loop}: crossing at {hand.crossing:.4g} Hz by the hand model, {deck[f'{loop}_crossing_hz']:.4g} Hz by the deck")
    gap = hand.margin - deck[f"{loop}_pm_deg"]
    if abs(gap) > MARGIN_DEG:
        misses.append(f"{loop}: margin {hand.margin:.2f} deg by the hand model, {deck[f'{loop}_pm_deg']:.2f} deg by the deck")
    return misses


def report(hand, deck):
    return "\n".join(f"{loop}: T(10 Hz) {hand[loop].low_db:.2f} dB against {deck[f'{loop}_t10_db']:.2f} dB, "
                     f"crossing {hand[loop].crossing / 1e6:.3f} MHz against {deck[f'{loop}_crossing_hz'] / 1e6:.3f} MHz, "
                     f"margin {hand[loop].margin:.2f} deg against {deck[f'{loop}_pm_deg']:.2f} deg"
                     for loop in LOOPS)


# SCHEMATIC RUNS

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cm_loops")
    netlists = {"distributed": schematic(), "lumped": schematic(LUMPED)}
    values = cm_loops.read_operating_point(ngspice(folder / "op", "op.sp", cm_loops.probe_deck(netlists["distributed"])))

    # Two runs at once at most. The operating point holds for both forms because the sense resistors carry no DC current.
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = {form: pool.submit(ngspice, folder / form, "ota_loop.sp", loop_deck(netlist))
                   for form, netlist in netlists.items()}
    runs = {}
    for form, netlist in netlists.items():
        deck = read_deck(outputs[form].result())
        hand = cm_loops.loops(values, netlist, bench())
        print(f"{form} sense resistors\n{report(hand, deck)}")
        runs[form] = (hand, deck)
    return runs


@pytest.mark.parametrize("form", ["distributed", "lumped"])
@pytest.mark.parametrize("loop", LOOPS)
def test_loop_matches_deck(measured, form, loop):
    hand, deck = measured[form]

    assert len(hand[loop].crossings) == 1 and deck[f"{loop}_crossings"] == 1
    assert compare(hand[loop], deck, loop) == []


def test_worst_loop_matches_deck(measured):
    hand, deck = measured["distributed"]
    margins = {loop: deck[f"{loop}_pm_deg"] for loop in LOOPS}

    assert deck["cm_pm_deg"] == pytest.approx(min(margins.values()), abs=1e-3)
    assert cm_loops.worst({loop: hand[loop].margin for loop in LOOPS}) == cm_loops.worst(margins)


@pytest.mark.parametrize("loop", LOOPS)
def test_lumped_body_lowers_crossing(measured, loop):
    # With one segment, half of each sense resistor's body sits on the sense node. The model must
    # follow the deck's drop rather than land between the two forms.
    hand = [measured[form][0][loop].crossing for form in ("distributed", "lumped")]
    deck = [measured[form][1][f"{loop}_crossing_hz"] for form in ("distributed", "lumped")]

    assert hand[0] / hand[1] > CROSSING_RATIO and deck[0] / deck[1] > CROSSING_RATIO
    assert hand[0] / hand[1] == pytest.approx(deck[0] / deck[1], rel=0.05)


# COMPARISON LIMITS

DECK_CM1 = {"cm1_t10_re": 130.0, "cm1_t10_db": 42.0, "cm1_crossing_hz": 4e6, "cm1_crossings": 1, "cm1_pm_deg": 110.0}


def hand_loop(low_db=42.0, crossing=4e6, margin=110.0, sign=1):
    return cm_loops.Loop(sign * 10 ** (low_db / 20), [crossing], [margin])


@pytest.mark.parametrize("changes", [
    dict(low_db=42.0 + 2.99), dict(low_db=42.0 - 2.99),
    dict(crossing=4e6 * 1.41), dict(crossing=4e6 / 1.41),
    dict(margin=110.0 + 2.99), dict(margin=110.0 - 2.99),
])
def test_compare_within_limits(changes):
    assert compare(hand_loop(**changes), DECK_CM1, "cm1") == []


@pytest.mark.parametrize("changes, message", [
    (dict(low_db=42.0 + 3.01), "dB"), (dict(low_db=42.0 - 3.01), "dB"),
    (dict(crossing=4e6 * 1.42), "crossing"), (dict(crossing=4e6 / 1.42), "crossing"),
    (dict(margin=110.0 + 3.01), "margin"), (dict(margin=110.0 - 3.01), "margin"),
    (dict(sign=-1), "real part"),
])
def test_compare_just_past_limits(changes, message):
    misses = compare(hand_loop(**changes), DECK_CM1, "cm1")

    assert len(misses) == 1 and message in misses[0]


@pytest.mark.parametrize("margins, loop", [({"cm1": 104.9, "cm2": 105.0}, "cm1"),
                                           ({"cm1": 105.0, "cm2": 104.9}, "cm2")])
def test_worst_picks_smaller_margin(margins, loop):
    assert cm_loops.worst(margins) == loop


# MODEL ON A RECORDED OPERATING POINT

# The case was recorded when the loop bench still held the 50 fF stage, so the model gets that network
# rather than the capacitor table's.
RECORDED_BENCH = cm_loops.Bench(c_load=100e-15, c_feedback=200e-15, c_summing=1.2e-12, g_summing=1e-6)


@pytest.fixture
def recorded():
    return (CASES / "ota_cm_schematic.spice").read_text(), (CASES / "ota_cm_op.txt").read_text()


def test_model_on_recorded_case(recorded):
    netlist, output = recorded
    hand = cm_loops.loops(cm_loops.read_operating_point(output), netlist, RECORDED_BENCH)

    # the figures of the recorded tt schematic, which the comparison above held against the deck
    assert hand["cm1"].low_db == pytest.approx(42.70, abs=0.01)
    assert hand["cm2"].low_db == pytest.approx(20.63, abs=0.01)
    assert hand["cm1"].crossing == pytest.approx(4.776e6, rel=0.002)
    assert hand["cm2"].crossing == pytest.approx(4.276e6, rel=0.002)
    assert hand["cm1"].margin == pytest.approx(111.53, abs=0.05)
    assert hand["cm2"].margin == pytest.approx(105.86, abs=0.05)


def test_missing_value_raises(recorded):
    netlist, output = recorded
    name = "@n.xota.xsink.xb1.xm1.nsg13_lv_nmos[gm]"
    lines = [line for line in output.splitlines() if not line.startswith(name)]
    assert len(lines) == len(output.splitlines()) - 1

    with pytest.raises(ValueError, match=re.escape(f"missing operating-point value {name}")):
        cm_loops.loops(cm_loops.read_operating_point("\n".join(lines)), netlist)


@pytest.mark.parametrize("text", ["2.98e-0x5", "nan", ""])
def test_garbled_value_raises(recorded, text):
    _, output = recorded
    line = next(line for line in output.splitlines() if "xload.xa0" in line and "[gm]" in line)

    with pytest.raises(ValueError, match="xload.xa0.*(garbled|not finite)"):
        cm_loops.read_operating_point(output.replace(line, line.split("=")[0] + "= " + text))


def test_deck_figures_garbled_or_missing():
    good = "\n".join([f"{loop} {name} = 1.5" for loop in LOOPS for name in PER_LOOP_NAMES] + ["cm_pm_deg = 1.5"])

    assert read_deck(good)["cm_pm_deg"] == 1.5
    with pytest.raises(ValueError, match="no cm2_pm_deg"):
        read_deck(good.replace("cm2 pm_deg = 1.5", ""))
    with pytest.raises(ValueError, match="cm1_t10_db is garbled"):
        read_deck(good.replace("cm1 t10_db = 1.5", "cm1 t10_db = 1.5.2"))
