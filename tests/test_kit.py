import pytest

from gatra import kit


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.load("nokit")


def test_missing_kit_files_fail(monkeypatch, tmp_path):
    monkeypatch.delitem(kit._loaded, kit.KIT, raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        kit.load()


def test_new_layout():
    layout = kit.new_layout()
    assert layout.dbu == pytest.approx(0.001)
    assert layout.technology_name == "sg13g2"


def test_pcell_builds_device():
    layout = kit.new_layout()
    cell = kit.pcell(layout, "nmos", w="2u", l="0.5u", ng="2")
    gates = [shape for shape in cell.each_shape(kit.layer(layout, "GatPoly"))]
    assert len(gates) == 2


def test_pcell_non_string_fails():
    with pytest.raises(kit.KitError, match="must be a string"):
        kit.pcell(kit.new_layout(), "nmos", w=2e-6, l="0.5u", ng="2")


def test_pcell_garbled_value_fails():
    with pytest.raises(kit.KitError, match="garbled value '2x'"):
        kit.pcell(kit.new_layout(), "nmos", w="2x", l="0.5u", ng="2")


def test_pcell_missing_parameter_fails():
    with pytest.raises(kit.KitError, match="needs l"):
        kit.pcell(kit.new_layout(), "nmos", w="2u", ng="2")


def test_pcell_unknown_name_and_parameter_fail():
    with pytest.raises(kit.KitError, match="unknown PCell 'nofet'"):
        kit.pcell(kit.new_layout(), "nofet", w="2u")
    with pytest.raises(kit.KitError, match="no parameter 'width'"):
        kit.pcell(kit.new_layout(), "cmim", w="5u", l="5u", width="5u")


def test_layers_against_kit_numbers():
    assert kit.LAYERS["Metal1"] == (8, 0)
    assert kit.LAYERS["TopMetal1.text"] == (126, 25)
    assert kit.LAYERS["Vmim"] == (129, 0)
    layout = kit.new_layout()
    assert layout.get_info(kit.layer(layout, "Metal5.text")).datatype == 25
    with pytest.raises(kit.KitError, match="unknown layer"):
        kit.layer(layout, "Metal9")


def test_lengths():
    assert kit.to_dbu("0.5u") == 500
    assert kit.to_dbu("150n") == 150
    assert kit.length_text(500) == "0.5u"
    with pytest.raises(kit.KitError, match="off the 1 nm"):
        kit.to_dbu("0.0005u")
    with pytest.raises(kit.KitError, match="garbled"):
        kit.to_dbu("u")


def test_size_on_drawing_grid():
    assert kit.size("length", "0.135u") == 135
    assert kit.size("width", "5.8u", 1140, "MIM.a") == 5800
    with pytest.raises(kit.KitError, match=r"^side=5.803u is off the 5 nm drawing grid"):
        kit.size("side", "5.803u")
    with pytest.raises(kit.KitError, match=r"^length=0.1304u is off the 5 nm"):
        kit.size("length", "0.1304u")
    with pytest.raises(kit.KitError, match=r"^width=1.135u is under the 1.14u least value of rule MIM.a"):
        kit.size("width", "1.135u", 1140, "MIM.a")
    with pytest.raises(kit.KitError, match=r"^width=-1u must be a positive size"):
        kit.size("width", "-1u")
    with pytest.raises(kit.KitError, match=r"^width=1 um: garbled"):
        kit.size("width", "1 um")
    with pytest.raises(kit.KitError, match=r"must be a string"):
        kit.size("width", 1e-6)


@pytest.mark.parametrize("name", ["nmosHV", "pmosHV"])
def test_thick_oxide_pcells(name):
    layout = kit.new_layout()
    cell = kit.pcell(layout, name, w="1u", l="0.45u", ng="1")
    oxide = list(cell.each_shape(kit.layer(layout, "ThickGateOx")))
    assert len(oxide) == 1
    with pytest.raises(kit.KitError, match=f"PCell {name} needs l"):
        kit.pcell(layout, name, w="1u", ng="1")


def test_thick_oxide_layer_against_the_kit_table():
    from gatra.checks import rings

    assert rings.kit_layers()[kit.LAYERS["ThickGateOx"]] == "ThickGateOx.drawing"
