import pytest

from conftest import CASES, ROOT
from buttress.devices.table import Tables
from buttress.sizing import logic
from buttress.sizing.pump import SizingError

TARGETS = ROOT / "sizing" / "logic_targets.toml"
TABLES = ROOT / "build" / "devices" / "tables"
HALF = 1.65


@pytest.fixture(scope="module")
def sized():
    if not TABLES.is_dir():
        pytest.fail("no gm/ID tables in build/devices (run make devices)")
    return logic.size(logic.read_targets(TARGETS), TABLES)


def thresholds(*offsets_mv):
    names = [f"{cell} {pin}" for cell, pin in logic.GATE_INPUTS]
    return {name: HALF + offset / 1000 for name, offset in zip(names, offsets_mv)}


# LIMIT
@pytest.mark.parametrize("offset", [101, -101])
def test_threshold_just_past_the_limit_fails(offset):
    with pytest.raises(SizingError, match="outside the 100 mV limit"):
        logic.check_thresholds(thresholds(0, offset, 0, 0, 0), 3.3, 100)


@pytest.mark.parametrize("offset", [99, -99])
def test_threshold_just_inside_the_limit_passes(offset):
    name, found = logic.check_thresholds(thresholds(0, 0, offset, 0, 0), 3.3, 100)
    assert name == "nand2 B" and found == pytest.approx(offset)


@pytest.mark.parametrize("first, second, worst", [(-60, 80, "nor2 A"), (80, -60, "nand2 B")])
def test_worst_threshold_in_both_orders(first, second, worst):
    name, _ = logic.check_thresholds(thresholds(0, 0, first, second, 0), 3.3, 100)
    assert name == worst


def test_no_thresholds_fail():
    with pytest.raises(SizingError, match="no switching threshold"):
        logic.check_thresholds({}, 3.3, 100)


