import math

import pytest

from gatra import kit, spice
from gatra.blocks import bandgap
from gatra.primitives import bipolar

LEGS = ("leg_a", "leg_b", "leg_r3", "leg_out")


def test_description_builds_with_its_ports():
    tile = bandgap.schematic()
    assert tile.ports == ["VREF", "IBIAS_OUT", "VDD", "VSS"]
    assert tile.spice.startswith(".subckt bandgap VREF IBIAS_OUT VDD VSS\n")
    assert tile.spice.count("\nX") == len(bandgap.DEVICES)


def test_every_net_joins_two_terminals_and_ports_are_used():
    nets = bandgap.nets()
    assert set(bandgap.PORTS) <= set(nets)
    lonely = [net for net, ends in nets.items() if len(ends) < 2 and net not in bandgap.PORTS]
    assert lonely == []


def test_legs_are_equal_and_share_the_gate():
    arguments = {tuple(sorted(bandgap.DEVICES[leg][1].items())) for leg in LEGS}
    assert len(arguments) == 1
    assert {bandgap.DEVICES[leg][2]["G"] for leg in LEGS} == {"VG"}
    assert sorted(bandgap.DEVICES[leg][2]["D"] for leg in LEGS) == ["A", "B", "IBIAS_OUT", "VR"]


def test_second_branch_holds_eight_times_the_units():
    collectors = [pins["C"] for generator, _, pins in bandgap.DEVICES.values() if generator is bipolar.npn]
    assert bandgap.RATIO == 8
    assert collectors.count("E2") == bandgap.RATIO * collectors.count("A") == bandgap.RATIO * bandgap.FIRST
    assert all(pins["B"] == pins["C"] and pins["E"] == pins["S"] == "VSS"
               for generator, _, pins in bandgap.DEVICES.values() if generator is bipolar.npn)


def test_amplifier_inputs_sit_on_the_branches():
    pins = bandgap.DEVICES["pair"][2]
    assert {pins["GA"], pins["GB"]} == {"A", "B"}
    assert bandgap.DEVICES["pair"][1]["kind"] == "nmos"


def test_vref_against_a_hand_value():
    # 4/7 (0.7 + 7 VT ln 8) = 0.4 + 4 x 0.025852 x 2.07944
    assert bandgap.vref(1.0, 7.0, 4.0, 0.7) == pytest.approx(0.61503, abs=1e-5)


def test_ptat_current_and_leg_current():
    assert bandgap.ptat_current(53.757e3) == pytest.approx(1.0e-6, rel=1e-4)
    assert bandgap.leg_current(53.757e3, 700e3, 0.7) == pytest.approx(2.0e-6, rel=1e-4)


def test_ratio_of_one_gives_no_ptat_term():
    assert bandgap.vref(1.0, 2.0, 1.0, 0.6, ratio=1) == pytest.approx(0.3)
    assert bandgap.ptat_current(1e3, ratio=1) == 0


def test_sized_resistors_meet_the_design_point():
    # rppd at its sheet value and 0.512 um electrical width; VBE of a unit at 0.2 uA and 27 C
    unit = 260 * kit.to_dbu(bandgap.HALF_UNIT) / 512 * 2
    r1, r2, r3 = 260 * kit.to_dbu(bandgap.R1_LENGTH) / 512, 7 * unit, 4 * unit
    assert bandgap.STRING_RATIOS == (7, 7, 4)
    assert bandgap.vref(r1, r2, r3, 0.623) == pytest.approx(0.600, abs=0.006)
    assert bandgap.leg_current(r1, r2, 0.623) == pytest.approx(2.0e-6, rel=0.03)


def test_only_the_offset_view_holds_a_source():
    plain, shifted = bandgap.schematic().spice, bandgap.offset_schematic().spice
    assert "\nV" not in plain
    assert shifted.startswith(".subckt bandgap_offset VREF IBIAS_OUT VDD VSS offset_v=0\n")
    assert shifted.count("\nV") == 1 and bandgap.SOURCE in shifted
    assert "Xpair X1 VG B_OFFSET A TAIL VSS" in shifted
    assert bandgap.offset_schematic().spice == shifted


# SECOND MEASURE OF THE CORE
# A ramp transient of the schematic at tt against VT ln 8 and the VREF formula, with the resistors at
# the kit's sheet value.
CORE = """bandgap core at tt after a supply ramp
{header}
{netlist}
vdd vdd 0 pwl(0 0 10u {{vdd}})
xdut vref ibias_out vdd 0 bandgap
xdiode ibias_out ibias_out 0 0 sg13_lv_nmos w=1u l=2u ng=1
.control
tran 20n 40u
meas tran vbe1 find v(xdut.a) at=39u
meas tran branch find v(xdut.b) at=39u
meas tran vbe2 find v(xdut.e2) at=39u
meas tran vr find v(xdut.vr) at=39u
.endc
.end
"""


def sheet_resistance(length):
    return 260 * kit.to_dbu(length) / (kit.to_dbu(bandgap.RESISTOR["width"]) + 12)


def test_core_against_the_hand_formula(tmp_path):
    netlist = "\n".join(bandgap.schematic().subcircuits())
    output = spice.run(CORE.format(header=spice.header("tt"), netlist=netlist), tmp_path)
    found = spice.figures(output, ["vbe1", "branch", "vbe2", "vr"])
    unit = 2 * sheet_resistance(bandgap.HALF_UNIT)
    r1 = sheet_resistance(bandgap.R1_LENGTH)
    r2, r3 = bandgap.STRING_RATIOS[0] * unit, bandgap.STRING_RATIOS[2] * unit

    assert abs(found["vbe1"] - found["branch"]) < 2e-3
    delta = found["branch"] - found["vbe2"]
    assert delta == pytest.approx(bandgap.THERMAL_VOLTAGE * math.log(bandgap.RATIO), rel=0.05)
    assert delta / r1 == pytest.approx(bandgap.ptat_current(r1), rel=0.05)
    assert found["vr"] == pytest.approx(bandgap.vref(r1, r2, r3, found["vbe1"]), rel=0.015)
