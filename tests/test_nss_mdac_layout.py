import re
from pathlib import Path

import klayout.db as db
import pytest

from gatra import kit
from gatra.blocks import nss_mdac
from gatra.tile import NAME_ATTRIBUTE, SHIELD_ATTRIBUTE
from test_ota_layout import top_labels

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "nss_mdac.gds"
SPICE = ROOT / "build" / "spice" / "nss_mdac.spice"


@pytest.fixture(scope="module")
def built():
    """The MDAC that `make` wrote; the layout takes minutes to route, so it is not built again here."""
    for path in (GDS, SPICE):
        assert path.is_file(), f"{path} is missing: run make first"
    layout = db.Layout()
    layout.read(str(GDS))
    return layout, SPICE.read_text()


def _placed(layout):
    top = layout.top_cell()
    found = {}
    for instance in top.each_inst():
        text = instance.property(NAME_ATTRIBUTE)
        if text:
            found[text.split("=", 1)[1]] = instance
    return found


def test_ports_in_subcircuit_and_labels(built):
    layout, spice = built
    assert re.search(r"^\.subckt nss_mdac (.*)$", spice, re.M).group(1).split() == list(nss_mdac.PORTS)
    assert sorted(top_labels(layout)) == sorted(nss_mdac.PORTS)


def test_every_device_placed_once_and_in_the_schematic(built):
    layout, spice = built
    placed = _placed(layout)
    devices = set(nss_mdac.DEVICES)
    assert devices <= set(placed)
    assert all(name.startswith("ring_") for name in set(placed) - devices)
    for device in devices:
        assert len(re.findall(rf"^X{device} ", spice, re.M)) == 1


def test_halves_mirror_about_the_axis(built):
    layout, _ = built
    placed = _placed(layout)
    axis = (placed["array_p"].bbox().left + placed["array_n"].bbox().right) / 2
    for device in nss_mdac.DEVICES:
        if not device.endswith("_p"):
            continue
        twin = device[:-2] + "_n"
        left = placed[device].bbox()
        right = placed[twin].bbox()
        assert abs((left.right + right.left) / 2 - axis) <= 5, device
        assert (left.bottom, left.top) == (right.bottom, right.top), device


def test_summing_nodes_and_inputs_shielded(built):
    layout, _ = built
    text = layout.top_cell().property(SHIELD_ATTRIBUTE) or ""
    shielded = {item.split()[0] for item in text.split("=", 1)[-1].split(";") if item}
    assert set(nss_mdac.SHIELDED) <= shielded


def test_area_of_drawn_cell_within_the_specification(built):
    layout, _ = built
    box = layout.top_cell().bbox()
    assert box.width() * box.height() * layout.dbu ** 2 <= 50000
