import dataclasses
import math
from pathlib import Path

import pytest

from gatra.blocks import capacitors
from gatra.sizing import cm_loops, nss, ota_op, report
from gatra.sizing.__main__ import main
from gatra.sizing.nss import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Every expected number below was worked out on a calculator from the relation as written in the
# paper or the design note, not by calling gatra.sizing.


# INTER-STAGE GAIN ERROR

def test_gain_error_terms_match_a_hand_calculation():
    # beta A = 130, t/tau = 10, dC/CS = 0.1 %
    error = nss.gain_error(beta=0.13, dc_gain=1000, tau=25e-9, time=250e-9, mismatch=0.001)
    assert error.capacitor == pytest.approx(9.923214e-4, rel=1e-6)
    assert error.finite_gain == pytest.approx(-7.633588e-3, rel=1e-6)
    assert error.settling == pytest.approx(-4.505337e-5, rel=1e-6)
    assert error.total == pytest.approx(-6.686320e-3, rel=1e-6)


def test_gain_error_of_the_design_note_target():
    # 62 dB and beta 0.13 keep 1/(beta A) under 1.2 %
    error = nss.gain_error(0.13, nss.from_db(62), 1e-9, 250e-9)
    assert -error.finite_gain == pytest.approx(1 / (1 + 0.13 * 1258.925), rel=1e-5)
    assert -error.finite_gain < 0.012


def test_gain_error_rejects_garbled_inputs():
    with pytest.raises(SizingError, match="beta"):
        nss.gain_error(1.3, 1000, 25e-9, 250e-9)
    with pytest.raises(SizingError, match="DC gain"):
        nss.gain_error(0.13, -1000, 25e-9, 250e-9)
    with pytest.raises(SizingError, match="tau"):
        nss.gain_error(0.13, 1000, 0, 250e-9)
    with pytest.raises(SizingError, match="mismatch"):
        nss.gain_error(0.13, 1000, 25e-9, 250e-9, mismatch=float("nan"))


def test_loop_time_constant():
    assert nss.loop_time_constant(6.23e6) == pytest.approx(25.546e-9, rel=1e-4)


def test_gain_check_just_past_the_row():
    stage = nss.ARCHITECTURE
    inside = nss.GainError(capacitor=0.0, finite_gain=-0.019999, settling=0.0)
    outside = nss.GainError(capacitor=0.0, finite_gain=-0.020001, settling=0.0)
    assert report.gain_passes(inside, stage)
    assert not report.gain_passes(outside, stage)
    assert not report.gain_passes(nss.GainError(0.020001, 0.0, 0.0), stage)


# SETTLING SUPPRESSION

def test_eq8_as_printed_does_not_give_the_papers_22_db():
    printed = nss.suppression_printed(2, 6)
    assert printed == pytest.approx(35.95427, abs=1e-4)
    assert abs(printed - 22) > 10


def test_eq8_in_the_form_of_eq21_meets_the_papers_bound_without_equalling_it():
    value = nss.suppression(2, 6)
    assert value == pytest.approx(26.01127, abs=1e-4)
    assert value >= 22
    assert abs(value - 22) > 3


def test_both_forms_agree_for_a_first_order_nss():
    assert nss.suppression(1, 6) == pytest.approx(18.17275, abs=1e-4)
    assert nss.suppression_printed(1, 6) == pytest.approx(18.17275, abs=1e-4)


def test_exact_in_band_suppression_matches_the_closed_integrals():
    # integral of sin^2 and sin^4 over 0 to pi/6, divided by pi
    assert nss.suppression_exact(1, 6) == pytest.approx(18.41118, abs=1e-4)
    assert nss.suppression_exact(2, 6) == pytest.approx(26.57893, abs=1e-4)


def test_papers_settling_saving_is_22_db_in_nepers():
    assert nss.nepers(22) == pytest.approx(2.53284, abs=1e-5)
    assert round(nss.nepers(22), 1) == 2.5


def test_settling_time_constants_for_the_settling_row():
    assert nss.settling_constants(0.0025) == pytest.approx(5.991465, abs=1e-6)
    assert nss.relaxed_constants(0.0025, 1, 6) == pytest.approx(3.899249, abs=1e-6)


