import klayout.db as db
import pytest

from buttress import cli
from buttress.arrays import extract, layout, ring, spec, symmetry
from buttress.arrays.extract import ExtractError, Unit

from cases import edits, mim_array
from conftest import CASES, ROOT

SMALL = {"source": {"w": 4.0, "l": 2.0}, "cascode": {"w": 4.0, "l": 0.5}, "groups": {"a": 2, "b": 2}}


def small(tmp_path, device="pmos"):
    array = spec.array_spec(f"small_{device}", {"device": device, "supply": {"pmos": "VDD", "nmos": "VSS"}[device]} | SMALL)
    layout.build(array, tmp_path)
    return tmp_path / f"{array.name}.gds"


@pytest.mark.parametrize("device, supply", [("pmos", "VDD"), ("nmos", "VSS")])
def test_compiled_ring_is_closed_and_tied(kit_env, tmp_path, device, supply):
    report = ring.check(extract.extract(small(tmp_path, device)), "small", supply)
    assert report.passed, report.text()

    # 4 x 4 sites, each a source and a cascode gate
    assert any(f"on {supply}, 4 holes, encloses 32 of 32 units" in line for line in report.lines), report.text()


@pytest.mark.parametrize("row", [0, 2])
def test_ring_with_a_gap_fails(kit_env, tmp_path, row):
    edits.open_ring(small(tmp_path), tmp_path / "open.gds", row)
    report = ring.check(extract.extract(tmp_path / "open.gds", "small_pmos"), "open", "VDD")
    assert not report.passed

    # The gap opens one row's hole to the outside, and that row holds four sites of two gates each
    assert any("the guard ring is open or missing" in failure and "8 lie in no ring at all" in failure
               for failure in report.failures), report.text()
    assert any("3 holes, encloses 24 of 32 units" in line for line in report.lines), report.text()


def test_mim_array_ring(kit_env, tmp_path):
    mim_array.write(tmp_path / "mim.gds", [["c1", "c2"], ["c2", "c1"]])
    report = ring.check(extract.extract(tmp_path / "mim.gds"), "mim", "VSS")
    assert report.passed, report.text()
    assert "MIM units need a ring of ptap" in report.lines
    assert any("ptap ring 0" in line and "on VSS, 1 holes, encloses 4 of 4 units" in line for line in report.lines), report.text()


def test_missing_ring_fails(kit_env, tmp_path):
    mim_array.write(tmp_path / "mim.gds", [["c1", "c2"], ["c2", "c1"]], ring=False)
    report = ring.check(extract.extract(tmp_path / "mim.gds"), "mim", "VSS")
    assert not report.passed
    assert any("no tap diffusion at all" in failure for failure in report.failures)


def test_untied_ring_fails(kit_env, tmp_path):
    mim_array.write(tmp_path / "mim.gds", [["c1", "c2"], ["c2", "c1"]])
    edits.drop_label(tmp_path / "mim.gds", tmp_path / "untied.gds", "VSS")
    report = ring.check(extract.extract(tmp_path / "untied.gds"), "mim", "VSS")
    assert not report.passed
    assert any("is tied to no port" in failure for failure in report.failures), report.text()


def test_empty_gds_fails(kit_env, tmp_path):
    edits.empty(tmp_path / "empty.gds")
    report = ring.check(extract.extract(tmp_path / "empty.gds"), "empty", "VSS")
    assert not report.passed
    assert any("no unit found" in failure for failure in report.failures)


