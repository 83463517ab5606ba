import tomllib

import pytest

from buttress import cli
from buttress.arrays import extract, layout, spec, symmetry, tiling
from buttress.arrays.extract import ExtractError, Unit
from buttress.arrays.symmetry import SymmetryError
from buttress.arrays.tiling import DUMMY

from conftest import CASES, ROOT
from cases import edits, mim_array

TILINGS = tomllib.loads((CASES / "tilings.toml").read_text())


def grid_of(rows):
    """Rows written top row first, inside a ring of dummies, with row 0 at the bottom."""
    return tiling.with_dummies([row.split() for row in reversed(rows)])


def array_of(name, case):
    device = case.get("device", "pmos")
    return spec.array_spec(name, {"device": device, "supply": {"pmos": "VDD", "nmos": "VSS"}[device],
                                  "source": {"w": 4.0, "l": 2.0}, "cascode": {"w": 4.0, "l": 0.5}, "groups": case["groups"]})


def units_on(found, kind):
    return [unit for unit in found.units if unit.kind == kind]


def pitch_failures(report):
    return [failure for failure in report.failures if "layout grid step or more" in failure]


# DRAWN PATTERNS

@pytest.mark.parametrize("name", sorted(TILINGS))
def test_drawn_patterns(kit_env, tmp_path, name):
    case = TILINGS[name]
    array = array_of(name, case)
    layout.build(array, tmp_path, grid=grid_of(case["drawn"]))
    declared = grid_of(case["declared"]) if "declared" in case else array.placement()
    report = symmetry.check(extract.extract(tmp_path / f"{name}.gds"), declared, name)
    if "fails" in case:
        assert not report.passed, report.text()
        assert any(case["fails"] in failure for failure in report.failures), report.text()
    else:
        assert report.passed, report.text()


def test_groups_come_from_the_wiring(kit_env, tmp_path):
    array = array_of("wired", {"groups": {"a": 4, "b": 4}})
    layout.build(array, tmp_path, grid=grid_of(["a a b b", "b b a a"]))
    found = extract.extract(tmp_path / "wired.gds")
    assert found.ports == ["A", "B", "VC", "VDD", "VG"] and found.supplies == ["VDD"]
    for kind in ("VG", "VC"):
        assert symmetry.pattern(units_on(found, kind)) == grid_of(["a a b b", "b b a a"])


@pytest.mark.parametrize("dx, centred", [(20, True), (21, False), (-20, True), (-21, False)])
def test_centroid_tolerance(kit_env, tmp_path, dx, centred):
    array = array_of("offset", {"groups": {"a": 4, "b": 4}})
    layout.build(array, tmp_path)
    declared = array.placement()
    row, column = next((r, c) for r, line in enumerate(declared) for c, group in enumerate(line) if group == "a")
    edits.shift_unit(tmp_path / "offset.gds", tmp_path / "shifted.gds", row, column, dx)
    found = extract.extract(tmp_path / "shifted.gds")

    # One unit of four moves by dx, so the group's centroid moves by dx / 4: 5 nm is on the grid, 5.25 nm past it
    for kind in ("VG", "VC"):
        offsets = symmetry.centroid_offsets(units_on(found, kind))
        assert offsets["a"] == pytest.approx((dx / 4, 0.0))
        assert offsets["b"] == pytest.approx((0.0, 0.0))
    report = symmetry.check(found, declared, "offset")
    assert not report.passed, report.text()

    # The unit itself is off its place by far more than the layout grid, so the pitch rule fails it either way
    assert [failure.split(":")[0] for failure in pitch_failures(report)] == ["units on VC", "units on VG"], report.text()
    assert all(f"site ({row}, {column}) is {dx:+d} nm in x and +0 nm in y" in failure for failure in pitch_failures(report))
    if centred:
        assert report.failures == pitch_failures(report), report.text()
    else:
        assert any("the centroid of a is 5.25 nm off the centre" in failure for failure in report.failures)


def test_units_off_pitch_fail(kit_env, tmp_path):
    array = array_of("pitch", {"groups": {"a": 4, "b": 4}})
    layout.build(array, tmp_path)
    declared = array.placement()
    sites = [(r, c) for r, line in enumerate(declared) for c, group in enumerate(line) if group == "a"]
    edits.shift_unit(tmp_path / "pitch.gds", tmp_path / "once.gds", *sites[0], 200)
    edits.shift_unit(tmp_path / "once.gds", tmp_path / "twice.gds", *sites[-1], -200)
    report = symmetry.check(extract.extract(tmp_path / "twice.gds"), declared, "pitch")
    assert not report.passed, report.text()
    for (row, column), dx in ((sites[0], 200), (sites[-1], -200)):
        assert sum(f"site ({row}, {column}) is {dx:+d} nm in x" in failure for failure in pitch_failures(report)) == 2