def test_settling_check_just_past_the_row():
    needed = 5.991465
    assert report.settling_passes(needed + 1e-4, nss.ARCHITECTURE)
    assert not report.settling_passes(needed - 1e-4, nss.ARCHITECTURE)


@pytest.mark.parametrize("relation", [nss.suppression, nss.suppression_printed, nss.suppression_exact])
def test_suppression_rejects_a_zero_order_and_a_negative_osr(relation):
    with pytest.raises(SizingError, match="order L must be 1 or more"):
        relation(0, 6)
    with pytest.raises(SizingError, match="OSR must be 1 or more"):
        relation(1, -6)
    with pytest.raises(SizingError, match="whole number"):
        relation(1.5, 6)


def test_relaxed_constants_fail_when_the_suppression_covers_everything():
    with pytest.raises(SizingError, match="no bound"):
        nss.relaxed_constants(0.1, 3, 64)


# GM BOUND

def test_gm_bound_matches_a_hand_calculation():
    # 2 x 5.991465 x 320 fF / (0.13 x 500 ns)
    assert nss.gm_bound(5.991465, 320e-15, 0.13, 500e-9) == pytest.approx(58.99288e-6, rel=1e-6)
    # the same with the architecture's 600 fF
    assert nss.gm_bound(5.991465, 600e-15, 0.13, 500e-9) == pytest.approx(110.6117e-6, rel=1e-6)
    assert nss.tail_current(59e-6, 25) == pytest.approx(4.72e-6)


def test_gm_bound_rejects_garbled_inputs():
    with pytest.raises(SizingError, match="load C_L"):
        nss.gm_bound(6, -320e-15, 0.13, 500e-9)
    with pytest.raises(SizingError, match="beta"):
        nss.gm_bound(6, 320e-15, 0, 500e-9)
    with pytest.raises(SizingError, match="gm/Id"):
        nss.tail_current(59e-6, 0)


def test_gm_check_just_past_the_bound():
    assert report.gm_passes(59.0001e-6, 59e-6)
    assert report.gm_passes(59e-6, 59e-6)
    assert not report.gm_passes(58.9999e-6, 59e-6)


# FILTER AND NTF

def test_ideal_filter_peaks_at_0_db_at_a_quarter_of_fs():
    peak, where = nss.first_order_peak(0.5, 0.5)
    assert peak == pytest.approx(0.0, abs=1e-12)
    assert where == pytest.approx(0.25)
    grid, grid_where = nss.grid_peak([0.5, 0.5], 1)
    assert grid == pytest.approx(0.0, abs=1e-9)
    assert grid_where == pytest.approx(0.25)
    assert nss.within_unity(peak) and nss.within_unity(grid)


def test_a_filter_0p01_db_above_0_db_fails_and_one_below_passes():
    over, under = 0.5 * 10 ** (0.01 / 20), 0.5 * 10 ** (-0.01 / 20)
    closed, _ = nss.first_order_peak(over, over)
    grid, _ = nss.grid_peak([over, over], 1)
    assert closed == pytest.approx(0.01, abs=1e-9)
    assert grid == pytest.approx(0.01, abs=1e-6)
    assert not nss.within_unity(closed)
    assert not nss.within_unity(grid)
    assert nss.within_unity(nss.first_order_peak(under, under)[0])


def test_unequal_coefficients_in_both_orders():
    # |H|^2 = 1 + d^2 + d^4/(4 a0 a1) with d = 0.1 and a0 a1 = 0.2475
    for a0, a1 in ((0.55, 0.45), (0.45, 0.55)):
        peak, where = nss.first_order_peak(a0, a1)
        assert peak == pytest.approx(0.0436481, abs=1e-6)
        assert where == pytest.approx(0.2516077, abs=1e-6)
        assert nss.grid_peak([a0, a1], 1)[0] == pytest.approx(peak, abs=1e-7)
        assert not nss.within_unity(peak)


def test_a_filter_of_opposite_signs_peaks_at_half_fs():
    # (1 - z^-1)^2 reaches 4 at fs/2
    peak, where = nss.first_order_peak(1.0, -1.0)
    assert peak == pytest.approx(12.04120, abs=1e-5)
    assert where == pytest.approx(0.5)


