import pytest

from buttress.chargepump import plot
from buttress.devices.spice import SpiceError

from conftest import ROOT

BENCH = (ROOT / "benches" / "pump_currents.sp").read_text()
CURVES = " v-sweep         up_current      idn             mismatch\n 8.0e-01 2.0e-06 2.0e-06 0.0\n 8.1e-01 2.1e-06 2.0e-06 4.878\n"


def test_deck_takes_the_corner_and_the_built_netlists():
    deck = plot.deck(BENCH, {"name": "ss", "process": "ss", "vdd": 3.0, "temp": 85, "res": "wcs", "cap": "bcs"}, ROOT)
    assert ".lib cornerMOShv.lib mos_ss" in deck
    assert ".lib cornerRES.lib res_wcs" in deck
    assert ".lib cornerCAP.lib cap_bcs" in deck
    assert ".temp 85" in deck and ".param vdd=3.0" in deck
    assert f".include {ROOT}/build/chargepump/chargepump.spice" in deck
    typical = plot.deck(BENCH, {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}, ROOT)
    assert ".lib cornerRES.lib res_typ" in typical
    assert ".lib cornerCAP.lib cap_typ" in typical


def test_deck_without_a_supply_parameter_fails():
    with pytest.raises(SpiceError, match="no .param vdd"):
        plot.deck(BENCH.replace(".param vdd=3.3", ""), {"process": "tt", "vdd": 3.3, "temp": 27}, ROOT)


def test_corners_of_the_limits():
    names = [corner["name"] for corner in plot.corners(ROOT / "signoff" / "chargepump.limits.toml")]
    assert names == ["tt", "ss", "ff", "sf", "fs"]


def test_missing_or_empty_limits_fail(tmp_path):
    with pytest.raises(SpiceError, match="no such file"):
        plot.corners(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text('kind = "analog"\n')
    with pytest.raises(SpiceError, match="no \\[\\[corner\\]\\]"):
        plot.corners(tmp_path / "empty.toml")


def test_curves_are_read(tmp_path):
    (tmp_path / "pump_currents.txt").write_text(CURVES)
    data = plot.curves(tmp_path)
    assert list(data["vctrl"]) == [0.8, 0.81]
    assert data["mismatch"][1] == 4.878


@pytest.mark.parametrize("text, message", [
    (None, "wrote no curves"),
    (CURVES.replace("idn", "down"), "unexpected columns"),
    (CURVES.replace("4.878", "4.8x8"), "garbled values"),
    (CURVES.replace(" 0.0\n", "\n"), "garbled"),
    (CURVES.split("\n")[0] + "\n", "garbled table"),
])
def test_missing_or_garbled_curves_fail(tmp_path, text, message):
    if text is not None:
        (tmp_path / "pump_currents.txt").write_text(text)
    with pytest.raises(SpiceError, match=message):
        plot.curves(tmp_path)
