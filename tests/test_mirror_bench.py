from pathlib import Path

import pytest

from gatra import spice

DECK = Path(__file__).resolve().parents[1] / "benches" / "tiles" / "mirror.sp"

# A stand-in for the tile with six output devices against five reference devices, so the current
# ratio is exactly 1.2 at equal VGS and VDS, and the bench must read 20 %.
STAND_IN = """.subckt mirror_nmos_r1_w1u_l1u_f1_d1 IN OUT S B
XM1 IN IN S B sg13_lv_nmos w=1u l=1u ng=1 m=5
XM2 OUT IN S B sg13_lv_nmos w=1u l=1u ng=1 m=6
.ends mirror_nmos_r1_w1u_l1u_f1_d1
"""


def deck(stand_in, corner="tt"):
    title, body = DECK.read_text().split("\n", 1)
    return f"{title}\n{spice.header(corner)}{stand_in}{body}"


def test_known_ratio_reads_twenty_percent(tmp_path):
    output = spice.run(deck(STAND_IN), tmp_path)
    assert spice.figures(output, ["ratio_error_pct"])["ratio_error_pct"] == pytest.approx(20.0, abs=0.1)


def test_reference_wider_reads_its_own_ratio(tmp_path):
    swapped = STAND_IN.replace("m=5", "m=7").replace("m=6", "m=5").replace("m=7", "m=6")
    output = spice.run(deck(swapped), tmp_path)
    assert spice.figures(output, ["ratio_error_pct"])["ratio_error_pct"] == pytest.approx(100 * (1 - 5 / 6), abs=0.1)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.figures(spice.run(deck(""), tmp_path), ["ratio_error_pct"])