def test_filter_rejects_garbled_input():
    with pytest.raises(SizingError, match="no coefficients"):
        nss.grid_peak([], 1)
    with pytest.raises(SizingError, match="a1"):
        nss.grid_peak([0.5, "half"], 1)
    with pytest.raises(SizingError, match="0 everywhere"):
        nss.first_order_peak(0.0, 0.0)
    with pytest.raises(SizingError, match="order L"):
        nss.grid_peak([0.5, 0.5], 0)


def test_mismatch_peaks_are_zero_without_mismatch_and_repeat_with_a_seed():
    assert max(abs(value) for value in nss.mismatch_peaks(0.0, 5, seed=3)) < 1e-12
    first, second = nss.mismatch_peaks(0.2, 50, seed=3), nss.mismatch_peaks(0.2, 50, seed=3)
    assert list(first) == list(second)
    assert min(first) >= -1e-12
    with pytest.raises(SizingError, match="negative"):
        nss.mismatch_peaks(-0.1, 5, seed=3)
    with pytest.raises(SizingError, match="draws"):
        nss.mismatch_peaks(0.1, 0, seed=3)


def test_rms_power_of_the_shaped_residue():
    # mean of sin^2 is 1/2, mean of |1 - z^-1|^2 = 2 - 2 cos w is 2
    assert nss.shaped_power([0.5, 0.5], 1) == pytest.approx(0.5, abs=1e-6)
    assert nss.shaped_power([1.0], 1) == pytest.approx(2.0, abs=1e-6)


def test_band_edge_droop_matches_the_papers_bound():
    assert nss.band_edge_droop(1, 6) == pytest.approx(-0.301124, abs=1e-6)
    assert nss.band_edge_droop(3, 6) == pytest.approx(-0.903373, abs=1e-6)
    assert nss.band_edge_droop(3, 6) > -1


# SQNR

def test_eq21_for_the_papers_adc_sits_1_db_above_its_quoted_88_db():
    value = nss.sqnr(9, 3, 6)
    assert value == pytest.approx(89.03258, abs=1e-4)
    assert value - 88 == pytest.approx(1.03, abs=0.01)


def test_sqnr_rejects_garbled_input():
    with pytest.raises(SizingError, match="order L must be 1 or more"):
        nss.sqnr(9, 0, 6)
    with pytest.raises(SizingError, match="OSR"):
        nss.sqnr(9, 3, -6)
    with pytest.raises(SizingError, match="bits"):
        nss.sqnr(-9, 3, 6)


# NOISE

def test_input_noise_matches_a_hand_calculation():
    # kT at 27 C over (CS/CF)^2 = 16, times 2 sides, over OSR 6
    noise = nss.input_noise(800e-15, 200e-15, 200e-15, 0.125, 27, 6, 1.5)
    assert noise.summing == pytest.approx(3.453348e-9, rel=1e-6)
    assert noise.sampling == pytest.approx(8.633371e-10, rel=1e-6)
    assert noise.ota == pytest.approx(5.180022e-9, rel=1e-6)
    assert noise.rms == pytest.approx(97.45105e-6, rel=1e-6)


def test_input_noise_scales_with_absolute_temperature():
    cold, hot = (nss.input_noise(800e-15, 200e-15, 218e-15, 0.13, temperature, 6, 1.5)
                 for temperature in (27, 125))
    assert hot.rms / cold.rms == pytest.approx(math.sqrt(398.15 / 300.15), rel=1e-9)


def test_signal_and_budget_of_the_design_review():
    # -1 dBFS of 1.2 V differential is 0.378 Vrms, and 66 dB leaves 189.5 uVrms
    signal = nss.signal_rms(1.2, -1)
    assert signal == pytest.approx(0.3781257, rel=1e-6)
    assert nss.error_budget(signal, 66) == pytest.approx(189.5118e-6, rel=1e-5)
    assert nss.ratio_db(0.378, 1e-3 / math.sqrt(6)) == pytest.approx(59.3313, abs=1e-3)


def test_noise_check_just_past_the_budget():
    assert report.noise_passes(189.4e-6, 189.5e-6)
    assert not report.noise_passes(189.6e-6, 189.5e-6)


