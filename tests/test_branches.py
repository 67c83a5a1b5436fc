import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("branches", ROOT / "benches" / "nss_mdac" / "branches.py")
branches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(branches)

NETLIST = """\
.subckt pmos_a D G S B
XM1 D G S B sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends pmos_a
.subckt nmos_a D G S B
XM1 D G S B sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends nmos_a
.subckt inner A VDD VSS
Xup A A VDD VDD pmos_a
Xdown A A VSS VSS nmos_a
.ends inner
.subckt nss_mdac P1 VDD VSS
Xleft P1 VDD VSS inner
Xtop P1 P1 VDD VDD pmos_a
.ends nss_mdac
"""


def test_devices_follow_the_hierarchy():
    found = branches.devices(NETLIST)
    assert [(vector, model) for vector, model, _ in found] == [
        ("@n.xmdac.xleft.xup.xm1.nsg13_lv_pmos[ids]", "sg13_lv_pmos"),
        ("@n.xmdac.xleft.xdown.xm1.nsg13_lv_nmos[ids]", "sg13_lv_nmos"),
        ("@n.xmdac.xtop.xm1.nsg13_lv_pmos[ids]", "sg13_lv_pmos"),
    ]
    assert found[0][2] == {"D": "P1", "G": "P1", "S": "VDD", "B": "VDD"}
    assert found[1][2]["S"] == "VSS"


def test_deck_prints_only_branches_from_vdd():
    supplied, text = branches.deck(NETLIST, "tt", "2.3u", 1.2)
    assert [vector for vector, _, _ in supplied] == ["@n.xmdac.xleft.xup.xm1.nsg13_lv_pmos[ids]",
                                                     "@n.xmdac.xtop.xm1.nsg13_lv_pmos[ids]"]
    assert "vp1 p1 0 1.2" in text and "ibias vdd ibias 2.3u" in text and "xmdac p1 vdd 0 nss_mdac" in text


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("sg13_lv_nmos w=1u", "sg13_xx_nmos w=1u"), "unknown element sg13_xx_nmos"),
    (NETLIST.replace(".subckt nss_mdac", ".subckt other"), "no subcircuit nss_mdac"),
])
def test_garbled_netlist_fails(netlist, message):
    with pytest.raises(SystemExit, match=message):
        branches.devices(netlist)
