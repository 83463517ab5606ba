import gdstk
import pytest

from buttress.arrays import layout, netlist, spec
from buttress.kit import CONT, METAL3, METAL3_TEXT, KitError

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


@pytest.mark.parametrize("width, fits", [(2.35, True), (2.34, False)])
def test_track_limit_edge(kit_env, tmp_path, width, fits):
    # Supply and two drain tracks at 0.6, 1.4 and 2.2 um, plus half a via pad, need 2.345 um of W
    table = {"device": "nmos", "supply": "VSS", "source": {"w": width, "l": 1.0}, "cascode": {"w": width, "l": 0.5},
             "groups": {"a": 2, "b": 2}}
    array = spec.array_spec("edge_array", table)
    if fits:
        assert layout.build(array, tmp_path)["rows"] == 4
    else:
        with pytest.raises(layout.LayoutError, match="tracks need W of at least 2.345 um"):
            layout.build(array, tmp_path)


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    (array,) = spec.read(CASES / "small_pmos_array.toml")
    with pytest.raises(KitError, match="nokit"):
        layout.build(array, tmp_path)


@pytest.mark.parametrize("grid", [[], [[]], [["a", "b"], ["a"]]])
def test_garbled_placement_fails(kit_env, tmp_path, grid):
    (array,) = spec.read(CASES / "small_pmos_array.toml")
    with pytest.raises(layout.LayoutError, match="non-empty grid"):
        layout.build(array, tmp_path, grid=grid)


def test_placement_with_a_stranger_fails(kit_env, tmp_path):
    (array,) = spec.read(CASES / "small_pmos_array.toml")
    with pytest.raises(layout.LayoutError, match=r"\['c'\], which are not groups"):
        layout.build(array, tmp_path, grid=[["a", "b"], ["b", "c"]])


@pytest.mark.parametrize("width", [8.0, 8.25])
def test_ring_contacts_keep_their_spacing(kit_env, tmp_path, width):
    # At 8.25 um of unit W the kit's tap PCell once put a side segment's end contacts 165 nm from the
    # contacts of the strip it abuts, under Cnt.b (180 nm); 8.0 um was clear
    import klayout.db as db

    table = {"device": "nmos", "supply": "VSS", "source": {"w": width, "l": 9.6}, "cascode": {"w": width, "l": 1.0},
             "groups": {"a": 2, "b": 2}}
    figures = layout.build(spec.array_spec("ring_case", table), tmp_path)
    gds = db.Layout()
    gds.read(str(figures["gds"]))
    contacts = db.Region(gds.top_cell().begin_shapes_rec(gds.layer(*CONT))).merged()
    assert contacts.count() > 0
    assert contacts.space_check(layout.CONT_SPACE).count() == 0