# PITCH OF THE COMPILED ARRAYS
# pump_dn_array's site (3, 4) holds a dn unit.

@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_unit_one_grid_step_off_fails(kit_env, tmp_path, dx, dy):
    gds, array = edits.compiled(tmp_path, "pump_dn_array")
    edits.shift_unit(gds, tmp_path / "shifted.gds", 3, 4, dx, dy)
    found = extract.extract(tmp_path / "shifted.gds", array.name, array.supply)
    report = symmetry.check(found, array.placement(), array.name)
    assert not report.passed, report.text()

    # The centroid of dn's twelve units moves 5 / 12 nm, which the centroid rule lets through
    assert report.failures == pitch_failures(report), report.text()
    for kind, failure in zip(("VC", "VG"), report.failures):
        assert failure == (f"units on {kind}: the unit at site (3, 4) is {dx:+d} nm in x and {dy:+d} nm in y off its "
                           f"place on the 13260 x 12600 nm pitch, one 5 nm layout grid step or more")


@pytest.mark.parametrize("dx, dy", [(4, 0), (-4, 0), (0, 4), (0, -4)])
def test_unit_under_one_grid_step_off_passes(kit_env, tmp_path, dx, dy):
    gds, array = edits.compiled(tmp_path, "pump_dn_array")
    edits.shift_unit(gds, tmp_path / "shifted.gds", 3, 4, dx, dy)
    report = symmetry.check(extract.extract(tmp_path / "shifted.gds", array.name, array.supply), array.placement(), array.name)
    assert report.passed, report.text()


@pytest.mark.parametrize("name", ["pump_dn_array", "pump_up_array"])
def test_compiled_arrays_on_pitch(kit_env, tmp_path, name):
    gds, array = edits.compiled(tmp_path, name)
    report = symmetry.check(extract.extract(gds, name, array.supply), array.placement(), name)
    assert report.passed, report.text()
    assert sum("nm, 0 units 5 nm or more off their place" in line for line in report.lines) == 2, report.text()


# MIM ARRAYS

def test_mim_array_found_and_grouped(kit_env, tmp_path):
    rows = [["c1", "c2", "c2", "c1"], ["c2", "c1", "c1", "c2"]]
    mim_array.write(tmp_path / "mim.gds", rows)
    found = extract.extract(tmp_path / "mim.gds")
    assert {unit.kind for unit in found.units} == {extract.MIM_KIND}
    assert sorted(unit.group for unit in found.units) == ["c1"] * 4 + ["c2"] * 4
    assert symmetry.pattern(found.units) == rows
    report = symmetry.check(found, rows, "mim_array")
    assert report.passed, report.text()


def test_mim_array_tiling_checked(kit_env, tmp_path):
    rows = [["c1", "c1", "c2", "c2"], ["c2", "c2", "c1", "c1"]]
    mim_array.write(tmp_path / "mim.gds", rows)
    report = symmetry.check(extract.extract(tmp_path / "mim.gds"), [["c1", "c2", "c2", "c1"], ["c2", "c1", "c1", "c2"]], "mim")
    assert not report.passed
    assert any("4 sites differ from the declared pattern" in failure for failure in report.failures)


def test_units_on_no_port_fail(kit_env, tmp_path):
    rows = [["c1", "c2"], ["c2", "c1"]]
    mim_array.write(tmp_path / "mim.gds", rows)
    edits.drop_label(tmp_path / "mim.gds", tmp_path / "once.gds", "C1")
    edits.drop_label(tmp_path / "once.gds", tmp_path / "unlabelled.gds", "C2")
    report = symmetry.check(extract.extract(tmp_path / "unlabelled.gds"), rows, "unlabelled")
    assert not report.passed
    assert any("every unit reads as a dummy" in failure for failure in report.failures), report.text()
    assert any("4 sites differ from the declared pattern" in failure for failure in report.failures), report.text()


# MISSING AND GARBLED INPUTS

def test_empty_gds_finds_no_unit(kit_env, tmp_path):
    edits.empty(tmp_path / "empty.gds")
    report = symmetry.check(extract.extract(tmp_path / "empty.gds"), [["a", "b"], ["b", "a"]], "empty")
    assert not report.passed
    assert any("no unit found" in failure for failure in report.failures)


def test_truncated_gds_fails(kit_env, tmp_path):
    layout.build(array_of("whole", {"groups": {"a": 2, "b": 2}}), tmp_path)
    edits.truncate(tmp_path / "whole.gds", tmp_path / "cut.gds")
    with pytest.raises(ExtractError, match="cannot be read"):
        extract.extract(tmp_path / "cut.gds")


