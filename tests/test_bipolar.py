import pytest

from gatra import kit
from gatra.primitives import bipolar


def test_unit_builds_with_its_terminals_and_tie():
    unit = bipolar.npn()
    assert unit.ports == ["C", "B", "E", "S"]
    assert all(unit.pins[port] for port in unit.ports)
    assert unit.pins["E"][0].layer == "Metal2"
    assert "XQ1 C B E S npn13G2 Nx=1 le=0.9u we=0.07u" in unit.spice
    assert unit.bulk == ("S", "ptap")
    assert [tap.port for tap in unit.taps] == ["S"]


def test_unit_is_built_once():
    assert bipolar.npn() is bipolar.npn(emitters=1)


def test_tie_lies_on_the_kit_ring():
    unit = bipolar.npn()
    strip = unit.pins["S"][0].box
    collector, base = unit.pins["C"][0].box, unit.pins["B"][0].box
    assert strip.top < base.bottom < collector.bottom
    assert unit.bbox.contains(strip.p1) and unit.bbox.contains(strip.p2)


@pytest.mark.parametrize("arguments, rule", [
    (dict(emitters=2), "emitters=2 is not drawn: npn13G2 takes only emitters=1, .*Nx"),
    (dict(emitter_length="1u"), "emitter_length='1u' is not drawn: .*le"),
    (dict(emitter_width="0.12u"), "emitter_width='0.12u' is not drawn: .*we"),
])
def test_other_sizes_are_refused(arguments, rule):
    with pytest.raises(kit.KitError, match=rule):
        bipolar.npn(**arguments)
