import dataclasses
import json
import math

import numpy as np
import pytest

from gatra import spice, tiles
from gatra.checks import waveforms
from gatra.model import ModelError, dac, pwl, sequences, subadc

SAMPLES = 8192
OSR = 6
STEP = 0.15  # FS/8 for FS = 1.2 V
CLOCKS = pwl.Clocks(period=500e-9, nonoverlap=5e-9, early=2e-9, edge=1e-9, high=1.2, low=0.0, periods=6)

# Levels of units 1 to 8 on the INP side, typed in from the selection rules rather than from the model.
# Phase 1 holds the inverted delayed code b, which fills from unit 1 in both orders.
PHASE1 = ["PPPPPPPP", "NPPPPPPP", "NNPPPPPP", "NNNPPPPP", "NNNNPPPP",
          "NNNNNPPP", "NNNNNNPP", "NNNNNNNP", "NNNNNNNN"]
# Phase 2 applies the current code a, from unit 8 (common-centroid) or from unit 1 (sequential).
PHASE2 = {
    "common-centroid": ["NNNNNNNN", "NNNNNNNP", "NNNNNNPP", "NNNNNPPP", "NNNNPPPP",
                        "NNNPPPPP", "NNPPPPPP", "NPPPPPPP", "PPPPPPPP"],
    "sequential": ["NNNNNNNN", "PNNNNNNN", "PPNNNNNN", "PPPNNNNN", "PPPPNNNN",
                   "PPPPPNNN", "PPPPPPNN", "PPPPPPPN", "PPPPPPPP"],
}


def sine(dbfs, cycles):
    amplitude = 0.6 * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES)


def inband_power(error):
    spectrum = np.abs(np.fft.rfft(error) / error.size) ** 2
    edge = error.size // (2 * OSR)
    return spectrum[0] + 2 * spectrum[1:edge + 1].sum()


def first_order_inband():
    """Delta^2/12 times the integral of |1 - z^-1|^2 = 4 sin^2(pi f/fs) over 0 to fs/(2 OSR), over fs/2."""
    return STEP ** 2 / 12 * (2 / OSR - 2 / math.pi * math.sin(math.pi / OSR))


# SUB-ADC

def test_closed_form_agrees_with_its_approximation():
    approximation = STEP ** 2 / 12 * (math.pi ** 2 / 3) / OSR ** 3
    assert 10 * math.log10(approximation / first_order_inband()) == pytest.approx(0.0596, abs=1e-3)


def test_inband_error_of_a_sine_matches_the_first_order_closed_form():
    error = subadc.convert(sine(-1, 67)).error
    assert abs(10 * math.log10(inband_power(error) / first_order_inband())) < 1


def test_inband_error_over_the_band_matches_the_first_order_closed_form():
    # A first-order loop leaves tones, so a single frequency lands anywhere from -6 dB to +4 dB of the
    # closed form; the mean over the band is the figure that the closed form predicts.
    powers = [inband_power(subadc.convert(sine(-1, cycles)).error) for cycles in range(41, 682, 40)]
    assert abs(10 * math.log10(np.mean(powers) / first_order_inband())) < 1


def test_unshaped_quantizer_would_fail_the_closed_form():
    samples = sine(-1, 67)
    codes = np.clip(np.round(samples / STEP) + 4, 0, 8)
    error = (codes - 4) * STEP - samples
    assert 10 * math.log10(inband_power(error) / first_order_inband()) > 5


def test_dc_input_is_passed_with_unit_gain():
    conversion = subadc.convert(np.full(1000, 0.2345))
    assert subadc.dac_voltage(conversion.codes).mean() == pytest.approx(0.2345, abs=STEP / 1000)


def test_residue_stays_within_fs_over_16_at_full_scale():
    samples = 0.6 * np.sin(2 * np.pi * 5 * np.arange(SAMPLES) / SAMPLES)
    conversion = subadc.convert(samples)
    filtered = 0.5 * (conversion.error[1:] + conversion.error[:-1])
    assert np.abs(filtered).max() <= 1.2 / 16 + 1e-12
    assert conversion.codes.min() == 0 and conversion.codes.max() == 8


def test_codes_and_delayed_codes():
    conversion = subadc.convert([0.0, 0.14, 0.16, -0.6, 0.6])
    assert conversion.codes.tolist() == [4, 5, 5, 0, 8]
    assert conversion.delayed.tolist() == [4, 4, 5, 5, 0]
    assert conversion.pairs == [(4, 4), (5, 4), (5, 5), (0, 5), (8, 0)]
    assert subadc.convert([0.1], initial_code=0).delayed.tolist() == [0]


def test_quantizer_thresholds_at_half_steps():
    # The integrator starts at zero, so the first code is the plain quantizer's.
    assert subadc.convert([0.0749999]).codes[0] == 4
    assert subadc.convert([0.0750001]).codes[0] == 5
    assert subadc.convert([-0.0750001]).codes[0] == 3
    assert subadc.convert([0.5250001]).codes[0] == 8
    assert subadc.convert([0.5249999]).codes[0] == 7


def test_conversion_is_repeatable():
    samples = sine(-1, 67)
    assert np.array_equal(subadc.convert(samples).codes, subadc.convert(samples).codes)