def test_command_line(kit_env, tmp_path, capsys):
    cases = tmp_path / "cases.toml"
    cases.write_text((CASES / "small_pmos_array.toml").read_text())
    assert cli.main(["arrays", str(cases), "--out", str(tmp_path)]) == 0
    assert cli.main(["check", str(cases), "--gds-dir", str(tmp_path)]) == 0
    assert "small_pmos_array guard ring: PASS" in capsys.readouterr().out

    edits.open_ring(tmp_path / "small_pmos_array.gds", tmp_path / "open.gds", 1)
    (tmp_path / "open.gds").replace(tmp_path / "small_pmos_array.gds")
    assert cli.main(["check", str(cases), "--gds-dir", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "small_pmos_array symmetry: PASS" in printed
    assert "small_pmos_array guard ring: FAIL the guard ring is open or missing" in printed


def test_command_line_unknown_array_fails(tmp_path, capsys):
    assert cli.main(["check", str(CASES / "small_pmos_array.toml"), "--gds-dir", str(tmp_path), "--only", "absent_array"]) == 1
    assert "no array ['absent_array']" in capsys.readouterr().err


# THE PUMP ARRAYS
# Each case edits a copy of the array that the compiler draws from the project's own spec.

@pytest.mark.parametrize("name, tap", [("pump_dn_array", "ptap"), ("pump_up_array", "ntap")])
def test_compiled_pump_arrays_pass(kit_env, tmp_path, name, tap):
    gds, array = edits.compiled(tmp_path, name)
    report = ring.check(extract.extract(gds, name, array.supply), name, array.supply)
    assert report.passed, report.text()
    assert any(line.startswith(f"{tap} ring 0 ") and f"on {array.supply}," in line for line in report.lines), report.text()


def test_ntap_ring_around_nmos_fails(kit_env, tmp_path):
    gds, array = edits.compiled(tmp_path, "pump_dn_array")
    edits.ntap_ring(gds, tmp_path / "ntap.gds")
    found = extract.extract(tmp_path / "ntap.gds", array.name, array.supply)
    report = ring.check(found, array.name, array.supply)
    assert not report.passed

    # The ring is closed and tied to VSS, and the type is its only fault
    assert any(line.startswith("ntap ring 0 ") and "on VSS, 1 holes, encloses 128 of 128 units" in line
               for line in report.lines), report.text()
    assert report.failures == ["the guard ring is ntap, and NMOS units need ptap: no closed ptap ring encloses all 128 units"]
    assert symmetry.check(found, array.placement(), array.name).passed


def test_ntap_ring_around_pmos_passes(kit_env, tmp_path):
    # The same edit on pump_up_array leaves it an ntap ring around PMOS units, which passes
    gds, array = edits.compiled(tmp_path, "pump_up_array")
    edits.ntap_ring(gds, tmp_path / "ntap.gds")
    report = ring.check(extract.extract(tmp_path / "ntap.gds", array.name, array.supply), array.name, array.supply)
    assert report.passed, report.text()


@pytest.mark.parametrize("devices", [["NMOS", "PMOS"], ["PMOS", "NMOS"], ["MIM", "NMOS"]])
def test_mixed_units_fail(devices):
    units = [Unit("VG", 1000.0 * index, 0.0, "a", (4.0, 2.0), device) for index, device in enumerate(devices)]
    found = extract.Extraction(None, "mixed", units, ["A", "VSS"], ["VSS"], db.Region(db.Box(0, 0, 10, 10)), [], 1.0)
    report = ring.check(found, "mixed", "VSS")
    assert report.failures == [f"the units mix {' and '.join(sorted(devices))}, so no one type of guard ring fits them"]


def test_ring_off_the_supply_fails(kit_env, tmp_path):
    gds, array = edits.compiled(tmp_path, "pump_dn_array")
    edits.retie_ring(gds, tmp_path / "retied.gds", "VDD")

    # Without the declared supply, VSS reaches no tap and reads as a group port of every unit
    with pytest.raises(ExtractError, match="reaches the ports"):
        extract.extract(tmp_path / "retied.gds", array.name)

    found = extract.extract(tmp_path / "retied.gds", array.name, array.supply)
    assert symmetry.check(found, array.placement(), array.name).passed
    report = ring.check(found, array.name, array.supply)
    assert len(report.failures) == 1 and report.failures[0].endswith("is on VDD, not on the array's supply VSS"), report.text()


def test_command_line_ring_off_the_supply(kit_env, tmp_path, capsys):
    gds, _ = edits.compiled(tmp_path, "pump_dn_array")
    edits.retie_ring(gds, tmp_path / "retied.gds", "VDD")
    (tmp_path / "retied.gds").replace(gds)
    assert cli.main(["check", str(ROOT / "sizing" / "pump_arrays.toml"), "--gds-dir", str(tmp_path), "--only", "pump_dn_array"]) == 1
    printed = capsys.readouterr()
    assert printed.err == ""
    assert "pump_dn_array symmetry: PASS" in printed.out
    assert "is on VDD, not on the array's supply VSS" in printed.out


@pytest.mark.parametrize("supply, says", [(None, "no supply was given"), ("", "must be a net name, not ''"),
                                          ("V SS", "must be a net name, not 'V SS'"), (5, "must be a net name, not 5"),
                                          ("VDD", "supply VDD is no labelled net of the GDS")])
def test_missing_or_garbled_supply_fails(kit_env, tmp_path, supply, says):
    report = ring.check(extract.extract(small(tmp_path, "nmos")), "small", supply)
    assert not report.passed
    assert any(says in failure for failure in report.failures), report.text()


@pytest.mark.parametrize("supply", ["", "V SS", 5, ["VSS"]])
def test_extraction_refuses_a_garbled_supply(kit_env, tmp_path, supply):
    with pytest.raises(ExtractError, match="must be a net name"):
        extract.extract(small(tmp_path, "nmos"), None, supply)
