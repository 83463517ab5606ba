import math

import numpy as np
import pytest

from buttress.devices.table import Table, TableError, Tables
from buttress.files import read_toml
from buttress.sizing import accuracy, pump
from buttress.sizing.accuracy import AccuracyError
from buttress.sizing.pump import SizingError

from conftest import ROOT
from test_devices import ekv_arrays

QUANTITIES = ["up_current_ua", "dn_current_ua", "mismatch_sigma_pct", "supply_current_ua"]
PREDICTED = {"up_current_ua": 2.0, "dn_current_ua": 2.0, "mismatch_sigma_pct": 0.66, "supply_current_ua": 9.7}


# PREDICTION CHECK

@pytest.mark.parametrize("ratio, passes", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
@pytest.mark.parametrize("name", QUANTITIES)
def test_ratio_at_the_bound(name, ratio, passes):
    measured = dict(PREDICTED, **{name: PREDICTED[name] * ratio})
    passed, lines = accuracy.compare(PREDICTED, measured, 1.5, QUANTITIES)
    assert passed is passes
    assert f"ratio {ratio:.3f}" in "\n".join(lines)


def test_locked_accuracy_settings_read():
    settings = accuracy.read_settings(ROOT / "sizing" / "accuracy.toml")
    assert settings["samples"] == 40 and settings["max_ratio"] == 1.5
    assert settings["quantities"] == QUANTITIES


def test_prediction_missing_from_the_file_fails(tmp_path):
    path = tmp_path / "predictions.toml"
    path.write_text("up_current_ua = 2.0\ndn_current_ua = 2.0\nsupply_current_ua = 9.7\n")
    with pytest.raises(AccuracyError, match="no prediction of mismatch_sigma_pct"):
        accuracy.read_predictions(path, QUANTITIES)


@pytest.mark.parametrize("text, message", [
    ("up_current_ua = ", "not valid TOML"),
    ('up_current_ua = "2"\ndn_current_ua = 2\nmismatch_sigma_pct = 1\nsupply_current_ua = 9\n', "is not a positive number"),
    ("up_current_ua = 0\ndn_current_ua = 2\nmismatch_sigma_pct = 1\nsupply_current_ua = 9\n", "is not a positive number"),
])
def test_garbled_predictions_fail(tmp_path, text, message):
    path = tmp_path / "predictions.toml"
    path.write_text(text)
    with pytest.raises(AccuracyError, match=message):
        accuracy.read_predictions(path, QUANTITIES)


def test_missing_predictions_file_fails(tmp_path):
    with pytest.raises(AccuracyError, match="no such file"):
        accuracy.read_predictions(tmp_path / "none.toml", QUANTITIES)


@pytest.mark.parametrize("text, message", [
    ("max_ratio = 1.5\nquantities = []\n", "no samples"),
    ("samples = 39\nmax_ratio = 1.5\nquantities = [\"up_current_ua\"]\n", "at least 40"),
    ("samples = 40\nmax_ratio = 1.0\nquantities = [\"up_current_ua\"]\n", "above 1"),
    ("samples = 40\nmax_ratio = 1.5\nquantities = []\n", "at least one figure"),
    ("samples = 40\nmax_ratio = 1.5\nquantities = [\"phase_ns\"]\n", "no Monte Carlo figure for phase_ns"),
])
def test_garbled_accuracy_settings_fail(tmp_path, text, message):
    path = tmp_path / "accuracy.toml"
    path.write_text(text)
    with pytest.raises(AccuracyError, match=message):
        accuracy.read_settings(path)


def test_nothing_to_compare_fails():
    with pytest.raises(AccuracyError, match="no quantity"):
        accuracy.compare(PREDICTED, PREDICTED, 1.5, [])


def test_monte_carlo_figures_by_hand():
    samples = [{"iup_ua": 2.02, "idn_ua": 1.98, "idd_ua": 9.6}, {"iup_ua": 1.99, "idn_ua": 2.01, "idd_ua": 9.8},
               {"iup_ua": 2.00, "idn_ua": 2.00, "idd_ua": 9.7}]
    mismatch = [100 * 0.04 / 2.0, 100 * -0.02 / 2.0, 0.0]
    measured = accuracy.measure(samples)
    assert measured["up_current_ua"] == pytest.approx(2.0033333)
    assert measured["dn_current_ua"] == pytest.approx(1.9966667)
    assert measured["supply_current_ua"] == pytest.approx(9.7)
    assert measured["mismatch_sigma_pct"] == pytest.approx(float(np.std(mismatch, ddof=1)))


def test_identical_draws_fail():
    sample = {"iup_ua": 2.01, "idn_ua": 1.99, "idd_ua": 9.7}
    with pytest.raises(AccuracyError, match="not all different"):
        accuracy.measure([sample, dict(sample)])


def test_deck_takes_the_seed_and_the_mismatch_models():
    text = (ROOT / "benches" / "pump_prediction.sp").read_text()
    deck = accuracy.deck(text, 9007, ROOT)
    assert "setseed 9007" in deck and "setseed 1\n" not in deck
    assert ".lib cornerMOShv.lib mos_tt_mismatch" in deck
    assert ".lib cornerCAP.lib cap_typ" in deck   # the pump's MIM capacitors
    with pytest.raises(AccuracyError, match="setseed 0"):
        accuracy.deck(text, 0, ROOT)
    with pytest.raises(AccuracyError, match="no setseed line"):
        accuracy.deck(text.replace("setseed 1", ""), 5, ROOT)


@pytest.mark.parametrize("output, message", [
    ("iup_ua = 2.0\nidn_ua = 2.0\n", "printed no idd_ua"),
    ("iup_ua = 2.0\nidn_ua = 2,0\nidd_ua = 9.7\n", "garbled ngspice line"),
])
def test_missing_or_garbled_bench_output_fails(output, message):
    with pytest.raises(AccuracyError, match=message):
        accuracy.figures(output)


# SIZING

@pytest.mark.parametrize("values, expected", [
    ([(0.18, "ss, 85 C"), (0.15, "tt, 27 C")], (0.18, "ss, 85 C")),
    ([(0.15, "tt, 27 C"), (0.18, "ss, 85 C")], (0.18, "ss, 85 C")),
])
def test_worst_corner_in_both_orders(values, expected):
    assert pump.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        pump.worst([])


def test_group_areas_by_hand():
    # Two NMOS groups of k = 0.1 in three-group arrays, PMOS k = 0.05 in two-group arrays
    k = {"nmos": 0.1, "pmos": 0.05}
    counts = {"nmos": 3, "pmos": 2}
    sigma = 0.005
    areas = pump.group_areas(k, counts, sigma)
    assert sum(k[d] ** 2 / areas[d] for d in k) == pytest.approx(sigma**2)

    # Least total gate: moving area from one device to the other at the same sigma costs more
    total = sum(counts[d] * areas[d] for d in k)
    for scale in (0.9, 1.1):
        nmos = areas["nmos"] * scale
        pmos = k["pmos"] ** 2 / (sigma**2 - k["nmos"] ** 2 / nmos)
        assert counts["nmos"] * nmos + counts["pmos"] * pmos > total

    # Closed form: A = k / sqrt(groups) * sum(k sqrt(groups)) / sigma^2
    assert areas["nmos"] == pytest.approx(0.1 / math.sqrt(3) * (0.1 * math.sqrt(3) + 0.05 * math.sqrt(2)) / sigma**2)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_predicted_pair_sigma_by_hand(device):
    pair = read_toml(ROOT / "sizing" / "predictions.toml", ValueError)["pairs"][device]
    area = pair["width_um"] * pair["length_um"] * pair["units"]
    hand = math.sqrt((pair["gm_id"] * pair["a_vt_mv_um"] * 1e-3) ** 2 + (pair["a_beta_pct_um"] * 1e-2) ** 2)
    hand = 100 * hand / math.sqrt(area)
    assert pair["sigma_pct"] == pytest.approx(hand, rel=0.05)


def test_prediction_sums_the_pairs():
    predictions = read_toml(ROOT / "sizing" / "predictions.toml", ValueError)
    pairs = predictions["pairs"]
    assert predictions["mismatch_sigma_pct"] == pytest.approx(
        math.hypot(pairs["nmos"]["sigma_pct"], pairs["pmos"]["sigma_pct"]), rel=1e-4)


def test_unit_shape_holds_the_area():
    table = Table(ekv_arrays())
    choices = {"largest_length_um": 8.0, "grid_um": 0.05}
    width, length = pump.unit_shape(table, 15.0, 1.0, 20.0, 0.6, choices)
    assert width * length == pytest.approx(20.0, rel=0.05)
    assert pump.unit_shape(table, 15.0, 1.0, 1e5, 0.6, choices) is None


def synthetic_tables(folder, labels):
    arrays = ekv_arrays()
    for label in labels:
        np.savez(folder / f"nmos_{label}.npz", **arrays)
    return Tables(folder)


def saturating_table(extra=0.0):
    """The EKV table with Vdsat = 2 / (gm/ID), plus extra volts for a slow corner."""
    arrays = ekv_arrays()
    arrays["vdsat"] = 2 * arrays["id"] / arrays["gm"] + extra
    return Table(arrays)


@pytest.mark.parametrize("order", [["ss_85", "tt_27"], ["tt_27", "ss_85"]])
def test_least_gm_id_takes_the_worst_corner_in_both_orders(tmp_path, monkeypatch, order):
    # Alone, tt needs gm/ID of 2 / 0.16 = 12.5, so 15; ss saturates 50 mV later and needs 18.2, so 20
    tables = synthetic_tables(tmp_path, ["tt_27"])
    typical, slow = saturating_table(), saturating_table(0.05)
    monkeypatch.setattr(tables, "get", lambda device, corner, temperature: typical)
    found = {"tt_27": ("tt, 27 C", typical), "ss_85": ("ss, 85 C", slow)}
    candidates = [5.0, 10.0, 15.0, 20.0, 25.0]

    monkeypatch.setattr(pump, "corners", lambda tables, device: [found["tt_27"]])
    assert pump.least_gm_id(tables, "nmos", 2.0, 0.6, 0.0, 0.16, candidates, pump.Log(), "source")[0] == 15.0

    monkeypatch.setattr(pump, "corners", lambda tables, device: [found[label] for label in order])
    log = pump.Log()
    assert pump.least_gm_id(tables, "nmos", 2.0, 0.6, 0.0, 0.16, candidates, log, "source")[0] == 20.0
    assert "at ss, 85 C" in log.text()


def test_no_gm_id_within_the_headroom_fails(tmp_path):
    tables = synthetic_tables(tmp_path, ["tt_27"])
    with pytest.raises(SizingError, match="no gm/ID"):
        pump.least_gm_id(tables, "nmos", 2.0, 0.6, 0.0, 0.001, [5.0, 10.0], pump.Log(), "source")


def test_garbled_table_fails_the_sizing(tmp_path):
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / "nmos_tt_27.npz").write_bytes(b"not a table")
    fit = tmp_path / "pelgrom.json"
    fit.write_text('{"nmos": {"a_vt_mv_um": 10, "a_beta_pct_um": 0.6, "edge_nm": 5}, '
                   '"pmos": {"a_vt_mv_um": 6.5, "a_beta_pct_um": 0.5, "edge_nm": 4}}')
    targets = pump.read_targets(ROOT / "sizing" / "pump_targets.toml")
    with pytest.raises(TableError, match="not a table"):
        pump.size(targets, tmp_path / "tables", fit)


def test_missing_target_fails(tmp_path):
    text = (ROOT / "sizing" / "pump_targets.toml").read_text().replace("icp_ua = 2.0\n", "")
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match="lacks icp_ua"):
        pump.read_targets(path)
