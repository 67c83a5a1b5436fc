import pytest

from gatra import kit, spice

DECK = """thick-oxide nmos at the operating point
{header}
XM1 d g 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
vd d 0 1
vg g 0 {{vdd}}
.control
op
let current = -i(vd)
echo "current_a = $&current"
echo "threads = $num_threads"
.endc
.end
"""


def test_run_holds_ngspice_to_one_thread(tmp_path):
    output = spice.run(DECK.format(header=spice.header("tt")), tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    kit_lines = (kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text().splitlines()
    assert lines[:-1] == kit_lines
    assert lines[-1] == "set num_threads=1"
    assert spice.figures(output, ["threads"]) == {"threads": 1}


def test_header_takes_both_oxides():
    text = spice.header("ss_hot")
    assert ".lib cornerMOSlv.lib mos_ss\n" in text and ".lib cornerMOShv.lib mos_ss\n" in text
    with pytest.raises(spice.SimulationError, match="unknown corner 'nokit_tt'"):
        spice.header("nokit_tt")


def test_thick_oxide_model_runs_at_every_corner(tmp_path):
    currents = {}
    for corner in ("ss_cold", "ff_hot"):
        output = spice.run(DECK.format(header=spice.header(corner)), tmp_path / corner)
        currents[corner] = spice.figures(output, ["current_a"])["current_a"]
    assert 0 < currents["ss_cold"] < currents["ff_hot"]


def test_missing_kit_set_up_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="ngspice set-up is missing"):
        spice.run(DECK.format(header=spice.header("tt")), tmp_path / "run")