def test_input_noise_rejects_garbled_input():
    with pytest.raises(SizingError, match="temperature"):
        nss.input_noise(800e-15, 200e-15, 218e-15, 0.13, -300, 6, 1.5)
    with pytest.raises(SizingError, match="OSR"):
        nss.input_noise(800e-15, 200e-15, 218e-15, 0.13, 27, -6, 1.5)
    with pytest.raises(SizingError, match="CS"):
        nss.input_noise(-800e-15, 200e-15, 218e-15, 0.13, 27, 6, 1.5)
    with pytest.raises(SizingError, match="0 dBFS"):
        nss.signal_rms(1.2, 1)


# CAPACITOR MISMATCH

def test_unit_side_and_ratio_sigma_from_the_kit_figures():
    # 1.5 s^2 + 0.16 s = 50 (fF, um)
    assert nss.unit_side(50e-15) == pytest.approx(5.720416e-6, rel=1e-6)
    # 1 %/5.7204 um x sqrt(1/16 + 1/4)
    assert nss.ratio_sigma(50e-15, 16, 4) == pytest.approx(9.772340e-4, rel=1e-5)
    # 1.5 s^2 + 0.16 s = 75 gives s = 7.017936 um, and 1 %/7.017936 um x sqrt(1/16 + 1/4)
    assert nss.unit_side(75e-15) == pytest.approx(7.017936e-6, rel=1e-6)
    assert nss.ARCHITECTURE.ratio_mismatch() == pytest.approx(3 * 7.965548e-4 / math.sqrt(2), rel=1e-5)


# STAGE

def test_stage_file_holds_the_architectures_numbers():
    stage = nss.load_stage(CASES / "sizing_stage.toml")
    for field in dataclasses.fields(nss.Stage):
        assert getattr(stage, field.name) == pytest.approx(getattr(nss.ARCHITECTURE, field.name), rel=1e-12)
    assert stage.bits == pytest.approx(math.log2(400))
    # 100 fF of the next stage and 300 fF x (1 - 0.13)
    assert stage.network_load == pytest.approx(361e-15)


def test_architecture_takes_its_capacitors_from_the_table():
    stage, network = nss.ARCHITECTURE, capacitors.amplify_network()
    assert stage.c_sample == network["c_sample"] == capacitors.farads("CA") + capacitors.farads("CB1")
    assert stage.c_dac == network["c_dac"] == capacitors.farads("CDAC")
    assert stage.c_feedback == network["c_feedback"] == capacitors.farads("CF")
    assert stage.c_unit == network["c_unit"] == capacitors.UNIT
    assert stage.c_next == network["c_load"] == capacitors.NEXT_STAGE
    assert stage.c_sample / stage.c_unit == 16 and stage.c_feedback / stage.c_unit == 4
    bench = cm_loops.Bench()
    assert (bench.c_load, bench.c_feedback) == (network["c_load"], network["c_feedback"])
    assert bench.c_summing == network["c_sample"] + network["c_dac"]


def test_architecture_follows_a_changed_unit(monkeypatch):
    monkeypatch.setattr(capacitors, "UNIT", 50e-15)
    stage = nss.architecture()
    assert (stage.c_sample, stage.c_dac, stage.c_feedback) == pytest.approx((800e-15, 400e-15, 200e-15))
    assert stage.c_unit == 50e-15


def test_architecture_refuses_a_table_off_the_gain(monkeypatch):
    monkeypatch.setitem(capacitors.UNITS, "CF", 5)
    with pytest.raises(SizingError, match="CS/CF = 3.2"):
        nss.architecture()


@pytest.mark.parametrize("name, message", [
    ("negative_osr", "OSR must be 1 or more, got -6"),
    ("order_zero", "order L must be 1 or more, got 0"),
    ("missing_beta", "missing parameter beta"),
    ("garbled_value", "parameter c_sample: garbled value '1200ff'"),
    ("not_toml", "is not valid TOML"),
])
def test_garbled_stage_files_fail_with_a_clear_error(name, message):
    with pytest.raises(SizingError, match=message):
        nss.load_stage(CASES / f"sizing_stage_{name}.toml")


