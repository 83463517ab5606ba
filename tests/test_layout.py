import gdstk
import pytest

from buttress.arrays import layout, netlist, spec
from buttress.kit import METAL3, METAL3_TEXT, KitError

from conftest import CASES


def test_small_array_ports_and_units(kit_env, tmp_path):
    (array,) = spec.read(CASES / "small_pmos_array.toml")
    figures = layout.build(array, tmp_path)
    assert figures["rows"] == 4 and figures["columns"] == 4
    library = gdstk.read_gds(str(figures["gds"]))
    (top,) = library.top_level()
    assert top.name == "small_pmos_array"

    labels = {label.text: label for label in top.labels if (label.layer, label.texttype) == METAL3_TEXT}
    assert set(labels) == set(array.ports)
    straps = [p for p in top.polygons if (p.layer, p.datatype) == METAL3]
    for label in labels.values():
        assert any(p.contain(label.origin) for p in straps), label.text

    # every site holds one unit, dummies included
    units = [r for r in top.references if r.cell.name == "small_pmos_array_unit"]
    assert len(units) == 16
    assert netlist.subcircuit(array).count("\nX") == 32


def test_units_too_narrow_for_tracks_fail(kit_env, tmp_path):
    (array,) = spec.read(CASES / "narrow_units.toml")
    with pytest.raises(layout.LayoutError, match="tracks need W"):
        layout.build(array, tmp_path)


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    (array,) = spec.read(CASES / "small_pmos_array.toml")
    with pytest.raises(KitError, match="nokit"):
        layout.build(array, tmp_path)