# TARGETS
def test_targets_without_a_key_fail(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text("\n".join(line for line in TARGETS.read_text().splitlines()
                              if not line.startswith("threshold_limit_mv")))
    with pytest.raises(SizingError, match="lacks threshold_limit_mv"):
        logic.read_targets(path)


def test_garbled_targets_fail():
    with pytest.raises(SizingError, match="not valid TOML"):
        logic.read_targets(CASES / "garbled.toml")


def test_width_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text(TARGETS.read_text().replace("inv_n_width_um = 0.3", 'inv_n_width_um = "0.3"'))
    with pytest.raises(SizingError, match="inv_n_width_um"):
        logic.read_targets(path)


# SIZING FROM THE TABLES
def test_sized_thresholds_within_the_limit(sized):
    assert sized["ratio"] == pytest.approx(3.09, abs=0.05)
    for name, value in sized["thresholds"].items():
        assert abs(value - HALF) <= 0.1, name
    sizes = sized["sizes"]
    assert sizes["nand_p"]["w"] == sizes["inv_p"]["w"] and sizes["nor_n"]["w"] == sizes["inv_n"]["w"]
    assert sizes["inv_n"]["l"] == 0.45 and sizes["inv_p"]["l"] == 0.4


def test_committed_sizes_are_the_sized_ones(sized, tmp_path):
    written = logic.write(sized, tmp_path / "logic_cells.toml").read_text()
    assert written == (ROOT / "sizing" / "logic_cells.toml").read_text()


def test_limit_just_below_the_worst_threshold_fails(sized):
    _, worst = logic.check_thresholds(sized["thresholds"], 3.3, 100)
    logic.check_thresholds(sized["thresholds"], 3.3, abs(worst) + 1)
    with pytest.raises(SizingError, match="outside"):
        logic.check_thresholds(sized["thresholds"], 3.3, abs(worst) - 1)


def test_stack_inputs_straddle_half_supply(sized):
    found = sized["thresholds"]
    # The input at the output end of a stack switches higher in both gates
    assert found["nand2 A"] > HALF > found["nand2 B"]
    assert found["nor2 A"] > HALF > found["nor2 B"]


def test_doubled_pmos_moves_the_threshold_up(sized):
    targets = logic.read_targets(TARGETS)
    devices = logic.Devices(Tables(TABLES), "tt", 27, targets["length_um"])
    sizes = dict(sized["sizes"], inv_p=dict(sized["sizes"]["inv_p"], w=2 * sized["sizes"]["inv_p"]["w"]))
    moved = logic.thresholds(devices, sizes, 3.3, ["inv"])["inv A"]
    assert 0.15 < moved - sized["thresholds"]["inv A"] < 0.25


# DIRECT OPERATING POINT
def direct_output(values):
    return "\n".join(f"{name.replace(' ', '_').lower()}              =  {value:.6e}" for name, value in values.items())


def test_direct_output_is_read():
    values = thresholds(10, 60, -40, 50, -50)
    assert logic.read_direct(direct_output(values)) == pytest.approx(values)


def test_direct_output_missing_a_value_fails():
    values = thresholds(10, 60, -40, 50, -50)
    text = "\n".join(line for line in direct_output(values).splitlines() if not line.startswith("nor2_b"))
    with pytest.raises(SizingError, match="0 values of nor2_b"):
        logic.read_direct(text)


def test_direct_output_garbled_fails():
    text = direct_output(thresholds(0, 0, 0, 0, 0)).replace("inv_a              =  1.650000e+00", "inv_a = failed")
    with pytest.raises(SizingError, match="inv_a"):
        logic.read_direct(text)


def test_direct_output_twice_fails():
    text = direct_output(thresholds(0, 0, 0, 0, 0))
    with pytest.raises(SizingError, match="2 values of inv_a"):
        logic.read_direct(text + "\n" + text.splitlines()[0])


@pytest.mark.parametrize("difference, fails", [(39, False), (41, True), (-41, True)])
def test_tables_against_direct_agreement(difference, fails):
    predicted = thresholds(0, 20, -20, 30, -30)
    direct = dict(predicted, **{"nor2 B": predicted["nor2 B"] - difference / 1000})
    if fails:
        with pytest.raises(SizingError, match="nor2 B: the tables' threshold"):
            logic.compare(predicted, direct, 3.3, 100, 40)
    else:
        logic.compare(predicted, direct, 3.3, 100, 40)


def test_direct_threshold_past_the_limit_fails_even_where_the_tables_agree():
    predicted = thresholds(0, 0, 0, 0, 120)
    with pytest.raises(SizingError, match="outside the 100 mV limit"):
        logic.compare(predicted, dict(predicted), 3.3, 100, 40)


def test_swapped_ratio_is_caught():
    # A direct run of a netlist with its PMOS widths doubled reads about 200 mV higher
    predicted = thresholds(0, 0, 0, 0, 0)
    direct = {name: value + 0.2 for name, value in predicted.items()}
    with pytest.raises(SizingError):
        logic.compare(predicted, direct, 3.3, 100, 40)


def test_direct_deck_names_every_input(tmp_path):
    for cell in ("inv", "nand2", "nor2"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    deck = logic.direct_deck(tmp_path, 3.3, "tt", 27)
    for name in ("inv_a", "nand2_a", "nand2_b", "nor2_a", "nor2_b"):
        assert f"meas dc {name} when" in deck
    assert "x1 in vdd y1 vdd 0 nand2" in deck and "x4 0 in y4 vdd 0 nor2" in deck


def test_direct_deck_without_a_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="no such netlist"):
        logic.direct_deck(tmp_path, 3.3, "tt", 27)


def test_gate_above_the_table_fails_rather_than_reading_off():
    targets = logic.read_targets(TARGETS)
    devices = logic.Devices(Tables(TABLES), "tt", 27, targets["length_um"])
    assert devices.current("nmos", 0.0, 1.0) == 0.0
    with pytest.raises(SizingError, match="above the table"):
        devices.current("nmos", 3.7, 1.0)
