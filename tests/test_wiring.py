import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = (ROOT / "tests" / "cases" / "wiring_small.spice").read_text()
spec = importlib.util.spec_from_file_location("wiring", ROOT / "benches" / "ota" / "wiring.py")
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)


def test_sums_every_element_on_a_net():
    totals = wiring.wiring(CASE)
    # INP: 0.02 + 1.5 + 0.3 fF; INN: 1.2 + 0.3 fF; OUTP: 4 + 1; OUTN 5; O1P 5; O1N 4
    expected = {"INP": 1.82, "INN": 1.5, "OUTP": 5.0, "OUTN": 5.0, "O1P": 5.0, "O1N": 4.0}
    assert {net: round(value * 1e15, 6) for net, value in totals.items()} == expected


def test_table_gives_differences_in_both_orders():
    text = wiring.table(wiring.wiring(CASE))
    assert "| INP - INN | +0.32 |" in text
    assert "| O1P - O1N | +1.00 |" in text
    swapped = CASE.replace("OUTN o1p", "OUTN o1n").replace("OUTP o1n", "OUTP o1p")
    assert "| O1P - O1N | -1.00 |" in wiring.table(wiring.wiring(swapped))


def test_missing_net_fails():
    with pytest.raises(wiring.WiringError, match="no wiring capacitance on O1P"):
        wiring.wiring(CASE.replace("OUTN o1p", "OUTN VSS"))


def test_garbled_line_fails():
    with pytest.raises(wiring.WiringError, match="unparsed wiring capacitor"):
        wiring.wiring(CASE.replace("Cw3 INP INN 0.3f", "Cw3 INP INN"))
    with pytest.raises(wiring.WiringError, match="unreadable capacitance"):
        wiring.wiring(CASE.replace("0.3f", "0.3x"))


def test_netlist_without_wiring_fails():
    with pytest.raises(wiring.WiringError, match="no Cw element"):
        wiring.wiring(".subckt ota A\n.ends ota\n")