def test_stage_rejects_inconsistent_gain_unknown_and_missing_files(tmp_path):
    values = dataclasses.asdict(nss.ARCHITECTURE)
    with pytest.raises(SizingError, match="CS/CF = 5"):
        nss.stage_from(dict(values, c_sample=1500e-15))
    with pytest.raises(SizingError, match="unknown parameter colour"):
        nss.stage_from(dict(values, colour="red"))
    with pytest.raises(SizingError, match="longer than the period"):
        nss.stage_from(dict(values, amplify_time=600e-9))
    with pytest.raises(SizingError, match="cannot read stage file"):
        nss.load_stage(tmp_path / "absent.toml")


def test_command_line_fails_clearly_on_a_garbled_stage(capsys):
    assert main(["--stage", str(CASES / "sizing_stage_order_zero.toml")]) == 2
    assert "order L must be 1 or more" in capsys.readouterr().err


# OTA OPERATING POINT

OUTPUT = """\
Circuit: ota operating point for the sizing report
gm_pair = 8.417533e-05
id_pair = 3.351861e-06
gm_load = 4.231316e-05
c_input = 1.929e-14
idd = 2.78222e-05
out_cm = 5.965794e-01
"""

MILLER_NETLIST = """\
.subckt mim_w12u_l12u PLUS MINUS
XC1 PLUS MINUS cap_cmim w=12u l=12u m=1
.ends mim_w12u_l12u
.subckt mim_w8u_l8u PLUS MINUS
XC1 PLUS MINUS cap_cmim w=8u l=8u m=1
.ends mim_w8u_l8u
.subckt ota INP INN OUTP OUTN VCMO IBIAS VDD VSS
Xcc_a O1N OUTP mim_w12u_l12u
Xcc_b O1P OUTN {second}
.ends ota
"""


def test_parse_reads_every_printed_figure():
    values = ota_op.parse(OUTPUT, "tt")
    assert values["gm_pair"] == pytest.approx(8.417533e-05)
    assert values["out_cm"] == pytest.approx(0.5965794)
    assert set(values) == set(ota_op.PRINTED)


@pytest.mark.parametrize("change, message", [
    (("idd = 2.78222e-05\n", ""), "printed no idd"),
    (("gm_pair = 8.417533e-05", "gm_pair = abc"), "gm_pair is garbled"),
    (("gm_pair = 8.417533e-05", "gm_pair = nan"), "gm_pair is garbled"),
    (("out_cm = 5.965794e-01", "out_cm = 0.45"), "output common mode at 0.450 V"),
    (("gm_load = 4.231316e-05", "gm_load = -4.2e-05"), "gm_load is -4.2e-05, not positive"),
    (("idd = 2.78222e-05\n", "idd = 2.78222e-05\nidd = 2.7e-05\n"), "idd twice"),
])
def test_parse_fails_on_a_missing_garbled_or_wrong_figure(change, message):
    with pytest.raises(SizingError, match=message):
        ota_op.parse(OUTPUT.replace(*change), "tt")


def test_output_common_mode_just_inside_and_just_past_its_window():
    ota_op.parse(OUTPUT.replace("out_cm = 5.965794e-01", "out_cm = 0.6499"), "tt")
    ota_op.parse(OUTPUT.replace("out_cm = 5.965794e-01", "out_cm = 0.5501"), "tt")
    with pytest.raises(SizingError, match="output common mode"):
        ota_op.parse(OUTPUT.replace("out_cm = 5.965794e-01", "out_cm = 0.6501"), "tt")


def test_deck_reads_side_a_of_the_pair_at_the_corner():
    text = ota_op.deck(".subckt ota\n.ends ota", "ss_hot", 1.7e-6)
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp 125" in text and "vdd vdd 0 1.08" in text
    assert "ibias vdd ibias 1.7e-06" in text
    assert "@n.xota.xpair.xa0.xm1.nsg13_lv_nmos[gm] + @n.xota.xpair.xa1.xm1.nsg13_lv_nmos[gm]" in text
    with pytest.raises(SizingError, match="unknown corner 'nocorner'"):
        ota_op.deck("", "nocorner", 2e-6)