def test_text_file_as_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((CASES / "garbled.toml").read_bytes())
    with pytest.raises(ExtractError, match="cannot be read"):
        extract.extract(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ExtractError, match="does not exist"):
        extract.extract(tmp_path / "absent.gds")


def test_two_top_cells_need_a_name(kit_env, tmp_path):
    layout.build(array_of("first", {"groups": {"a": 2, "b": 2}}), tmp_path)
    layout.build(array_of("second", {"groups": {"a": 2, "b": 2}}), tmp_path)
    edits.two_tops(tmp_path / "first.gds", tmp_path / "second.gds", tmp_path / "both.gds")
    with pytest.raises(ExtractError, match="2 top cells; name the array's"):
        extract.extract(tmp_path / "both.gds")
    with pytest.raises(ExtractError, match="no top cell third"):
        extract.extract(tmp_path / "both.gds", "third")
    found = extract.extract(tmp_path / "both.gds", "second")
    assert found.top == "second" and found.others == ["first"]
    assert "other top cells left out: first" in found.describe()


@pytest.mark.parametrize("declared", [[], [[]], [["a", "b"], ["a"]], "ab/ba", [["a", 2], ["b", "a"]]])
def test_garbled_declared_pattern_fails(declared):
    found = extract.Extraction(None, "top", [], [], [], None, [], 1.0)
    with pytest.raises(SymmetryError, match="non-empty grid"):
        symmetry.check(found, declared, "garbled")


def test_unit_on_two_ports_fails():
    with pytest.raises(ExtractError, match="reaches the ports"):
        extract._group({"A", "B"}, "(0, 0) um")


