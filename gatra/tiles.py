"""The primitive grid that signoff/tiles.toml holds to DRC, LVS and extraction."""
from gatra.primitives import bipolar, caps, detour, mos, pairs, resistors, rings, switches

# The DAC of one side: eight units D1 to D8 in the reference paper's common-centroid order, each pair
# (i, 9 - i) used together, inside eight units of CS.
DAC = ["S12S", "3SS4", "5SS6", "S78S"]
DAC_NAMES = {"S": "CS", **{str(unit): f"D{unit}" for unit in range(1, 9)}}
DAC_PAIRS = [(f"D{unit}", f"D{9 - unit}") for unit in range(1, 5)]

# Every unit on its own port, for the spread bench.
UNITS = ["abcd", "efgh", "ijkl", "mnop"]
UNIT_NAMES = {letter: f"U{index + 1}" for index, letter in enumerate("abcdefghijklmnop")}
UNIT_PAIRS = [(f"U{unit}", f"U{17 - unit}") for unit in range(1, 9)]

GRID = [
    # MOS
    (mos.mos, dict(kind="nmos", width="1u", length="0.13u", fingers=1)),
    (mos.mos, dict(kind="nmos", width="1u", length="0.135u", fingers=1)),
    (mos.mos, dict(kind="pmos", width="1u", length="0.145u", fingers=1)),
    (mos.mos, dict(kind="pmos", width="6u", length="0.5u", fingers=3)),
    (mos.mos, dict(kind="nmos", width="20u", length="1u", fingers=20)),
    # THICK OXIDE
    (mos.mos, dict(kind="hv_nmos", width="1u", length="0.45u", fingers=1)),
    (mos.mos, dict(kind="hv_nmos", width="2u", length="0.45u", fingers=1)),
    (mos.mos, dict(kind="hv_nmos", width="2u", length="0.6u", fingers=1)),
    (mos.mos, dict(kind="hv_nmos", width="1.2u", length="0.45u", fingers=4)),  # 0.3 um fingers
    (mos.mos, dict(kind="hv_nmos", width="6u", length="1u", fingers=3)),
    (mos.mos, dict(kind="hv_pmos", width="1u", length="0.4u", fingers=1)),
    (mos.mos, dict(kind="hv_pmos", width="0.6u", length="0.4u", fingers=2)),  # 0.3 um fingers
    (mos.mos, dict(kind="hv_pmos", width="4u", length="0.505u", fingers=2)),
    # PAIRS
    (pairs.abba_pair, dict(kind="nmos", width="2u", length="0.135u", fingers=2, dummies=1)),
    (pairs.abba_pair, dict(kind="pmos", width="4u", length="1u", fingers=4, dummies=0)),
    (pairs.abba_pair, dict(kind="nmos", width="6u", length="0.5u", fingers=6, dummies=2)),
    (pairs.common_centroid, dict(kind="nmos", width="4u", length="0.5u", fingers=4, rows=2, dummies=1)),
    (pairs.common_centroid, dict(kind="pmos", width="8u", length="1u", fingers=8, rows=4, dummies=1)),
    # MIRRORS
    (pairs.mirror, dict(kind="nmos", ratio=1, width="1u", length="1u", dummies=1)),
    (pairs.mirror, dict(kind="pmos", ratio=2, width="2u", length="1u", fingers=2, dummies=2)),
    (pairs.mirror, dict(kind="nmos", ratio=3, width="1u", length="0.5u", dummies=0)),
    (pairs.mirror, dict(kind="nmos", ratio=4, width="1u", length="2u", dummies=1)),
    # GUARD RINGS
    (rings.guarded_mos, dict(kind="nmos", width="1u", length="0.13u", fingers=1)),
    (rings.guarded_mos, dict(kind="nmos", width="4u", length="0.5u", fingers=2)),
    (rings.guarded_mos, dict(kind="pmos", width="1u", length="0.145u", fingers=1)),
    (rings.guarded_mos, dict(kind="pmos", width="6u", length="0.5u", fingers=3)),
    (rings.guarded_mos, dict(kind="nmos", width="2u", length="1u", fingers=2, double=True)),
    (rings.guarded_mos, dict(kind="pmos", width="2u", length="1u", fingers=2, double=True)),
    (rings.guarded_mos, dict(kind="nmos", width="1u", length="0.13u", fingers=1, clearance="0.25u")),
    (rings.guarded_mos, dict(kind="pmos", width="1u", length="0.13u", fingers=1, clearance="0.25u")),
    (rings.guarded_mos, dict(kind="hv_nmos", width="1u", length="0.45u", fingers=1)),
    (rings.guarded_mos, dict(kind="hv_pmos", width="2u", length="0.4u", fingers=2, double=True)),
    # at the least clearance of each ring (rings.least_clearance)
    (rings.guarded_mos, dict(kind="nmos", width="1u", length="0.13u", fingers=1, clearance="0.18u")),
    (rings.guarded_mos, dict(kind="pmos", width="1u", length="0.13u", fingers=1, clearance="0u")),
    (rings.guarded_mos, dict(kind="nmos", width="2.7u", length="0.33u", fingers=3, double=True, clearance="0.465u")),
    (rings.guarded_mos, dict(kind="pmos", width="2u", length="1u", fingers=2, double=True, clearance="0u")),
    (rings.guarded_mos, dict(kind="hv_nmos", width="1u", length="0.45u", fingers=1, clearance="0.27u")),
    (rings.guarded_mos, dict(kind="hv_pmos", width="1u", length="0.4u", fingers=1, clearance="0.27u")),
    (rings.guarded_mos, dict(kind="hv_nmos", width="2u", length="0.6u", fingers=2, double=True, clearance="0.59u")),
    (rings.guarded_mos, dict(kind="hv_pmos", width="2u", length="0.4u", fingers=2, double=True, clearance="0.27u")),
    # ROUTED AROUND A WALL
    (detour.detour, dict(kind="nmos", width="1u", length="0.5u", fingers=1, reach="2u", shield=True)),
    (detour.detour, dict(kind="nmos", width="1u", length="0.5u", fingers=1, reach="2u", shield=False)),
    (detour.detour, dict(kind="pmos", width="2u", length="0.5u", fingers=2, reach="2u", shield=True)),
    (detour.detour, dict(kind="nmos", width="4u", length="0.13u", fingers=4, reach="1u", shield=True)),
    (detour.detour, dict(kind="pmos", width="1u", length="1u", fingers=1, reach="4u", shield=True)),
    (detour.detour, dict(kind="nmos", width="10u", length="1u", fingers=10, reach="3u", shield=True)),
    (detour.detour, dict(kind="pmos", width="6u", length="0.5u", fingers=3, reach="1u", shield=False)),
    # SWITCHES
    # the MDAC's transmission gates and clock inverters, then the least and a larger size of each
    (switches.transmission_gate, dict(nwidth="4u", pwidth="8u", fingers=2)),
    (switches.transmission_gate, dict(nwidth="6u", pwidth="12u", fingers=3)),
    (switches.transmission_gate, dict(nwidth="2u", pwidth="4u", fingers=1)),
    (switches.transmission_gate, dict(nwidth="1u", pwidth="2u", fingers=1)),
    (switches.transmission_gate, dict(nwidth="0.15u", pwidth="0.3u", fingers=1)),
    (switches.transmission_gate, dict(nwidth="10u", pwidth="20u", length="0.5u", fingers=5)),
    (switches.inverter, dict(nwidth="0.5u", pwidth="1u")),
    (switches.inverter, dict(nwidth="1u", pwidth="2u")),
    (switches.inverter, dict(nwidth="0.15u", pwidth="0.15u")),
    (switches.inverter, dict(nwidth="4u", pwidth="8u", length="0.5u", fingers=2)),
    (switches.inverter, dict(nwidth="2u", pwidth="1u", length="0.135u")),  # the nmos the taller
    # the MDAC's line driver and DAC switch, then one with more fingers in its second stage or its gate
    (switches.line_driver, dict(first=("0.5u", "1u", 1), second=("1u", "2u", 1))),
    (switches.line_driver, dict(first=("1u", "2u", 1), second=("4u", "8u", 2))),
    (switches.dac_switch, dict(nwidth="1u", pwidth="2u", low_width="1u")),
    (switches.dac_switch, dict(nwidth="4u", pwidth="8u", low_width="2u", length="0.5u", fingers=2)),
    # CAPACITORS
    (caps.mim, dict(width="2.4u", length="2.4u")),
    (caps.mim, dict(width="2.4u", length="9.3u", down="Metal3")),
    (caps.mim, dict(width="2.405u", length="3.005u", down="Metal2")),
    (caps.mim, dict(width="8u", length="8u", down="Metal4")),
    (caps.mim_array, dict(unit="5.8u", columns=4, rows=4, placement=DAC, names=DAC_NAMES, pairs=DAC_PAIRS)),
    (caps.mim_array, dict(unit="5.8u", columns=4, rows=4, placement=UNITS, names=UNIT_NAMES, pairs=UNIT_PAIRS)),
    (caps.mim_array, dict(unit="2.4u", columns=2, rows=2, placement=["AB", "BA"], names={"A": "CA", "B": "CB"})),
    (caps.mim_array, dict(unit="5.8u", columns=4, rows=2, placement=["ABBA", "BAAB"], names={"A": "CA", "B": "CB"},
                          dummies=2)),
    (caps.mim_array, dict(unit="5.8u", columns=2, rows=2, dummies=0)),
    (caps.mim_array, dict(unit="5.8u", columns=3, rows=3, placement=["ABA", "BCB", "ABA"],
                          names={"A": "CA", "B": "CB", "C": "CC"})),
    # RESISTORS
    (resistors.resistor_string, dict(kind="rppd", width="1u", unit_length="10u", ratios=(1, 2), dummies=1)),
    (resistors.resistor_string, dict(kind="rppd", width="1u", unit_length="5u", ratios=(1, 1, 4), dummies=1)),
    (resistors.resistor_string, dict(kind="rppd", width="0.505u", unit_length="4.005u", ratios=(2, 3), dummies=2)),
    (resistors.resistor_string, dict(kind="rppd", width="2u", unit_length="3u", ratios=(1, 2, 3), dummies=1)),
    (resistors.resistor_string, dict(kind="rhigh", width="0.5u", unit_length="20u", ratios=(1, 2), dummies=1)),
    (resistors.resistor_string, dict(kind="rppd", width="0.5u", unit_length="0.5u", ratios=(1, 2), dummies=1)),
    (resistors.resistor, dict(kind="rppd", width="0.5u", length="0.5u", segments=1)),
    (resistors.resistor, dict(kind="rhigh", width="0.5u", length="0.5u", segments=1)),
    # BIPOLAR
    (bipolar.npn, dict()),
]


def build(layout=None):
    """Every tile of the grid, drawn into layout."""
    return [generator(layout=layout, **arguments) for generator, arguments in GRID]
