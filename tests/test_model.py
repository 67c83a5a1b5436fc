import dataclasses
import math

import numpy as np
import pytest

from gatra import spice, tiles
from gatra.model import ModelError, dac, pwl, subadc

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