def test_cli_fails_on_missing_gds(kit_env, tmp_path, capsys):
    assert cli.main(["check", str(ROOT / "sizing" / "pump_arrays.toml"), "--gds-dir", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


# PARTS OF THE CHECK

@pytest.mark.parametrize("values", [[0, 10, 700, 705, 2000], [2000, 705, 700, 10, 0]])
def test_lines_in_both_orders(values):
    assert symmetry.lines(values) == [[0, 10], [700, 705], [2000]]


def test_lines_at_the_spread():
    assert symmetry.lines([0, 500]) == [[0, 500]]
    assert symmetry.lines([0, 501]) == [[0], [501]]


@pytest.mark.parametrize("values, found", [([1000, 1005, 1000], 1000), ([1000, 1005, 1005], 1005), ([1005, 1000], 1000)])
def test_most_common_in_both_orders(values, found):
    # On a tie the least value is taken
    assert symmetry.most_common(values) == found
    assert symmetry.most_common(list(reversed(values))) == found


@pytest.mark.parametrize("reverse", [False, True])
def test_lattice_against_hand_calculation(reverse):
    # Two rows of four at a 1000 x 2000 nm pitch from (100, 50); (1, 2) sits 7 nm right and (0, 1) 3 nm low
    units = [Unit("VG", 100 + 1000 * c + (7 if (r, c) == (1, 2) else 0), 50 + 2000 * r - (3 if (r, c) == (0, 1) else 0), "a")
             for r in range(2) for c in range(4)]
    if reverse:
        units.reverse()
    pitch, origin, offsets = symmetry.lattice(units)
    assert pitch == (1000, 2000) and origin == (100, 50)
    assert {site: offset for site, offset in offsets.items() if offset != (0, 0)} == {(1, 2): (7, 0), (0, 1): (0, -3)}


@pytest.mark.parametrize("reverse", [False, True])
def test_lattice_of_one_row(reverse):
    # Steps of 1000, 1005 and 995 nm between neighbours; the steps over two and three sites settle the pitch
    units = row_units(["a", "b", "a", "b"], [0, 1000, 2005, 3000])
    if reverse:
        units.reverse()
    pitch, origin, offsets = symmetry.lattice(units)
    assert pitch == (1000, 0) and origin == (0, 0)
    assert offsets == {(0, 0): (0, 0), (0, 1): (0, 0), (0, 2): (5, 0), (0, 3): (0, 0)}


@pytest.mark.parametrize("reverse", [False, True])
def test_lattice_tie_still_fails(reverse):
    # One row step of 1000 nm and one of 995 nm tie, and the smaller is taken. The rule then names
    # (0, 1) rather than the moved unit at (1, 1), but it fails either way.
    units = [Unit("VG", 1000 * c - (5 if (r, c) == (1, 1) else 0), 1000.0 * r, "a", (4.0, 2.0)) for r in range(2) for c in range(2)]
    if reverse:
        units.reverse()
    pitch, _, offsets = symmetry.lattice(units)
    assert pitch == (995, 1000)
    assert {site: offset for site, offset in offsets.items() if offset != (0, 0)} == {(0, 1): (5, 0)}


@pytest.mark.parametrize("shift, fails", [(5, True), (-5, True), (4.999, False), (-4.999, False)])
def test_pitch_rule_at_the_grid_step(shift, fails):
    units = [Unit("VG", 1000 * c + (shift if (r, c) == (1, 2) else 0), 1000.0 * r, "a", (4.0, 2.0))
             for r in range(3) for c in range(4)]
    report = symmetry.Report("symmetry", "step")
    symmetry._kind(report, "VG", units, [["a"] * 4] * 3)
    assert bool(pitch_failures(report)) == fails, report.text()


def row_units(groups, xs):
    return [Unit("VG", x, 0.0, group) for group, x in zip(groups, xs)]


@pytest.mark.parametrize("reverse", [False, True])
def test_centroid_offsets_against_hand_calculation(reverse):
    # Sites at 0, 1000, 2000 and 3000 nm, centre 1500; a at 0 and 2000 sits 500 nm left, b at 1000 and 3000 500 nm right
    units = row_units(["a", "b", "a", "b"], [0, 1000, 2000, 3000])
    if reverse:
        units.reverse()
    assert symmetry.centroid_offsets(units) == {"a": (-500.0, 0.0), "b": (500.0, 0.0)}


@pytest.mark.parametrize("reverse", [False, True])
def test_unlike_units_fail(reverse):
    units = [Unit("VG", x, 0.0, group, size) for x, group, size in
             [(0, "a", (8.0, 10.0)), (1000, "b", (8.0, 10.0)), (2000, "b", (4.0, 10.0)), (3000, "a", (8.0, 10.0))]]
    if reverse:
        units.reverse()
    report = symmetry.Report("symmetry", "unlike")
    symmetry._kind(report, "VG", units, [["a", "b", "b", "a"]])
    assert report.failures[0] == "units on VG: the active units are not alike: 1 of 4 x 10 um; 3 of 8 x 10 um"


def test_dummies_have_no_centroid():
    units = row_units([DUMMY, "a", "a", DUMMY], [0, 1000, 2000, 3000])
    assert symmetry.centroid_offsets(units) == {"a": (0.0, 0.0)}


def test_two_units_on_one_site_fail():
    with pytest.raises(SymmetryError, match="share site"):
        symmetry.pattern(row_units(["a", "b"], [0, 100]))


def test_empty_site_fails():
    units = row_units(["a", "b"], [0, 1000]) + [Unit("VG", 0.0, 1000.0, "b")]
    with pytest.raises(SymmetryError, match="1 sites are empty"):
        symmetry.pattern(units)


def test_active_sites():
    assert symmetry.active(grid_of(["a b", "b a"])) == [["b", "a"], ["a", "b"]]
    assert symmetry.active([[DUMMY, DUMMY]]) == []


def test_dummies_among_active_sites_fail():
    grid = grid_of(["a b b a", "b a dummy b"])
    with pytest.raises(SymmetryError, match="1 dummies"):
        symmetry.ideal_error(grid)


@pytest.mark.parametrize("rows, owned", [
    (["a a", "b b"], [("row", 0, "b"), ("row", 1, "a")]),
    (["a b", "a b"], [("column", 0, "a"), ("column", 1, "b")]),
    (["a a a a a", "a a b a a", "a a a a a"], []),
    (["a a a", "a a a"], []),
])
def test_shareable_owned_lines(rows, owned):
    # In the third case b has one unit for three rows and five columns, so a owns its lines unavoidably
    assert symmetry.shareable_owned_lines(grid_of(rows)) == owned


@pytest.mark.parametrize("groups", [{"ref": 4, "up": 4}, {"ref": 4, "leg": 4, "dn": 4}, {"a": 2, "b": 2},
                                    {"a": 3, "b": 2, "c": 4}, {"a": 6, "b": 6, "c": 6, "d": 6}, {"c1": 38, "c2": 2},
                                    {"c1": 18, "c2": 2}, {"a": 4, "b": 2}, {"a": 5, "b": 4}, {"a": 8, "b": 4, "c": 4}])
def test_compiler_patterns_pass_the_pattern_rules(groups):
    grid = tiling.with_dummies(tiling.place(groups))
    assert symmetry.shareable_owned_lines(grid) == []
    found, best = symmetry.ideal_error(grid)
    assert found == pytest.approx(best)
