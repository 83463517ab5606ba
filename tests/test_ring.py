import pytest

from buttress import cli
from buttress.arrays import extract, layout, ring, spec

from cases import edits, mim_array
from conftest import CASES

SMALL = {"source": {"w": 4.0, "l": 2.0}, "cascode": {"w": 4.0, "l": 0.5}, "groups": {"a": 2, "b": 2}}


def small(tmp_path, device="pmos"):
    array = spec.array_spec(f"small_{device}", {"device": device, "supply": {"pmos": "VDD", "nmos": "VSS"}[device]} | SMALL)
    layout.build(array, tmp_path)
    return tmp_path / f"{array.name}.gds"


@pytest.mark.parametrize("device, supply", [("pmos", "VDD"), ("nmos", "VSS")])
def test_compiled_ring_is_closed_and_tied(kit_env, tmp_path, device, supply):
    report = ring.check(extract.extract(small(tmp_path, device)), "small")
    assert report.passed, report.text()

    # 4 x 4 sites, each a source and a cascode gate
    assert any(f"on {supply}, 4 holes, encloses 32 of 32 units" in line for line in report.lines), report.text()


@pytest.mark.parametrize("row", [0, 2])
def test_ring_with_a_gap_fails(kit_env, tmp_path, row):
    edits.open_ring(small(tmp_path), tmp_path / "open.gds", row)
    report = ring.check(extract.extract(tmp_path / "open.gds", "small_pmos"), "open")
    assert not report.passed

    # The gap opens one row's hole to the outside, and that row holds four sites of two gates each
    assert any("the guard ring is open or missing" in failure and "8 lie in no ring at all" in failure
               for failure in report.failures), report.text()
    assert any("3 holes, encloses 24 of 32 units" in line for line in report.lines), report.text()


def test_mim_array_ring(kit_env, tmp_path):
    mim_array.write(tmp_path / "mim.gds", [["c1", "c2"], ["c2", "c1"]])
    report = ring.check(extract.extract(tmp_path / "mim.gds"), "mim")
    assert report.passed, report.text()
    assert any("on VSS, 1 holes, encloses 4 of 4 units" in line for line in report.lines), report.text()


def test_missing_ring_fails(kit_env, tmp_path):
    mim_array.write(tmp_path / "mim.gds", [["c1", "c2"], ["c2", "c1"]], ring=False)
    report = ring.check(extract.extract(tmp_path / "mim.gds"), "mim")
    assert not report.passed
    assert any("no tap diffusion at all" in failure for failure in report.failures)


def test_untied_ring_fails(kit_env, tmp_path):
    mim_array.write(tmp_path / "mim.gds", [["c1", "c2"], ["c2", "c1"]])
    edits.drop_label(tmp_path / "mim.gds", tmp_path / "untied.gds", "VSS")
    report = ring.check(extract.extract(tmp_path / "untied.gds"), "mim")
    assert not report.passed
    assert any("is tied to no port" in failure for failure in report.failures), report.text()


def test_empty_gds_fails(kit_env, tmp_path):
    edits.empty(tmp_path / "empty.gds")
    report = ring.check(extract.extract(tmp_path / "empty.gds"), "empty")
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