def test_miller_cap_from_the_netlist():
    # 1.5 fF/um2 x 144 um2 + 0.04 fF/um x 48 um
    netlist = MILLER_NETLIST.format(second="mim_w12u_l12u")
    assert ota_op.miller(netlist) == pytest.approx(217.92e-15, rel=1e-9)
    with pytest.raises(SizingError, match="Miller caps differ"):
        ota_op.miller(MILLER_NETLIST.format(second="mim_w8u_l8u"))
    with pytest.raises(SizingError, match="no Miller caps"):
        ota_op.miller(MILLER_NETLIST.replace("Xcc_b O1P OUTN {second}\n", ""))


def test_measure_fails_without_a_netlist(tmp_path):
    with pytest.raises(SizingError, match="run make first"):
        ota_op.measure(tmp_path / "ota.spice", tmp_path / "runs")


def test_stored_figures_load_and_round_trip():
    figures = ota_op.load()
    assert {run.key for run in figures.runs} >= {f"{corner} 2.0 uA" for corner in ota_op.CORNERS}
    again = ota_op.loads(ota_op.dumps(figures, "test"))
    assert again == figures
    with pytest.raises(SizingError, match="no run at nocorner"):
        figures.run("nocorner")


@pytest.mark.parametrize("change, message", [
    (("gm_pair = ", "gm = "), "has no gm_pair"),
    (('corner = "tt"', 'corner = "nocorner"'), "unknown corner 'nocorner'"),
    (("c_miller = ", "miller = "), "missing c_miller"),
    (("idd = ", "idd = -"), "idd must be positive"),
    (('corner = "ss_cold"', 'corner = "tt"'), "appear twice"),
])
def test_garbled_figures_fail_with_a_clear_error(change, message):
    text = ota_op.FIGURES_FILE.read_text()
    assert change[0] in text
    with pytest.raises(SizingError, match=message):
        ota_op.loads(text.replace(*change, 1))


def test_freshness_names_a_changed_or_missing_netlist(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("netlist one")
    figures = ota_op.Figures(ota_op.digest("netlist one"), 1e-13, ())
    assert ota_op.freshness(figures, netlist) == ""
    netlist.write_text("netlist two")
    assert "run `python -m gatra.sizing measure" in ota_op.freshness(figures, netlist)
    assert "missing" in ota_op.freshness(figures, tmp_path / "absent.spice")


# REPORT

def test_least_and_greatest_in_both_orders():
    assert report.least({"a": 1.0, "b": 2.0}) == "a"
    assert report.least({"b": 2.0, "a": 1.0}) == "a"
    assert report.greatest({"a": 1.0, "b": 2.0}) == "b"
    assert report.greatest({"b": 2.0, "a": 1.0}) == "b"
    with pytest.raises(SizingError):
        report.least({})


def test_table_escapes_pipes():
    lines = report.table(("a", "b"), [("|x|", 1)])
    assert lines[2] == "| \\|x\\| | 1 |"


def test_doc_holds_the_current_report():
    text, _ = report.build()
    assert (ROOT / "doc" / "sizing.md").read_text() == text
    assert text.splitlines()[2].startswith("Generated by `python -m gatra.sizing --write doc/sizing.md`")
    assert "supply/tail" in text


def test_report_fails_on_missing_figures(tmp_path):
    with pytest.raises(SizingError, match="cannot read OTA figures"):
        report.build(figures_path=tmp_path / "absent.toml")


def test_every_loop_bench_run_has_an_operating_point():
    figures = ota_op.load()
    assert report.SLOW in report.LOOP_BENCH
    for corner, ibias in report.LOOP_BENCH:
        assert figures.run(corner, ibias).corner == corner


def test_report_fails_without_the_operating_point_of_a_loop_bench_run(tmp_path):
    text = ota_op.FIGURES_FILE.read_text()
    start = text.index('[[run]]\ncorner = "ss_hot"\nibias = 1.7e-06')
    path = tmp_path / "figures.toml"
    path.write_text(text[:start])
    with pytest.raises(SizingError, match="no run at ss_hot with IBIAS 1.70 uA"):
        report.build(figures_path=path)


def test_command_line_writes_the_report_and_exits_on_its_checks(tmp_path):
    _, failures = report.build()
    target = tmp_path / "sizing.md"
    assert main(["--write", str(target)]) == (1 if failures else 0)
    assert target.read_text() == (ROOT / "doc" / "sizing.md").read_text()