def test_sub_adc_rejects_garbled_input():
    assert subadc.convert([0.6, -0.6]).codes.tolist() == [8, 0]
    with pytest.raises(ModelError, match="input sample 1 .*outside"):
        subadc.convert([0.0, 0.6000001])
    with pytest.raises(ModelError, match="input sample 0 .*outside"):
        subadc.convert([-0.6000001])
    with pytest.raises(ModelError, match="input sample 2 is nan"):
        subadc.convert([0.0, 0.1, float("nan")])
    with pytest.raises(ModelError, match="non-empty"):
        subadc.convert([])
    with pytest.raises(ModelError, match="initial_code is 9"):
        subadc.convert([0.0], initial_code=9)


# DAC SELECTION

@pytest.mark.parametrize("order", dac.ORDERS)
def test_levels_of_every_code_pair_match_the_hand_table(order):
    for current in range(9):
        for delayed in range(9):
            levels = dac.levels(current, delayed, order)
            assert "".join(levels.phase1) == PHASE1[delayed], (order, current, delayed)
            assert "".join(levels.phase2) == PHASE2[order][current], (order, current, delayed)


@pytest.mark.parametrize("order", dac.ORDERS)
def test_charge_is_the_sum_of_both_codes(order):
    for current, delayed in [(0, 0), (8, 8), (0, 8), (8, 0), (3, 6), (6, 3), (4, 4)]:
        levels = dac.levels(current, delayed, order)
        charge = sum((second == "P") - (first == "P") for first, second in zip(levels.phase1, levels.phase2))
        assert charge == current + delayed - 8


def unit_errors(order, code, deviations):
    levels = dac.levels(code, code, order)
    return sum(deviation * ((second == "P") - (first == "P"))
               for deviation, first, second in zip(deviations, levels.phase1, levels.phase2))


def test_common_centroid_errors_are_odd_about_mid_code():
    # Eqs. 23 and 24 with unit deviations that sum to zero.
    deviations = [0.011, -0.004, 0.007, -0.013, 0.002, 0.009, -0.015, 0.003]
    for step in range(1, 5):
        above = unit_errors("common-centroid", 4 + step, deviations)
        below = unit_errors("common-centroid", 4 - step, deviations)
        assert above == pytest.approx(-below, abs=1e-15)
    # codes 0 and 8 use every unit alike in both orders
    for step in range(1, 4):
        assert unit_errors("sequential", 4 + step, deviations) != pytest.approx(
            -unit_errors("sequential", 4 - step, deviations), abs=1e-6)


def placed(unit):
    for row, text in enumerate(tiles.DAC):
        if str(unit) in text:
            return text.index(str(unit)), row
    raise AssertionError(f"unit {unit} is not in the DAC map")


def test_equal_codes_use_the_placed_pairs_about_the_centroid():
    centre = ((len(tiles.DAC[0]) - 1) / 2, (len(tiles.DAC) - 1) / 2)
    pairs = {frozenset(int(name[1:]) for name in pair) for pair in tiles.DAC_PAIRS}
    for code in range(1, 5):
        levels = dac.levels(code, code, "common-centroid")
        used = {unit for unit, (first, second) in enumerate(zip(levels.phase1, levels.phase2), start=1)
                if first == "N" or second == "P"}
        assert used == set().union(*[pair for pair in pairs if min(pair) <= code])
        positions = np.array([placed(unit) for unit in used])
        assert positions.mean(axis=0) == pytest.approx(centre)

        sequential = dac.levels(code, code, "sequential")
        moved = [placed(unit) for unit, level in enumerate(sequential.phase2, start=1) if level == "P"]
        assert np.array(moved).mean(axis=0) != pytest.approx(centre)


def test_selection_rejects_garbled_codes():
    with pytest.raises(ModelError, match="current code is 9"):
        dac.levels(9, 0)
    with pytest.raises(ModelError, match="delayed code is -1"):
        dac.levels(0, -1)
    with pytest.raises(ModelError, match="current code must be a whole code"):
        dac.levels(4.0, 4)
    with pytest.raises(ModelError, match="delayed code must be a whole code"):
        dac.levels(4, True)
    with pytest.raises(ModelError, match="selection order 'random'"):
        dac.levels(4, 4, "random")


# PWL TIMING

def edges(points):
    """(start, end, rising) of every edge of a PWL line."""
    found = []
    for (start, before), (end, after) in zip(points, points[1:]):
        if before != after:
            found.append((start, end, after > before))
    return found


