import json
import re
import shutil

import pytest

from conftest import CASES, ROOT
from buttress import datasheet
from buttress.datasheet import DatasheetError, Point

RUN = ROOT / "tests" / "fixtures" / "chargepump_run"
SOURCE = "doc/chargepump_datasheet.toml"
CORNERS = {"tt": {"name": "tt", "vdd": 3.3, "temp": 27}, "ss": {"name": "ss", "vdd": 3.0, "temp": 85}}
TYPICAL = {"corner": "tt", "conditions": {"vdd": "3.3", "temp": "27", "vlock": "1.65"}}


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A copy of the fixture run with its release record, from the project's root."""
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    shutil.copy(CASES / "release_record.toml", folder / "release.toml")
    return folder


def write(run, tmp_path):
    return datasheet.write(SOURCE, run, tmp_path / "sheet.rst", tmp_path / "pins.png", quiet=True).read_text()


def row_line(text, name, column):
    """One column of a row of a written list-table, counted from the row's first cell."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"   * - {name}:"))
    return lines[start + column].strip()[2:]


# THE WHOLE RUN

def test_fixture_run_gives_every_row(run, tmp_path):
    text = write(run, tmp_path)
    assert "at commit 0123456789ab (a clean tree)" in text
    for name in ("updn_mismatch_max", "supply_current", "switching_offset", "buffer_decay", "dummy_excursion"):
        assert f"   * - {name}:" in text
    assert (tmp_path / "pins.png").stat().st_size > 0
    # A bar would open a reStructuredText substitution
    assert "buffer_offset: largest \\|V(dummy) - V(VCTRL)\\| over the sweep" in text


def test_least_typical_greatest_match_the_values(run, tmp_path):
    text = write(run, tmp_path)
    # Read off values.csv: 0.023117812789 at ss 85 C 3.0 V is the least of the 45, 0.15395 at ff 85 C
    # 3.6 V the greatest, and tt 27 C 3.3 V reads 0.049377955553
    assert row_line(text, "updn_mismatch_max", 2) == "0.02312 (ss, 3.0 V, 85 C)"
    assert row_line(text, "updn_mismatch_max", 3) == "0.04938 (tt, 3.3 V, 27 C)"
    assert row_line(text, "updn_mismatch_max", 4) == "0.154 (ff, 3.6 V, 85 C)"
    assert row_line(text, "switching_offset", 3) == "-0.1289 (tt, 3.3 V, 27 C, VCTRL 1.65 V)"
    assert row_line(text, "switching_offset", 5) == "15"


def test_monte_carlo_typical_is_the_mean(run, tmp_path):
    text = write(run, tmp_path)
    # tt 3.0 V reads mean - 3 sigma = -1.71629 and mean + 3 sigma = 1.94450, so the mean is 0.11410
    assert row_line(text, "updn_mismatch_max_mc", 3) == "0.1141 (tt, 3.0 V, 27 C, mean of 40 samples)"
    assert row_line(text, "updn_mismatch_max_mc", 5) == "10, 40 samples each"
    assert "switching_offset_mc, a stretch row, is missed" in text


def test_pins_and_faults_are_listed(run, tmp_path):
    text = write(run, tmp_path)
    assert ".subckt chargepump UP UPB DN DNB IBIAS VCTRL EN VDD VSS" in text
    for port in ("UP", "UPB", "DN", "DNB", "IBIAS", "VCTRL", "EN", "VDD", "VSS"):
        assert re.search(rf"   \* - {port}\n     - Metal3\n", text), port
    assert "     - row buffer_ringing" in text
    assert "     - LVS of pump_up_array" in text


def test_note_sits_under_the_table_of_its_row(run, tmp_path):
    text = write(run, tmp_path)
    row = text.index("   * - supply_current:")
    note = text.index("supply_current and pump_current_budget are taken with EN high.")
    assert row < note < text.index("Own rows\n--------")
    assert text.count("taken with EN high") == 1


# BROKEN RUNS

def test_missing_table_fails(run, tmp_path):
    (run / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError, match="no spec table"):
        write(run, tmp_path)


def test_garbled_header_fails(run, tmp_path):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Least |", "| Lowest |", 1))
    with pytest.raises(DatasheetError, match="garbled header"):
        write(run, tmp_path)


def test_row_with_a_lost_cell_fails(run, tmp_path):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at most 100 | 11.636 |", "| at most 100 |", 1))
    with pytest.raises(DatasheetError, match="line 7: garbled row"):
        write(run, tmp_path)


def test_unknown_status_fails(run, tmp_path):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| met |", "| fine |", 1))
    with pytest.raises(DatasheetError, match="status 'fine' is not read"):
        write(run, tmp_path)


def test_row_missing_from_the_table_fails(run, tmp_path):
    table = run / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "second peak" not in line))
    with pytest.raises(DatasheetError, match="buffer_ringing is missing from the spec table"):
        write(run, tmp_path)


def test_row_missing_from_values_fails(run, tmp_path):
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("turn_on,")))
    with pytest.raises(DatasheetError, match="row turn_on is missing from values.csv"):
        write(run, tmp_path)


def test_missing_values_fail(run, tmp_path):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="no values"):
        write(run, tmp_path)


def test_garbled_value_fails(run, tmp_path):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.03086739417", "0.0308q", 1))
    with pytest.raises(DatasheetError, match="line 2: '0.0308q' is not a number"):
        write(run, tmp_path)


def test_schematic_value_fails(run, tmp_path):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.03086739417,%,layout", "0.03086739417,%,schematic", 1))
    with pytest.raises(DatasheetError, match="schematic netlist"):
        write(run, tmp_path)


def test_lost_monte_carlo_bound_fails(run, tmp_path):
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines(keepends=True)
    values.write_text("".join(line for line in lines if "1.9444979035779952" not in line))
    with pytest.raises(DatasheetError, match="1 values at 'tt vdd=3.0, 3sigma of 40 samples', expected 2"):
        write(run, tmp_path)


def with_note(tmp_path, note):
    source = (ROOT / SOURCE).read_text()
    head, tail = source.split("[[note]]", 1)
    path = tmp_path / "source.toml"
    path.write_text(head + note + "\n[[note]]" + tail)
    return path


def test_note_for_a_row_the_run_lacks_fails(run, tmp_path):
    source = with_note(tmp_path, '[[note]]\nrow = "no_such_row"\ntext = "a note"\n')
    with pytest.raises(DatasheetError, match="a note names no_such_row, which the run does not hold"):
        datasheet.write(source, run, tmp_path / "sheet.rst", tmp_path / "pins.png", quiet=True)


def test_note_without_text_fails(run, tmp_path):
    source = with_note(tmp_path, '[[note]]\nrow = "supply_current"\n')
    with pytest.raises(DatasheetError, match="a note needs a row and a text"):
        datasheet.write(source, run, tmp_path / "sheet.rst", tmp_path / "pins.png", quiet=True)


def test_failed_or_partial_run_fails(run, tmp_path):
    report = json.loads((run / "report.json").read_text())
    (run / "report.json").write_text(json.dumps(dict(report, verdict="OPEN")))
    with pytest.raises(DatasheetError, match="ended OPEN"):
        write(run, tmp_path)
    (run / "report.json").write_text(json.dumps(dict(report, not_run=["faults"])))
    with pytest.raises(DatasheetError, match="not whole"):
        write(run, tmp_path)


def test_run_without_its_record_fails(run, tmp_path):
    (run / "release.toml").unlink()
    with pytest.raises(DatasheetError, match="release.toml: no such file"):
        write(run, tmp_path)


# PICKING

def test_least_and_greatest_in_both_orders():
    values = [("tt", 1.5), ("ss", 2.5)]
    for order in (values, values[::-1]):
        least, typical, greatest, _ = datasheet.summarise("row", order, CORNERS, TYPICAL)
        assert (least[0], least[1].corner) == (1.5, "tt")
        assert (greatest[0], greatest[1].corner) == (2.5, "ss")
        assert typical[0] == 1.5


def test_typical_is_the_nearest_tt_point_in_both_orders():
    values = [("tt vlock=1.0", 4.0), ("tt vlock=1.65", 3.0), ("ss vlock=1.65", 1.0)]
    for order in (values, values[::-1]):
        _, typical, _, _ = datasheet.summarise("row", order, CORNERS, TYPICAL)
        assert typical[0] == 3.0
        assert typical[1].conditions["vlock"] == "1.65"


def test_monte_carlo_bounds_in_both_orders():
    values = [("tt vdd=3.0, 3sigma of 20 samples", -1.0), ("tt vdd=3.0, 3sigma of 20 samples", 3.0)]
    for order in (values, values[::-1]):
        least, typical, greatest, _ = datasheet.summarise("row", order, CORNERS, TYPICAL)
        assert (least[0], least[2]) == (-1.0, "low")
        assert (greatest[0], greatest[2]) == (3.0, "high")
        assert typical[0] == 1.0


def test_row_without_a_typical_corner_fails():
    with pytest.raises(DatasheetError, match="no value at the typical corner tt"):
        datasheet.summarise("row", [("ss", 1.0)], CORNERS, TYPICAL)


@pytest.mark.parametrize("where, message", [("nokit vdd=3.0", "names no corner"),
                                            ("tt vdd3.0", "garbled condition"),
                                            ("tt, 3sigma over 40", "is not read")])
def test_garbled_place_fails(where, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.parse_where(where, CORNERS)


def test_place_takes_the_corner_conditions():
    point = datasheet.parse_where("ss vlock=2.3", CORNERS)
    assert point == Point("ss", {"vdd": "3.0", "temp": "85", "vlock": "2.3"})
    labels = {"vdd": "{} V", "temp": "{} C", "vlock": "VCTRL {} V"}
    assert datasheet.describe(point, labels) == "ss, 3.0 V, 85 C, VCTRL 2.3 V"


def test_sweep_with_two_typical_values_in_one_cell_fails():
    values = [("tt vlock=1.0", 1.0), ("tt vlock=1.0", 2.0)]
    entries = [(value, datasheet.parse_where(where, CORNERS), "") for where, value in values]
    row = datasheet.Row("row", "about", "at most 5", "mV", "met", False, False, entries[0], entries[0],
                        entries[1], entries)
    sweep = {"title": "sweep", "lead": "lead", "across": "vlock", "rows": ["row"]}
    config = {"typical": TYPICAL}
    labels = {"vlock": "VCTRL {} V"}
    with pytest.raises(DatasheetError, match="two typical values at vlock=1.0"):
        datasheet._sweep(sweep, [row], config, labels)
    row.entries = entries[:1]
    assert "     - 1\n" in "\n".join(datasheet._sweep(sweep, [row], config, labels)) + "\n"


# LAYOUT AND NETLIST

def test_label_without_pin_shape_fails(tmp_path):
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=30, datatype=0))
    cell.add(gdstk.rectangle((1, 1), (2, 9), layer=30, datatype=2))
    cell.add(gdstk.Label("A", (1.5, 5), layer=30, texttype=25))
    cell.add(gdstk.Label("B", (5, 5), layer=30, texttype=25))
    library.write_gds(tmp_path / "block.gds")
    with pytest.raises(DatasheetError, match="the label B lies on no Metal3 pin shape"):
        datasheet.read_pins(tmp_path / "block.gds", ["A", "B"])
    outline, pins = datasheet.read_pins(tmp_path / "block.gds", ["A"])
    assert outline == (0, 0, 10, 10)
    assert pins == {"A": ("Metal3", 1, 1, 2, 9)}


def test_port_order_against_the_configuration(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt block A B VDD\n.ends\n")
    assert datasheet.subcircuit_line(netlist, "block", ["A", "B", "VDD"]) == ".subckt block A B VDD"
    with pytest.raises(DatasheetError, match="has ports B A VDD"):
        netlist.write_text(".subckt block B A VDD\n.ends\n")
        datasheet.subcircuit_line(netlist, "block", ["A", "B", "VDD"])


# COMMITTED COPY

def test_committed_copy_is_compared_below_the_run(tmp_path, capsys):
    built, committed = tmp_path / "built.rst", tmp_path / "committed.rst"
    built.write_text(f"run of today\n{datasheet.RUN_END}\nrow 1.5\n")
    committed.write_text(f"run of yesterday\n{datasheet.RUN_END}\nrow 1.5\n")
    assert datasheet.compare(built, committed) == 0
    committed.write_text(f"run of yesterday\n{datasheet.RUN_END}\nrow 1.6\n")
    assert datasheet.compare(built, committed) == 1
    assert "committed: row 1.6" in capsys.readouterr().out
    committed.write_text("row 1.5\n")
    with pytest.raises(DatasheetError, match="no line"):
        datasheet.compare(built, committed)


# EXAMPLE DECK

def test_example_deck_step_matches_the_hand_value(tmp_path, kit_env):
    from buttress.devices import spice

    deck = (ROOT / "doc" / "chargepump_example.sp").read_text().replace("../build/", f"{ROOT}/build/")
    output = spice.run(deck, tmp_path, "example")
    step = float(re.search(r"^step_mv = (\S+)", output, re.MULTILINE).group(1))
    # 2 uA for 1 us into 45 pF + 5 pF is 40 mV
    assert step == pytest.approx(40.0, rel=0.05)