def pulses(points):
    """(rise start, fall end) of every high interval."""
    found = edges(points)
    assert [rising for _, _, rising in found] == [True, False] * (len(found) // 2)
    return [(rise[0], fall[1]) for rise, fall in zip(found[::2], found[1::2])]


def timing_faults(shapes, clocks):
    """Every breach of the phase order, listed; an empty list passes."""
    faults = []
    tolerance = 1e-15
    sample, amplify, early = pulses(shapes["p1"]), pulses(shapes["p2"]), pulses(shapes["p1e"])
    if len(sample) != clocks.periods or len(amplify) != clocks.periods or len(early) != clocks.periods:
        return [f"pulse counts P1 {len(sample)}, P2 {len(amplify)}, P1E {len(early)}"]
    for index in range(clocks.periods):
        p1_rise, p1_fall = sample[index]
        p2_rise, p2_fall = amplify[index]
        if p2_rise - p1_fall < clocks.nonoverlap - tolerance:
            faults.append(f"period {index + 1}: P2 rises {p2_rise - p1_fall:g} s after P1 falls")
        if index + 1 < clocks.periods and sample[index + 1][0] - p2_fall < clocks.nonoverlap - tolerance:
            faults.append(f"period {index + 1}: P1 rises {sample[index + 1][0] - p2_fall:g} s after P2 falls")
        p1_fall_start = p1_fall - clocks.edge
        if abs(p1_fall_start - early[index][1] - clocks.early) > tolerance:
            faults.append(f"period {index + 1}: P1E falls {p1_fall_start - early[index][1]:g} s before P1")
        if early[index][0] < p1_rise - tolerance:
            faults.append(f"period {index + 1}: P1E rises before P1")

    for node, phase in (("p1a", sample), ("p1b", sample), ("p2a", amplify), ("p2b", amplify)):
        for rise, fall in pulses(shapes[node]):
            if not any(start - tolerance <= rise and fall <= end + tolerance for start, end in phase):
                faults.append(f"{node} is high from {rise:g} s to {fall:g} s outside its phase")

    busy = sample + amplify
    for line in pwl.LINES:
        for start, end, _ in edges(shapes[line]):
            if any(start < fall - tolerance and end > rise + tolerance for rise, fall in busy):
                faults.append(f"{line} switches from {start:g} s to {end:g} s while a phase is high")
    return faults


RUN = [(4, 4), (8, 4), (0, 8), (5, 0), (3, 5), (3, 3)]


def test_edges_keep_their_order_and_gaps():
    assert timing_faults(pwl.waveforms(RUN, CLOCKS), CLOCKS) == []
    wide = dataclasses.replace(CLOCKS, nonoverlap=20e-9, early=10e-9, edge=3e-9)
    assert timing_faults(pwl.waveforms(RUN, wide, "sequential"), wide) == []


def test_timing_check_catches_swapped_edges():
    shapes = pwl.waveforms(RUN, CLOCKS)
    assert timing_faults({**shapes, "p1": shapes["p2"], "p2": shapes["p1"]}, CLOCKS)
    assert timing_faults({**shapes, "p1": shapes["p1e"], "p1e": shapes["p1"]}, CLOCKS)
    assert timing_faults({**shapes, "p1a": shapes["p2a"], "p2a": shapes["p1a"]}, CLOCKS)
    late = [(time + CLOCKS.nonoverlap / 2 if index > 1 else time, value)
            for index, (time, value) in enumerate(shapes["d1"])]
    assert timing_faults({**shapes, "d1": late}, CLOCKS)


def test_phase_boundaries_of_the_architecture():
    shapes = pwl.waveforms(RUN, CLOCKS)
    assert pulses(shapes["p1"])[1] == pytest.approx((505e-9, 745e-9))
    assert pulses(shapes["p2"])[1] == pytest.approx((750e-9, 1000e-9))
    assert pulses(shapes["p1e"])[1] == pytest.approx((505e-9, 742e-9))


def test_alternate_capacitors_by_period():
    shapes = pwl.waveforms(RUN, CLOCKS)
    sample, amplify = pulses(shapes["p1"]), pulses(shapes["p2"])
    assert pulses(shapes["p1a"]) == sample[0::2]  # periods 1, 3, 5
    assert pulses(shapes["p1b"]) == sample[1::2]
    assert pulses(shapes["p2a"]) == amplify[1::2]  # the period after each P1A
    assert pulses(shapes["p2b"]) == amplify[0::2]


def level_at(points, time):
    return float(np.interp(time, *zip(*points)))


@pytest.mark.parametrize("order", dac.ORDERS)
def test_dac_lines_carry_each_phase_of_the_table(order):
    shapes = pwl.waveforms(RUN, CLOCKS, order)
    for index, (current, delayed) in enumerate(RUN):
        start = index * CLOCKS.period
        for line in range(8):
            node = shapes[f"d{line}"]
            assert level_at(node, start + 125e-9) == (1.2 if PHASE1[delayed][line] == "P" else 0.0)
            assert level_at(node, start + 375e-9) == (1.2 if PHASE2[order][current][line] == "P" else 0.0)


def test_levels_and_nodes():
    low = dataclasses.replace(CLOCKS, high=1.08, low=0.1)
    shapes = pwl.waveforms(RUN, low)
    assert list(shapes) == list(pwl.NODES)
    assert {value for points in shapes.values() for _, value in points} == {0.1, 1.08}
    for points in shapes.values():
        times = [time for time, _ in points]
        assert times[0] == 0 and times[-1] == pytest.approx(6 * 500e-9)
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_source_lines():
    text = pwl.sources([(4, 4)], dataclasses.replace(CLOCKS, periods=1))
    assert text[0].startswith("vp1 p1 0 pwl(0 0 5e-09 0 6e-09 1.2 ")
    assert all(row.startswith("+ ") for source in text for row in source.splitlines()[1:])
    assert text[-1] == "vd7 d7 0 pwl(0 1.2 5e-07 1.2)"


# name: (node, time, volts) for codes 4, 7, 2, 5 of the run below
EXPECTED = {
    "p1a_first": ("p1a", "100n", 1.2),
    "p1b_first": ("p1b", "100n", 0.0),
    "p2a_second": ("p2a", "900n", 1.2),
    "p2b_second": ("p2b", "900n", 0.0),
    "d1_second_sample": ("d1", "600n", 0.0),  # unit 2 holds delayed code 4 inverted
    "d1_second_amplify": ("d1", "900n", 1.2),  # and takes current code 7
    "d7_third_sample": ("d7", "1.1u", 1.2),  # unit 8 alone at VREFP for delayed code 7
    "d0_third_amplify": ("d0", "1.4u", 0.0),
}


def test_ngspice_reads_the_written_sources(tmp_path):
    conversion = subadc.convert([0.0, 0.45, -0.3, 0.1])
    clocks = dataclasses.replace(CLOCKS, periods=4)
    include = pwl.write(tmp_path / "phases.inc", conversion, clocks)
    loads = "\n".join(f"r{node} {node} 0 1meg" for node in pwl.NODES)
    deck = (f"pwl sources of the nss_mdac model\n.include {include}\n{loads}\n.control\nset num_threads=1\n"
            "tran 1n 2u\n" + "\n".join(f"meas tran {name} find v({node}) at={time}" for name, (node, time, _)
                                        in EXPECTED.items()) + "\n.endc\n.end\n")
    values = spice.figures(spice.run(deck, tmp_path / "run"), list(EXPECTED))
    assert conversion.pairs == [(4, 4), (7, 4), (2, 7), (5, 2)]
    assert values == pytest.approx({name: value for name, (_, _, value) in EXPECTED.items()})


# GARBLED CLOCKS AND CODES

def clocks(**changes):
    values = dict(period=500e-9, nonoverlap=5e-9, early=2e-9, edge=1e-9, high=1.2, low=0.0, periods=2)
    values.update(changes)
    return pwl.Clocks(**values)


@pytest.mark.parametrize("name", ["period", "nonoverlap", "early", "edge"])
def test_times_must_be_positive_and_finite(name):
    with pytest.raises(ModelError, match=f"{name} must be finite"):
        clocks(**{name: float("nan")})
    with pytest.raises(ModelError, match=f"{name} must be positive"):
        clocks(**{name: -1e-9})
    with pytest.raises(ModelError, match=f"{name} must be positive"):
        clocks(**{name: 0.0})


def test_levels_must_lie_in_range():
    clocks(high=1.32, low=0.0)
    with pytest.raises(ModelError, match="high level 1.3201 V lies above"):
        clocks(high=1.3201)
    with pytest.raises(ModelError, match="low level -0.001 V lies below VSS"):
        clocks(low=-0.001)
    with pytest.raises(ModelError, match="low level 0.6 V must lie below high level 0.6 V"):
        clocks(high=0.6, low=0.6)
    with pytest.raises(ModelError, match="high must be finite"):
        clocks(high=float("nan"))
    with pytest.raises(ModelError, match="low must be a number"):
        clocks(low="0")


def test_nonoverlap_limits():
    # P1E stays high for 250n - 2 nonoverlap - 3 edge - early, 0.2 ns at the first and -0.2 ns at the second
    clocks(nonoverlap=122.4e-9, early=2e-9, edge=1e-9)
    with pytest.raises(ModelError, match="nonoverlap .* too large for the 2.5e-07 s sample phase"):
        clocks(nonoverlap=122.6e-9, early=2e-9, edge=1e-9)
    with pytest.raises(ModelError, match="too large"):
        clocks(nonoverlap=5e-9, early=240e-9)
    clocks(nonoverlap=1e-9, edge=1e-9)
    with pytest.raises(ModelError, match="nonoverlap 1e-09 s is shorter than the edge 1.1e-09 s"):
        clocks(nonoverlap=1e-9, edge=1.1e-9)


def test_periods_must_be_a_whole_count():
    for value in (0, -1, 2.0, True):
        with pytest.raises(ModelError, match="periods must be a whole number"):
            clocks(periods=value)


def test_missing_parameters_are_named():
    with pytest.raises(ModelError, match="missing clock parameter edge$"):
        pwl.Clocks(period=500e-9, nonoverlap=5e-9, early=2e-9, high=1.2, low=0.0, periods=2)
    with pytest.raises(ModelError, match="missing clock parameter early, low"):
        pwl.clocks_from({"period": "500n", "nonoverlap": "5n", "edge": "1n", "high": 1.2, "periods": 2})


def test_clock_table():
    table = {"period": "500n", "nonoverlap": "5n", "early": "2n", "edge": "1n", "high": "1.2", "low": 0,
             "periods": 6}
    parsed = pwl.clocks_from(table)
    assert dataclasses.astuple(parsed) == pytest.approx(dataclasses.astuple(CLOCKS), rel=1e-12)
    with pytest.raises(ModelError, match="bench: unknown clock parameter rise"):
        pwl.clocks_from({**table, "rise": "1n"}, "bench")
    with pytest.raises(ModelError, match="clock parameter edge: garbled value '1 ns'"):
        pwl.clocks_from({**table, "edge": "1 ns"})
    with pytest.raises(ModelError, match="periods must be a whole number"):
        pwl.clocks_from({**table, "periods": "6"})
    with pytest.raises(ModelError, match="expected a table"):
        pwl.clocks_from([("period", "500n")])


def test_code_list_must_fit_the_periods():
    with pytest.raises(ModelError, match="holds 1 pairs, but periods is 2"):
        pwl.waveforms([(4, 4)], clocks())
    with pytest.raises(ModelError, match="holds 3 pairs, but periods is 2"):
        pwl.waveforms([(4, 4)] * 3, clocks())
    with pytest.raises(ModelError, match="current code of period 2 is 9"):
        pwl.waveforms([(4, 4), (9, 4)], clocks())
    with pytest.raises(ModelError, match="delayed code of period 1 is -1"):
        pwl.waveforms([(4, -1), (4, 4)], clocks())
    with pytest.raises(ModelError, match="current code of period 1 must be a whole code.*got nan"):
        pwl.waveforms([(float("nan"), 4), (4, 4)], clocks())
    with pytest.raises(ModelError, match=r"code pair of period 2 must be \(current, delayed\)"):
        pwl.waveforms([(4, 4), (4, 4, 4)], clocks())
    with pytest.raises(ModelError, match="list of"):
        pwl.waveforms(None, clocks())
    with pytest.raises(ModelError, match="clocks must be a Clocks"):
        pwl.waveforms([(4, 4)], {"period": 500e-9})


# STRETCHED AMPLIFY PHASES

def test_stretched_periods_keep_the_phase_order():
    stretched = {2: 5e-6, 5: 1e-6}
    shapes = pwl.waveforms(RUN, CLOCKS, amplify=stretched)
    assert timing_faults(shapes, CLOCKS) == []
    sample, amplify = pulses(shapes["p1"]), pulses(shapes["p2"])
    assert [fall - rise for rise, fall in sample] == pytest.approx([240e-9] * 6)
    assert [fall - rise for rise, fall in amplify] == pytest.approx([250e-9, 5e-6, 250e-9, 250e-9, 1e-6, 250e-9])
    assert pulses(shapes["p2a"]) == amplify[1::2]
    assert pulses(shapes["p1b"]) == sample[1::2]


def test_amplify_ends_by_hand():
    clocks = dataclasses.replace(CLOCKS, periods=4)
    assert pwl.amplify_ends(clocks) == pytest.approx([0.5e-6, 1e-6, 1.5e-6, 2e-6])
    # period 2 starts at 0.5 us, amplifies from 0.75 us for 5 us; the rest follow at 500 ns
    assert pwl.amplify_ends(clocks, {2: 5e-6}) == pytest.approx([0.5e-6, 5.75e-6, 6.25e-6, 6.75e-6])
    assert pwl.schedule(clocks, {2: 5e-6})[2] == pytest.approx((5.75e-6, 6e-6, 6.25e-6))
    assert pwl.schedule(clocks) == [(index * 500e-9, index * 500e-9 + 250e-9, (index + 1) * 500e-9)
                                    for index in range(4)]


def test_dac_lines_of_a_stretched_period():
    shapes = pwl.waveforms(RUN, CLOCKS, amplify={3: 5e-6})
    starts = [start for start, _, _ in pwl.schedule(CLOCKS, {3: 5e-6})]
    for index, (current, delayed) in enumerate(RUN):
        for line in range(8):
            node = shapes[f"d{line}"]
            assert level_at(node, starts[index] + 125e-9) == (1.2 if PHASE1[delayed][line] == "P" else 0.0)
            assert level_at(node, starts[index] + 375e-9) == (1.2 if PHASE2["common-centroid"][current][line] == "P"
                                                             else 0.0)
    # the current code holds through the whole long amplify phase of period 3
    assert level_at(shapes["d7"], starts[2] + 5.2e-6) == 0.0 and level_at(shapes["d0"], starts[2] + 5.2e-6) == 0.0


def test_stretching_rejects_garbled_periods():
    with pytest.raises(ModelError, match="stretched period 0 is not one of periods 1 to 6"):
        pwl.schedule(CLOCKS, {0: 5e-6})
    with pytest.raises(ModelError, match="stretched period 7 is not"):
        pwl.waveforms(RUN, CLOCKS, amplify={7: 5e-6})
    with pytest.raises(ModelError, match="stretched period True is not"):
        pwl.schedule(CLOCKS, {True: 5e-6})
    with pytest.raises(ModelError, match="amplify phase of period 2 is 2.499e-07 s, shorter than"):
        pwl.schedule(CLOCKS, {2: 249.9e-9})
    pwl.schedule(CLOCKS, {2: 250e-9})
    with pytest.raises(ModelError, match="amplify phase of period 2 must be finite"):
        pwl.schedule(CLOCKS, {2: float("nan")})
    with pytest.raises(ModelError, match="must map period numbers"):
        pwl.schedule(CLOCKS, [5e-6])


# INPUT SOURCES

def test_input_is_held_through_each_sample_phase():
    inputs = [0.0, 0.15, -0.6, 0.6, 0.0, -0.15]
    stretched = {3: 5e-6}
    shapes = pwl.input_waveforms(inputs, CLOCKS, amplify=stretched)
    sample = pulses(pwl.waveforms(RUN, CLOCKS, amplify=stretched)["p1"])
    for value, (rise, fall) in zip(inputs, sample):
        for time in (rise, 0.5 * (rise + fall), fall):
            assert level_at(shapes["inp"], time) == pytest.approx(0.6 + value / 2)
            assert level_at(shapes["inn"], time) == pytest.approx(0.6 - value / 2)

    # each change is centred in the gap before P1, after P2 of the period before has fallen
    ends = pwl.amplify_ends(CLOCKS, stretched)
    changes = edges(shapes["inp"])
    assert len(changes) == 5
    for (start, end, _), previous_end in zip(changes, ends):
        assert 0.5 * (start + end) == pytest.approx(previous_end + CLOCKS.nonoverlap / 2)
        assert end - start == pytest.approx(CLOCKS.edge)


def test_input_sources_reject_garbled_inputs():
    with pytest.raises(ModelError, match="holds 2 voltages, but periods is 6"):
        pwl.input_waveforms([0.0, 0.1], CLOCKS)
    with pytest.raises(ModelError, match="input of period 3 is 0.6001 V, outside"):
        pwl.input_waveforms([0.0, 0.0, 0.6001, 0.0, 0.0, 0.0], CLOCKS)
    with pytest.raises(ModelError, match="input of period 1 must be finite"):
        pwl.input_waveforms([float("nan")] + [0.0] * 5, CLOCKS)
    with pytest.raises(ModelError, match="input common mode 0.2 V leaves the inputs outside"):
        pwl.input_waveforms([0.0] * 6, CLOCKS, common=0.2)
    with pytest.raises(ModelError, match="list of voltages"):
        pwl.input_waveforms(None, CLOCKS)


def test_scaled_source_levels():
    unit = dataclasses.replace(CLOCKS, high=1.0, periods=1)
    text = pwl.sources([(4, 4)], unit, scale="vdd")
    assert text[0].startswith("vp1 p1 0 pwl(0 0 5e-09 0 6e-09 {vdd} ")
    assert text[-1] == "vd7 d7 0 pwl(0 {vdd} 5e-07 {vdd})"
    assert pwl.level(0.5, "vdd") == "{vdd*0.5}"
    with pytest.raises(ModelError, match="high level 1.2 is more than the whole of vdd"):
        pwl.sources([(4, 4)], dataclasses.replace(CLOCKS, periods=1), scale="vdd")


# BENCH SEQUENCES

def closed_form_residues(sequence):
    """2 (Vin[n] + Vin[n-1]) - 0.3 (D[n] + D[n-1] - 8), with Vin[0] = 0."""
    before = [0.0] + list(sequence.inputs[:-1])
    return [2 * (now + then) - 0.3 * (current + delayed - 8)
            for now, then, (current, delayed) in zip(sequence.inputs, before, sequence.pairs)]


@pytest.mark.parametrize("sequence", [sequences.SETTLING, sequences.GAIN_SEQUENCE])
def test_bench_residues_agree_with_the_closed_form(sequence):
    assert sequence.residues() == pytest.approx(closed_form_residues(sequence), abs=1e-12)
    assert max(abs(value) for value in sequence.residues()) <= 0.6 + 1e-12
    assert [current for current, _ in sequence.pairs] == list(sequence.codes)
    assert [delayed for _, delayed in sequence.pairs] == [4] + list(sequence.codes[:-1])


def test_settling_steps_reach_half_full_scale_through_both_paths():
    residues = sequences.SETTLING.residues()
    assert residues == pytest.approx([0.0, -0.3, -0.6, 0.0, 0.6, 0.3, 0.6, 0.6, -0.6, -0.6])
    measured = [residues[number - 1] for number in sequences.SETTLING.measured]
    assert measured == pytest.approx([-0.6, 0.6, 0.6, -0.6])
    for number in (3, 5):  # DAC path: input 0 in the period and the one before
        assert sequences.SETTLING.inputs[number - 1] == sequences.SETTLING.inputs[number - 2] == 0
    for number in (8, 10):  # input path: codes 4 and 4, the waiting CB of the period before
        assert sequences.SETTLING.pairs[number - 1] == (4, 4)
        assert abs(sequences.SETTLING.inputs[number - 2]) == pytest.approx(0.3)
    # every floating plate sits at VCM through a measured amplify phase
    assert all(sequences.SETTLING.inputs[number - 1] == 0 for number in sequences.SETTLING.measured)


def test_stretched_pass_repeats_the_measured_steps():
    run = sequences.SETTLING.repeated()
    residues = run.residues()
    assert len(run.codes) == 20 and run.measured == (13, 15, 18, 20)
    for first, second in zip(sequences.SETTLING.measured, run.measured):
        assert (second - first) % 2 == 0  # the same CB delivers
        assert residues[second - 1] == pytest.approx(residues[first - 1])
        for back in (1, 2):
            assert run.pairs[second - back] == run.pairs[first - back]
            assert run.inputs[second - back] == run.inputs[first - back]


def test_a_sequence_of_odd_length_gets_a_period_between_its_runs():
    sequence = sequences.Sequence(inputs=(0.0, 0.15, 0.15), codes=(4, 5, 5), measured=(3,))
    run = sequence.repeated()
    assert run == sequences.Sequence((0.0, 0.15, 0.15, 0.0, 0.0, 0.15, 0.15), (4, 5, 5, 4, 4, 5, 5), (7,))
    assert run.pairs[4] == sequence.pairs[0] == (4, 4)


def test_a_sequence_of_even_length_repeats_without_a_gap():
    sequence = sequences.Sequence(inputs=(0.0, 0.15), codes=(4, 5), measured=(2,))
    assert sequence.repeated() == sequences.Sequence((0.0, 0.15, 0.0, 0.15), (4, 5, 4, 5), (4,))


def test_settling_plan_times_by_hand():
    plan = sequences.settling_plan()
    assert sequences.SETTLED == pytest.approx(1e-6)
    # 20 periods of 500 ns, four of them 750 ns longer
    assert plan["stop"] == pytest.approx(20 * 0.5e-6 + 4 * 0.75e-6)
    assert [step["t_end"] for step in plan["steps"]] == pytest.approx([1.5e-6, 2.5e-6, 4e-6, 5e-6])
    # period 13 ends at 12 x 500 ns + 250 ns + 1 us; period 15 two periods and 750 ns later, and so on
    assert [step["t_settled"] for step in plan["steps"]] == pytest.approx([7.25e-6, 9e-6, 11.25e-6, 13e-6])
    assert plan["amplify_ends"] == pytest.approx([0.5e-6 * number for number in range(1, 11)])
    assert [step["residue"] for step in plan["steps"]] == pytest.approx([-0.6, 0.6, 0.6, -0.6])


def test_gain_sequence_measures_each_path_after_a_warm_up():
    sequence, residues = sequences.GAIN_SEQUENCE, sequences.GAIN_SEQUENCE.residues()
    assert len(sequence.codes) == 20
    for path, (first, second) in sequences.PATHS.items():
        size = 0.3 if path.startswith("held") else 0.6
        assert residues[first - 1] == pytest.approx(-residues[second - 1]) and abs(residues[first - 1]) == pytest.approx(size)
        assert (second - first) % 2 == 0  # the same CB delivers
        for number in (first, second):
            assert sequence.inputs[number - 1] == sequence.inputs[number - 2]
            assert sequence.pairs[number - 1][0] == sequence.pairs[number - 1][1]
    assert {sequence.pairs[number - 1] for number in sequences.PATHS["input"]} == {(4, 4)}
    assert {sequence.inputs[number - 1] for number in sequences.PATHS["dac"]} == {0.0}


def test_held_input_repeats_its_residue_at_code_4():
    sequence, residues = sequences.GAIN_SEQUENCE, sequences.GAIN_SEQUENCE.residues()
    assert sequences.HELD == pytest.approx(0.075)
    (cb2_plus, cb2_minus), (cb1_plus, cb1_minus) = sequences.PATHS["held_cb2"], sequences.PATHS["held_cb1"]
    assert cb2_plus % 2 == 1 and cb1_plus % 2 == 0  # CB2 delivers in odd periods
    for number, level in ((cb2_plus, 0.075), (cb1_plus, 0.075), (cb2_minus, -0.075), (cb1_minus, -0.075)):
        held = range(number - 4, number + 1)  # the period and the four before it
        assert all(sequence.inputs[period - 1] == pytest.approx(level) for period in held)
        assert all(sequence.pairs[period - 1] == (4, 4) for period in held[1:])
        assert residues[number - 4:number] == pytest.approx([4 * level] * 4)
    # five periods at code 4 in both phases end on the two read periods of each block
    for first, second in ((cb2_plus, cb1_plus), (cb2_minus, cb1_minus)):
        assert second == first + 1
        assert all(sequence.pairs[period - 1] == (4, 4) for period in range(second - 4, second + 1))


def test_gain_plan_by_hand():
    plan = sequences.gain_plan()
    assert plan["stop"] == pytest.approx(10e-6)
    assert [record["t_end"] for record in plan["paths"]["input"]] == pytest.approx([1e-6, 2e-6])
    assert [record["t_end"] for record in plan["paths"]["dac"]] == pytest.approx([3e-6, 4e-6])
    assert [record["t_end"] for record in plan["paths"]["held_cb2"]] == pytest.approx([6.5e-6, 9.5e-6])
    assert [record["t_end"] for record in plan["paths"]["held_cb1"]] == pytest.approx([7e-6, 10e-6])
    assert plan["supply"] == pytest.approx({"start": 0.5e-6, "end": 1.5e-6})


def test_written_includes_run_in_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(waveforms, "bootstrap_devices", lambda: [
        waveforms.Device("boot_ca_p/switch", "nmos", {"D": "xmdac.ca_p", "G": "xmdac.xboot_ca_p.gate",
                                                      "S": "inp", "B": "0"})])
    written = sequences.write(tmp_path)
    assert sorted(path.name for path in written) == ["gain.inc", "gain.json", "settling.inc", "settling.json"]
    settling = (tmp_path / "settling.inc").read_text()
    assert "set boot_nodes = ( v(xmdac.ca_p) v(xmdac.xboot_ca_p.gate) v(inp) )" in settling
    record = json.loads((tmp_path / "settling.json").read_text())
    assert record["steps"] == sequences.record(sequences.settling_plan())["steps"]
    assert record["least_points"] == 13000

    # gain.inc at 1.08 V: P1 from the start, P2 of period 3, the input of periods 2 and 16, code 5
    # of period 6 on units 4 to 8, and code 4 of period 14
    loads = "\n".join(f"r{node} {node} 0 1meg" for node in pwl.NODES + pwl.INPUTS)
    probes = {"p1_start": ("p1", "0", 1.08), "p2_third": ("p2", "1.375u", 1.08), "inp_second": ("inp", "0.6u", 0.675),
              "inn_second": ("inn", "0.6u", 0.525), "inp_sixteenth": ("inp", "7.6u", 0.5625),
              "inn_sixteenth": ("inn", "7.6u", 0.6375), "d7_sixth": ("d7", "2.875u", 1.08),
              "d2_sixth": ("d2", "2.875u", 0.0), "d3_sixth": ("d3", "2.875u", 1.08),
              "d3_fourteenth": ("d3", "6.875u", 0.0)}
    deck = (f"gain include\n.param vdd=1.08\n.include {tmp_path / 'gain.inc'}\n{loads}\n.control\n"
            "tran 1n $tran_stop\n" + "\n".join(f"meas tran {name} find v({node}) at={time}"
                                                 for name, (node, time, _) in probes.items())
            + "\nlet stop = time[length(time) - 1]\necho \"stop = $&stop\"\n.endc\n.end\n")
    values = spice.figures(spice.run(deck, tmp_path / "run"), list(probes) + ["stop"])
    assert values == pytest.approx({**{name: value for name, (_, _, value) in probes.items()}, "stop": 10e-6})


def test_includes_without_the_bootstrap_cell(tmp_path, monkeypatch):
    def missing():
        raise waveforms.MissingCell("gatra.blocks.bootstrap does not exist")

    monkeypatch.setattr(waveforms, "bootstrap_devices", missing)
    sequences.write(tmp_path)
    settling = (tmp_path / "settling.inc").read_text()
    assert "set boot_nodes" not in settling
    assert "* boot_nodes is not set: gatra.blocks.bootstrap does not exist" in settling
    assert "boot_nodes" not in (tmp_path / "gain.inc").read_text()


def test_residues_need_one_input_a_period():
    with pytest.raises(ModelError, match="3 inputs for 2 code pairs"):
        sequences.residues([0.0, 0.0, 0.0], [(4, 4), (4, 4)])
    with pytest.raises(ModelError, match="current code is 9"):
        sequences.residues([0.0], [(9, 4)])


def test_sampling_at_start():
    plain = pwl.waveforms(RUN, CLOCKS)
    held = pwl.waveforms(RUN, CLOCKS, sampling_at_start=True)
    for node in ("p1", "p1e", "p1a"):
        assert held[node][0] == (0.0, 1.2)
        assert held[node][1:] == plain[node][3:]  # the first fall onwards
    # CB2 samples in the reset of period 1 too, then keeps its own even periods
    assert held["p1b"][:3] == held["p1a"][:3]
    assert held["p1b"][3:] == plain["p1b"][1:]
    for node in set(pwl.NODES) - {"p1", "p1e", "p1a", "p1b"}:
        assert held[node] == plain[node]
    assert level_at(held["p1"], 243e-9) == 1.2 and level_at(held["p1"], 245e-9) == 0.0
    assert level_at(held["p1e"], 240e-9) == 1.2 and level_at(held["p1e"], 242e-9) == 0.0
    text = pwl.sources(RUN, dataclasses.replace(CLOCKS, high=1.0), scale="vdd", sampling_at_start=True)
    assert text[0].startswith("vp1 p1 0 pwl(0 {vdd} 2.44e-07 {vdd} 2.45e-07 0 ")


def test_a_faulty_device_table_stops_the_includes(tmp_path, monkeypatch):
    def faulty():
        raise waveforms.WaveformError("bootstrap device switch has terminals ['D', 'G', 'S']")

    monkeypatch.setattr(waveforms, "bootstrap_devices", faulty)
    with pytest.raises(waveforms.WaveformError, match="has terminals"):
        sequences.write(tmp_path)


def test_every_read_time_lies_inside_the_transient():
    # the include writes tran_stop with 12 digits, and wrdata prints 9
    for plan in (sequences.settling_plan(), sequences.gain_plan()):
        stop = float(f"{plan['stop']:.12g}")
        times = [record["t_end"] for records in plan.get("paths", {}).values() for record in records]
        times += [time for step in plan.get("steps", []) for time in (step["t_end"], step["t_settled"])]
        assert times and max(times) <= float(f"{stop:.8e}") * (1 + waveforms.PRINTED)
