import math
import os
import re
import stat
from pathlib import Path

import numpy as np
import pytest

from buttress import cli, kit
from buttress.devices import check, pelgrom, settings, spice, sweep, table
from buttress.devices.check import Result
from buttress.devices.pelgrom import FitError
from buttress.devices.settings import SettingsError
from buttress.devices.spice import SpiceError
from buttress.devices.table import FLOOR, Table, TableError

from conftest import CASES, ROOT

SETTINGS = CASES / "devices_settings.toml"

# Weak to strong inversion model (EKV), in volts, amperes and um
UT = 0.02585
SLOPE = 1.3
MOBILITY = 300e-6  # mu Cox, A/V2
THRESHOLD = 0.6
BODY = 0.2  # Vth rise per volt of VSB
LAMBDA = 0.05  # 1/V
WIDTH = 10.0

VDS_AXIS = [0.0, 0.3, 0.6, 0.9, 1.2]
VSB_AXIS = [0.0, 0.4, 0.8, 1.2]
LENGTH_AXIS = [0.5, 1.0, 2.0, 4.0, 8.0]

PROFILE_PEAK_FIRST = [10.0, 30.0, 20.0, 12.0, 18.0, 8.0, 4.0]
PROFILE_PEAK_SECOND = [10.0, 18.0, 12.0, 30.0, 20.0, 8.0, 4.0]


@pytest.fixture
def spice_env(kit_env, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")


def ekv_current(vgs, threshold, aspect):
    x = (np.asarray(vgs) - threshold) / (2 * SLOPE * UT)
    return 2 * SLOPE * MOBILITY * aspect * UT**2 * np.log1p(np.exp(x)) ** 2


def ekv_gm_id(vgs, threshold):
    x = (np.asarray(vgs) - threshold) / (2 * SLOPE * UT)
    return 1 / (1 + np.exp(-x)) / np.log1p(np.exp(x)) / (SLOPE * UT)


def ekv_gate(current, threshold, aspect):
    root = math.sqrt(current / (2 * SLOPE * MOBILITY * aspect * UT**2))
    return threshold + 2 * SLOPE * UT * math.log(math.expm1(root))


def ekv_gate_at_gm_id(gm_id, threshold):
    """Bisection on x, since gm/ID falls steadily from weak to strong inversion."""
    low, high = -30.0, 60.0
    for _ in range(200):
        middle = (low + high) / 2
        if ekv_gm_id(threshold + 2 * SLOPE * UT * middle, threshold) > gm_id:
            low = middle
        else:
            high = middle
    return threshold + 2 * SLOPE * UT * (low + high) / 2


def table_arrays(vgs, current, gm, vth):
    """Table arrays from [L, VSB, VDS, VGS] current, gm and vth, with plain filler for the rest."""
    return {"vgs": np.asarray(vgs, float), "vds": np.array(VDS_AXIS), "vsb": np.array(VSB_AXIS),
            "length_um": np.array(LENGTH_AXIS), "width_um": np.array(WIDTH),
            "id": current, "gm": gm, "gds": LAMBDA * current, "vth": vth, "vdsat": np.full(current.shape, 0.1),
            "cgg": np.full(current.shape, 1e-14), "sid": 1.66e-20 * gm, "sfl": np.full(current.shape, 1e-20)}


def ekv_arrays():
    vgs = np.round(np.arange(0, 1.8001, 0.025), 6)
    length, vsb, vds, gate = np.meshgrid(LENGTH_AXIS, VSB_AXIS, VDS_AXIS, vgs, indexing="ij")
    threshold = THRESHOLD + BODY * vsb
    current = ekv_current(gate, threshold, WIDTH / length) * (1 + LAMBDA * vds)
    return table_arrays(vgs, current, ekv_gm_id(gate, threshold) * current, threshold)


def profile_arrays(profile, start=1e-8, step=0.1):
    """Every L, VSB and VDS share one curve whose gm/ID at the grid points is the profile."""
    ratios = np.array(profile, float)
    vgs = np.round(np.arange(ratios.size) * step, 6)
    logs = np.log(start) + np.concatenate([[0.0], np.cumsum((ratios[1:] + ratios[:-1]) / 2 * step)])
    shape = (len(LENGTH_AXIS), len(VSB_AXIS), len(VDS_AXIS), ratios.size)
    current = np.broadcast_to(np.exp(logs), shape).copy()
    return table_arrays(vgs, current, ratios * current, np.full(shape, 0.5))


# gm/ID as c0 + c1 VGS + c2 VGS^2, so ln ID is a cubic that the Hermite curve holds exactly
CONVEX = (40.0, -40.0, 12.0)  # 15 /V at VGS = 5/6 V
CONCAVE = (30.0, -5.0, -10.0)  # 20 /V at VGS = (sqrt(425) - 5) / 20 V
CONVEX_GATE = 5 / 6
CONCAVE_GATE = (math.sqrt(425) - 5) / 20


def cubic_log(coefficients, vgs, start=1e-9):
    c0, c1, c2 = coefficients
    return math.log(start) + c0 * vgs + c1 * vgs**2 / 2 + c2 * vgs**3 / 3


def cubic_arrays(coefficients, step=0.05, top=1.2):
    """Every L, VSB and VDS share one curve whose gm/ID is the polynomial."""
    c0, c1, c2 = coefficients
    vgs = np.round(np.arange(0, top + step / 2, step), 6)
    shape = (len(LENGTH_AXIS), len(VSB_AXIS), len(VDS_AXIS), vgs.size)
    current = np.broadcast_to(np.exp(cubic_log(coefficients, vgs)), shape).copy()
    return table_arrays(vgs, current, (c0 + c1 * vgs + c2 * vgs**2) * current, np.full(shape, 0.5))


def linear_gate(looked, curves, gm_id):
    """VGS by the lookup's former solve, gm/ID taken linear between grid points."""
    ratio = np.where(curves["id"] >= FLOOR * looked.width, curves["gm"] / curves["id"], -np.inf)
    peak = int(np.argmax(ratio))
    below = peak + int(np.argmax(ratio[peak:] <= gm_id))
    high, low = ratio[below - 1], ratio[below]
    return looked.vgs[below - 1] + (high - gm_id) / (high - low) * (looked.vgs[below] - looked.vgs[below - 1])


def hermite_slope(y0, y1, m0, m1, t):
    return (6 * t**2 - 6 * t) * (y0 - y1) + (3 * t**2 - 4 * t + 1) * m0 + (3 * t**2 - 2 * t) * m1


def raw_bytes(columns, binary=True):
    """Vectors in the layout ngspice writes, binary or ASCII."""
    names = list(columns)
    values = np.column_stack([np.asarray(columns[name], float) for name in names])
    lines = ["Title: raw file test", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        return ("\n".join(lines) + "\nBinary:\n").encode() + values.astype("<f8").tobytes()
    rows = []
    for index, row in enumerate(values):
        rows += [f" {index}\t{row[0]:.15e}"] + [f"\t{value:.15e}" for value in row[1:]] + [""]
    return ("\n".join(lines) + "\nValues:\n" + "\n".join(rows) + "\n").encode()


RAW = {"v(v-sweep)": [0.0, 0.5, 1.0],
       "v(g)": [0.0, 0.5, 1.0],
       "i(@n.x0.nsg13_hv_nmos[ids])": [1e-9, 2e-6, 5e-5]}


def edited_settings(tmp_path, old, new):
    text = SETTINGS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "devices.toml"
    path.write_text(text.replace(old, new))
    return path


def fake_ngspice(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return folder


# SETTINGS

def test_project_settings_read():
    chosen = settings.read(ROOT / "sizing" / "devices.toml")
    assert chosen["pelgrom"]["seed"] != 0
    assert set(chosen["sweep"]["corners"]) <= set(settings.CORNERS)


def test_settings_at_their_limits_read():
    chosen = settings.read(SETTINGS)
    assert len(chosen["sweep"]["vsb"]) == 3
    assert len(chosen["sweep"]["nmos"]["lengths_um"]) == len(chosen["sweep"]["pmos"]["lengths_um"]) == 6
    assert len(chosen["pelgrom"]["geometries_um"]) == 5


def test_missing_settings_fail(tmp_path):
    with pytest.raises(SettingsError, match="no such file"):
        settings.read(tmp_path / "absent.toml")


def test_garbled_settings_fail(tmp_path):
    with pytest.raises(SettingsError, match="devices.toml"):
        settings.read(edited_settings(tmp_path, "[sweep]\n", "[sweep\n"))


@pytest.mark.parametrize("section", ["pelgrom", "mirror", "checks"])
def test_missing_section_fails(tmp_path, section):
    text = SETTINGS.read_text()
    start = text.index(f"[{section}]\n")
    end = text.find("\n\n", start)
    block = text[start:] if end < 0 else text[start:end + 2]
    with pytest.raises(SettingsError, match=rf"no \[{section}\] section"):
        settings.read(edited_settings(tmp_path, block, ""))


@pytest.mark.parametrize("line, section, key", [
    ("v_step = 0.05\n", "sweep", "v_step"),
    ("seed = 11\n", "pelgrom", "seed"),
    ("current_ua = 1.0\n", "mirror", "current_ua"),
    ("other_tolerance = 0.05\n", "checks", "other_tolerance"),
])
def test_missing_key_fails(tmp_path, line, section, key):
    with pytest.raises(SettingsError, match=rf"\[{section}\] lacks {key}"):
        settings.read(edited_settings(tmp_path, line, ""))


def test_missing_lengths_fail(tmp_path):
    with pytest.raises(SettingsError):
        settings.read(edited_settings(tmp_path, "[sweep.nmos]\nlengths_um", "[sweep.nmos]\nlength_um"))


def test_operating_point_without_gm_id_fails(tmp_path):
    with pytest.raises(SettingsError):
        settings.read(edited_settings(tmp_path, ", gm_id = 12.0 }", " }"))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SettingsError, match=r"unknown corners \['xx'\]"):
        settings.read(edited_settings(tmp_path, 'corners = ["tt", "ss"]', 'corners = ["tt", "xx"]'))


def test_unknown_operating_point_corner_fails(tmp_path):
    with pytest.raises(SettingsError):
        settings.read(edited_settings(tmp_path, 'corner = "tt"', 'corner = "xx"'))


@pytest.mark.parametrize("old, new", [
    ("vsb = [0.0, 0.6, 1.2]", "vsb = [0.0, 0.6]"),
    ("lengths_um = [0.45, 1.0,", "lengths_um = ["),
    ("lengths_um = [0.4, 0.5,", "lengths_um = [0.5,"),
])
def test_short_sweep_fails(tmp_path, old, new):
    with pytest.raises(SettingsError, match="at least three VSB and six L values"):
        settings.read(edited_settings(tmp_path, old, new))


def test_four_geometries_fail(tmp_path):
    with pytest.raises(SettingsError, match="at least five W and L pairs"):
        settings.read(edited_settings(tmp_path, "[[1.0, 1.0], [2.0, 2.0],", "[[2.0, 2.0],"))


@pytest.mark.parametrize("old, new", [("seed = 11\n", "seed = 0\n"), ("seed = 13\n", "seed = 0\n")])
def test_seed_zero_fails(tmp_path, old, new):
    with pytest.raises(SettingsError, match="setseed 0"):
        settings.read(edited_settings(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [("seed = 11\n", "seed = 1\n"), ("seed = 13\n", "seed = 1\n")])
def test_seed_one_reads(tmp_path, old, new):
    settings.read(edited_settings(tmp_path, old, new))


# NGSPICE RUNS

def test_missing_ngspice_fails(kit_env, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_made_up_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="PDK is 'nokit'.*set PDK=ihp-sg13g2"):
        kit.kit_root()


def test_run_under_made_up_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, "exit 0\n")) + os.pathsep + os.environ["PATH"])
    with pytest.raises(kit.KitError, match="PDK is 'nokit'"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_run_passes_kit_and_one_thread(kit_env, tmp_path, monkeypatch):
    script = 'echo "PDK=$PDK OMP=$OMP_NUM_THREADS deck=$2"\ncat .spiceinit | tail -n 1\n'
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, script)) + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("OMP_NUM_THREADS", "4")
    output = spice.run("title\n.end\n", tmp_path / "run", "small")
    assert "PDK=ihp-sg13g2 OMP=1 deck=small.sp" in output
    assert output.splitlines()[-1] == "set num_threads=1"
    assert (tmp_path / "run" / "small.sp").read_text() == "title\n.end\n"
    assert (tmp_path / "run" / "small.out").read_text() == output


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: unknown subckt: xm d g 0 0 nomodel'\nexit 0\n", "Error: unknown subckt"),
    ("echo '  fatal: out of memory' >&2\nexit 0\n", "fatal: out of memory"),
    ("exit 1\n", "exit 1"),
])
def test_ngspice_failure_is_reported(kit_env, tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, script)) + os.pathsep + os.environ["PATH"])
    with pytest.raises(SpiceError, match=rf"ngspice failed in .*deck.sp:\s+{message}"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_error_in_a_word_is_no_failure(kit_env, tmp_path, monkeypatch):
    script = "echo 'relative error limit reached'\nexit 0\n"
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, script)) + os.pathsep + os.environ["PATH"])
    assert "relative error" in spice.run("title\n.end\n", tmp_path / "run")


# RAW FILES

@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_read(tmp_path, binary):
    path = tmp_path / "good.raw"
    path.write_bytes(raw_bytes(RAW, binary))
    vectors = spice.read_raw(path)
    assert list(vectors) == ["v(v-sweep)", "v(g)", "@n.x0.nsg13_hv_nmos[ids]"]
    assert np.array_equal(vectors["@n.x0.nsg13_hv_nmos[ids]"], RAW["i(@n.x0.nsg13_hv_nmos[ids])"])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no raw file"):
        spice.read_raw(tmp_path / "absent.raw")


def test_raw_file_one_value_short_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(raw_bytes(RAW)[:-8])
    with pytest.raises(SpiceError, match="were expected"):
        spice.read_raw(path)


def test_raw_file_cut_inside_a_value_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_bytes(RAW)[:-3])
    with pytest.raises(SpiceError, match="cut.raw"):
        spice.read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("points", [2, 4])
def test_raw_file_with_wrong_point_count_fails(tmp_path, binary, points):
    path = tmp_path / "count.raw"
    path.write_bytes(raw_bytes(RAW, binary).replace(b"No. Points: 3", f"No. Points: {points}".encode()))
    with pytest.raises(SpiceError, match="were expected"):
        spice.read_raw(path)


def test_raw_file_with_unreadable_point_count_fails(tmp_path):
    path = tmp_path / "count.raw"
    path.write_bytes(raw_bytes(RAW).replace(b"No. Points: 3", b"No. Points: three"))
    with pytest.raises(SpiceError, match="count.raw"):
        spice.read_raw(path)


def test_ascii_raw_file_with_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    data = raw_bytes(RAW, binary=False)
    assert data.count(b"2.000000000000000e-06") == 1
    path.write_bytes(data.replace(b"2.000000000000000e-06", b"2.0000000000x0000e-06"))
    with pytest.raises(SpiceError, match="garbled value"):
        spice.read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_with_nan_fails(tmp_path, binary):
    path = tmp_path / "nan.raw"
    path.write_bytes(raw_bytes(dict(RAW, **{"v(g)": [0.0, np.nan, 1.0]}), binary))
    with pytest.raises(SpiceError, match="not finite"):
        spice.read_raw(path)


def test_raw_file_cut_in_its_header_fails(tmp_path):
    path = tmp_path / "header.raw"
    path.write_bytes(raw_bytes(RAW).split(b"Binary:")[0])
    with pytest.raises(SpiceError, match="header ends without data"):
        spice.read_raw(path)


def test_raw_file_cut_in_its_variables_fails(tmp_path):
    path = tmp_path / "variables.raw"
    data = raw_bytes(RAW)
    path.write_bytes(data[:data.index(b"\nBinary:") - 1])
    with pytest.raises(SpiceError):
        spice.read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"Flags: real", b"Flags: complex", "complex data"),
    (b"No. Variables: 3\n", b"", "variables listed before their count"),
    (b"No. Points: 3\n", b"", "garbled header"),
    (b"No. Variables: 3", b"No. Variables: 2", "were expected"),
    (b"\t1\tv(g)\tvoltage", b"\t1\tv(g)", "garbled variable line"),
])
def test_garbled_raw_header_fails(tmp_path, old, new, message):
    path = tmp_path / "header.raw"
    data = raw_bytes(RAW)
    assert data.count(old) == 1
    path.write_bytes(data.replace(old, new))
    with pytest.raises(SpiceError, match=message):
        spice.read_raw(path)


# SWEEP

def small_sweep(device="nmos"):
    chosen = settings.read(SETTINGS)
    chosen["sweep"].update(v_max=0.3, v_step=0.1, vsb=[0.0, 0.5])
    chosen["sweep"][device]["lengths_um"] = [1.0, 2.0, 4.0]
    return chosen


def sweep_raw(chosen, device, sign):
    """Vectors as the nested sweep writes them, VGS inner and VDS outer, each value naming its place."""
    volts = sweep.grid(chosen)
    count = volts.size
    drain, gate = np.repeat(volts, count), np.tile(volts, count)
    raw = {"v(d)": sign * drain}
    for i in range(len(chosen["sweep"][device]["lengths_um"])):
        for j in range(len(chosen["sweep"]["vsb"])):
            for q, quantity in enumerate(sweep.QUANTITIES):
                raw[f"@{sweep.instance(device, i, j)}[{quantity}]"] = sign * (1000 * q + 100 * i + 10 * j + drain + gate / 10)
    return raw


def test_grid_ends_at_the_top_voltage():
    volts = sweep.grid(settings.read(SETTINGS))
    assert volts.size == 73
    assert volts[0] == 0.0 and volts[-1] == 3.6
    assert np.allclose(np.diff(volts), 0.05)


@pytest.mark.parametrize("device, sign", [("nmos", 1), ("pmos", -1)])
def test_sweep_deck_signs(device, sign):
    chosen = small_sweep(device)
    deck = sweep.deck(chosen, device, "ss", -20)
    assert deck.splitlines()[0] == f"sg13_hv_{device} sweep, mos_ss, -20 C"
    assert ".lib cornerMOShv.lib mos_ss" in deck
    assert f"vb1 b1 0 {-sign * 0.5}" in deck
    assert f"dc vg 0 {sign * 0.3:g} {sign * 0.1:g} vd 0 {sign * 0.3:g} {sign * 0.1:g}" in deck
    assert f"xm2_1 d g 0 b1 sg13_hv_{device} w=10.0u l=4.0u" in deck
    assert deck.count("[sfl]") == 3 * 2


@pytest.mark.parametrize("device, sign", [("nmos", 1), ("pmos", -1)])
def test_sweep_reshaped_by_length_vsb_vds_vgs(device, sign):
    chosen = small_sweep(device)
    arrays = sweep.table(chosen, device, sweep_raw(chosen, device, sign))
    assert arrays["id"].shape == (3, 2, 4, 4)

    # ids is quantity 0, so its value is 100 i + 10 j + VDS + VGS / 10
    assert arrays["id"][2, 1, 3, 1] == pytest.approx(200 + 10 + 0.3 + 0.01)
    assert arrays["id"][1, 0, 1, 3] == pytest.approx(100 + 0.1 + 0.03)
    assert arrays["cgg"][0, 0, 0, 0] == pytest.approx(5000 + 6000 + 7000)
    assert arrays["vdsat"][0, 1, 0, 0] == pytest.approx(4000 + 10)
    assert np.array_equal(arrays["length_um"], [1.0, 2.0, 4.0])


def test_sweep_with_vgs_outer_fails():
    chosen = small_sweep()
    raw = sweep_raw(chosen, "nmos", 1)
    volts = sweep.grid(chosen)
    raw["v(d)"] = np.tile(volts, volts.size)
    with pytest.raises(SpiceError, match="not the expected grid"):
        sweep.table(chosen, "nmos", raw)


def test_sweep_with_missing_point_fails():
    chosen = small_sweep()
    raw = {key: value[:-1] for key, value in sweep_raw(chosen, "nmos", 1).items()}
    with pytest.raises(SpiceError, match="15 sweep points where 4 x 4 were expected"):
        sweep.table(chosen, "nmos", raw)


def test_sweep_with_missing_vector_fails():
    chosen = small_sweep()
    raw = sweep_raw(chosen, "nmos", 1)
    del raw[f"@{sweep.instance('nmos', 2, 1)}[sid]"]
    with pytest.raises(SpiceError, match=r"no vector @n.xm2_1.nsg13_hv_nmos\[sid\]"):
        sweep.table(chosen, "nmos", raw)


# TABLE ACCURACY

@pytest.mark.parametrize("gm_id", [25.0, 12.0, 5.0, 2.5])
def test_lookup_by_gm_id_matches_the_model(gm_id):
    length, vds, vsb = 1.3, 0.75, 0.5
    threshold = THRESHOLD + BODY * vsb
    gate = ekv_gate_at_gm_id(gm_id, threshold)
    current = ekv_current(gate, threshold, WIDTH / length) * (1 + LAMBDA * vds)
    point = Table(ekv_arrays()).lookup(length, vds, vsb, gm_id=gm_id)
    assert point["vgs"] == pytest.approx(gate, abs=1e-3)
    assert point["id_w"] * WIDTH == pytest.approx(current, rel=0.01)
    assert point["gm_id"] == pytest.approx(gm_id, rel=1e-9)
    assert point["vth"] == pytest.approx(threshold, abs=1e-9)
    assert point["gds_id"] == pytest.approx(LAMBDA, rel=1e-6)


@pytest.mark.parametrize("gate", [0.45, 0.75, 1.2])
def test_lookup_by_current_matches_the_model(gate):
    length, vds, vsb = 1.3, 0.75, 0.5
    threshold = THRESHOLD + BODY * vsb
    id_w = ekv_current(gate, threshold, WIDTH / length) * (1 + LAMBDA * vds) / WIDTH
    point = Table(ekv_arrays()).lookup(length, vds, vsb, id_w=id_w)
    assert point["vgs"] == pytest.approx(gate, abs=1e-3)
    assert point["id_w"] == pytest.approx(id_w, rel=0.01)
    assert point["gm_id"] == pytest.approx(ekv_gm_id(gate, threshold), rel=0.01)


@pytest.mark.parametrize("gate", [0.6, 0.75, 1.2])
def test_lookup_by_vgs_matches_the_model(gate):
    length, vds, vsb = 1.3, 0.75, 0.5
    threshold = THRESHOLD + BODY * vsb
    point = Table(ekv_arrays()).lookup(length, vds, vsb, vgs=gate)
    assert point["vgs"] == gate
    assert point["id_w"] * WIDTH == pytest.approx(ekv_current(gate, threshold, WIDTH / length) * (1 + LAMBDA * vds), rel=0.01)
    assert point["gm_id"] == pytest.approx(ekv_gm_id(gate, threshold), rel=0.01)


@pytest.mark.parametrize("coefficients, gm_id, gate", [(CONVEX, 15.0, CONVEX_GATE), (CONCAVE, 20.0, CONCAVE_GATE)])
def test_gm_id_solved_on_a_cubic_ln_id(coefficients, gm_id, gate):
    arrays = cubic_arrays(coefficients)
    looked = Table(arrays)
    point = looked.lookup(1.0, 0.6, 0.4, gm_id=gm_id)
    assert point["vgs"] == pytest.approx(gate, abs=1e-9)
    assert point["id_w"] * WIDTH == pytest.approx(math.exp(cubic_log(coefficients, gate)), rel=1e-9)
    assert point["gm_id"] == pytest.approx(gm_id, rel=1e-12)

    # The former solve misses by about 0.3 mV here, so the cases tell the two apart
    assert abs(linear_gate(looked, looked._curves(1, 1, 0.6), gm_id) - gate) > 1e-4


@pytest.mark.parametrize("coefficients", [CONVEX, CONCAVE])
@pytest.mark.parametrize("gate", [0.525, 0.6, 0.8333, 1.19])
def test_gm_id_read_from_the_slope_of_ln_id(coefficients, gate):
    c0, c1, c2 = coefficients
    looked = Table(cubic_arrays(coefficients))
    point = looked.lookup(1.0, 0.6, 0.4, vgs=gate)
    assert point["gm_id"] == pytest.approx(c0 + c1 * gate + c2 * gate**2, rel=1e-9)
    assert looked.lookup(1.0, 0.6, 0.4, gm_id=point["gm_id"])["vgs"] == pytest.approx(gate, abs=1e-9)


def test_lookup_by_current_returns_the_current_asked_for():
    gate = 0.525
    id_w = math.exp(cubic_log(CONVEX, gate)) / WIDTH
    point = Table(cubic_arrays(CONVEX)).lookup(1.0, 0.6, 0.4, id_w=id_w)
    assert point["id_w"] == pytest.approx(id_w, rel=1e-9)
    assert point["vgs"] == pytest.approx(gate, abs=1e-9)


def test_saved_table_loads_and_looks_up(tmp_path):
    # Stored as sweep.one stores it, the 4-D arrays in single precision
    path = tmp_path / "nmos_tt_27.npz"
    np.savez_compressed(path, corner="tt", temperature=27, device="nmos",
                        **{key: value.astype(np.float32) if value.ndim == 4 else value for key, value in ekv_arrays().items()})
    loaded = table.Tables(tmp_path).get("nmos", "tt", 27.0)
    assert loaded.label == "nmos_tt_27"
    point = loaded.lookup(1.3, 0.75, 0.5, gm_id=12.0)
    assert point["vgs"] == pytest.approx(ekv_gate_at_gm_id(12.0, THRESHOLD + BODY * 0.5), abs=1e-3)


# TABLE CHOICES

@pytest.mark.parametrize("profile, gm_id, gate", [
    (PROFILE_PEAK_FIRST, 25.0, 0.15),
    (PROFILE_PEAK_FIRST, 15.0, 0.2625),  # not the later crossing from 18 to 8
    (PROFILE_PEAK_SECOND, 25.0, 0.35),
    (PROFILE_PEAK_SECOND, 15.0, 0.4 + 0.1 * 5 / 12),  # not the earlier crossing from 18 to 12
])
def test_gm_id_solved_above_the_peak(profile, gm_id, gate):
    point = Table(profile_arrays(profile)).lookup(1.0, 0.6, 0.4, gm_id=gm_id)
    assert point["vgs"] == pytest.approx(gate, abs=1e-9)
    assert point["gm_id"] == pytest.approx(gm_id, rel=1e-9)


# ln ID rises 14 (convex gm/ID) or 16 (concave) across the interval, with end slopes 20 and 10 in either order
@pytest.mark.parametrize("y1, m0, m1, target, fraction", [
    (14.0, 20.0, 10.0, 15.0, (16 - math.sqrt(136)) / 12),  # the lesser root, the other above 1
    (16.0, 20.0, 10.0, 15.0, (math.sqrt(136) - 4) / 12),  # the greater root, the other below 0
    (14.0, 10.0, 20.0, 15.0, (math.sqrt(136) - 4) / 12),
    (16.0, 10.0, 20.0, 15.0, (16 - math.sqrt(136)) / 12),
    (15.0, 20.0, 10.0, 15.0, 0.5),  # ln ID quadratic, so the slope is linear
    (12.0, 20.0, 10.0, 10.0, 5 / 9),  # falls through 10 and climbs back to it at the end
])
def test_slope_root_in_the_interval(y1, m0, m1, target, fraction):
    found = table._slope_root(0.0, y1, m0, m1, target)
    assert found == pytest.approx(fraction, abs=1e-12)
    assert hermite_slope(0.0, y1, m0, m1, found) == pytest.approx(target, abs=1e-9)


def test_slope_root_outside_the_interval_is_none():
    assert table._slope_root(0.0, 15.0, 20.0, 10.0, 25.0) is None
    assert table._slope_root(0.0, 14.0, 20.0, 10.0, 9.0) is None
    assert table._slope_root(0.0, 12.0, 20.0, 10.0, 5.0) is None  # below the dip's least slope of 9.1


def test_gm_id_solve_without_a_root_fails(monkeypatch):
    monkeypatch.setattr(table, "_slope_root", lambda *args: None)
    with pytest.raises(TableError, match="the slope of ln ID misses gm/ID = 15"):
        Table(cubic_arrays(CONVEX)).lookup(1.0, 0.6, 0.4, gm_id=15.0)


@pytest.mark.parametrize("profile", [PROFILE_PEAK_FIRST, PROFILE_PEAK_SECOND])
def test_gm_id_above_the_peak_fails(profile):
    with pytest.raises(TableError, match="gm/ID = 31 is outside the table"):
        Table(profile_arrays(profile)).lookup(1.0, 0.6, 0.4, gm_id=31.0)


def test_gm_id_peak_ignores_currents_below_the_floor():
    # The first two points lie below the floor, so the peak counted is 30, not 40
    cut = profile_arrays([40.0, 35.0, 30.0, 20.0, 12.0, 8.0, 4.0], start=FLOOR * WIDTH * math.exp(-5))
    assert cut["id"][0, 0, 0, 1] < FLOOR * WIDTH <= cut["id"][0, 0, 0, 2]
    chosen = Table(cut)
    assert chosen.lookup(1.0, 0.6, 0.4, gm_id=30 * (1 - 1e-6))["vgs"] == pytest.approx(0.2, abs=1e-6)
    with pytest.raises(TableError, match="outside the table"):
        chosen.lookup(1.0, 0.6, 0.4, gm_id=30 * (1 + 1e-6))
    with pytest.raises(TableError, match="outside the table"):
        chosen.lookup(1.0, 0.6, 0.4, id_w=cut["id"][0, 0, 0, 2] / WIDTH * (1 - 1e-6))


def test_lookup_by_vgs_below_the_floor_fails():
    # Below the floor the model's gm/ID is noise, so a lookup there is refused
    with pytest.raises(TableError, match="VGS = 0.3 V is outside the table"):
        Table(ekv_arrays()).lookup(1.3, 0.75, 0.5, vgs=0.3)


def test_table_below_the_floor_fails():
    with pytest.raises(TableError, match="no current above 1e-11 A/um"):
        Table(profile_arrays(PROFILE_PEAK_FIRST, start=1e-30)).lookup(1.0, 0.6, 0.4, gm_id=15.0)


@pytest.mark.parametrize("profile", [[10.0, 20.0, 0.0, 0.0, 10.0], [10.0, 20.0, -30.0, 0.0, 10.0]])
def test_current_that_does_not_rise_fails(profile):
    with pytest.raises(TableError, match="ID does not rise with VGS"):
        Table(profile_arrays(profile)).lookup(1.0, 0.6, 0.4, id_w=1e-8)


@pytest.mark.parametrize("choice", [{}, {"gm_id": 15.0, "id_w": 1e-8}, {"gm_id": 15.0, "vgs": 0.3}])
def test_lookup_needs_exactly_one_choice(choice):
    with pytest.raises(TableError, match="give exactly one of gm_id, id_w and vgs"):
        Table(profile_arrays(PROFILE_PEAK_FIRST)).lookup(1.0, 0.6, 0.4, **choice)


@pytest.mark.parametrize("value, nodes", [
    (3.4, [2, 3, 4, 5]),
    (3.6, [2, 3, 4, 5]),
    (2.6, [1, 2, 3, 4]),
    (4.4, [3, 4, 5, 6]),
    (0.2, [0, 1, 2, 3]),
    (6.9, [4, 5, 6, 7]),
])
def test_stencil_takes_the_nearest_points(value, nodes):
    axis = np.arange(8.0)
    weights = table._stencil(axis, value)
    assert [i for i, _ in weights] == nodes

    # Cubic Lagrange weights reproduce a cubic exactly
    cubic = 0.3 * axis**3 - 2 * axis**2 + axis - 4
    assert sum(weight * cubic[i] for i, weight in weights) == pytest.approx(0.3 * value**3 - 2 * value**2 + value - 4)


def test_stencil_on_a_node_and_on_short_axes():
    assert dict(table._stencil(np.arange(8.0), 3.0)) == pytest.approx({1: 0.0, 2: 0.0, 3: 1.0, 4: 0.0})
    assert dict(table._stencil(np.array([1.0, 2.0]), 1.25)) == pytest.approx({0: 0.75, 1: 0.25})
    assert [i for i, _ in table._stencil(np.array([1.0, 2.0, 3.0]), 2.9)] == [0, 1, 2]


@pytest.mark.parametrize("value, expected", [
    (0.45, [(1, 0.5), (2, 0.5)]),
    (0.0, [(0, 1.0), (1, 0.0)]),
    (1.2, [(3, 0.0), (4, 1.0)]),
])
def test_bracket_weights(value, expected):
    weights = table._bracket(np.array(VDS_AXIS), value)
    assert [i for i, _ in weights] == [i for i, _ in expected]
    assert [w for _, w in weights] == pytest.approx([w for _, w in expected])


# TABLE EDGES

@pytest.mark.parametrize("length, vds, vsb", [
    (0.5, 0.6, 0.4), (8.0, 0.6, 0.4),
    (1.0, 0.3, 0.4), (1.0, 1.2, 0.4),
    (1.0, 0.6, 0.0), (1.0, 0.6, 1.2),
])
@pytest.mark.parametrize("past", [True, False])
def test_lookup_at_the_table_edges(length, vds, vsb, past):
    # VDS = 0 carries no current, so the lowest VDS looked up is the second point of its axis
    middle = {"length": 1.0, "vds": 0.6, "vsb": 0.4}
    chosen = {"length": length, "vds": vds, "vsb": vsb}
    name = next(key for key in chosen if chosen[key] != middle[key])
    outward = 1 if chosen[name] > middle[name] else -1
    chosen[name] += outward * 1e-6 if past else -outward * 1e-6
    lookup = Table(profile_arrays(PROFILE_PEAK_FIRST)).lookup
    if past:
        with pytest.raises(TableError, match=r"(L|VDS|VSB) = .* is outside the table"):
            lookup(chosen["length"], chosen["vds"], chosen["vsb"], gm_id=15.0)
    else:
        assert lookup(chosen["length"], chosen["vds"], chosen["vsb"], gm_id=15.0)["gm_id"] == pytest.approx(15.0)


@pytest.mark.parametrize("edge", [30.0, 4.0])
@pytest.mark.parametrize("past", [True, False])
def test_gm_id_at_the_table_edges(edge, past):
    outward = 1 if edge == 30.0 else -1
    gm_id = edge * (1 + outward * 1e-6) if past else edge * (1 - outward * 1e-6)
    lookup = Table(profile_arrays(PROFILE_PEAK_FIRST)).lookup
    if past:
        with pytest.raises(TableError, match="gm/ID = .* is outside the table"):
            lookup(2.0, 0.9, 0.8, gm_id=gm_id)
    else:
        assert lookup(2.0, 0.9, 0.8, gm_id=gm_id)["gm_id"] == pytest.approx(gm_id, rel=1e-9)


@pytest.mark.parametrize("end", [0, -1])
@pytest.mark.parametrize("past", [True, False])
def test_current_at_the_table_edges(end, past):
    arrays = profile_arrays(PROFILE_PEAK_FIRST)
    edge = arrays["id"][0, 0, 0, end] / WIDTH
    outward = -1 if end == 0 else 1
    id_w = edge * (1 + outward * 1e-6) if past else edge * (1 - outward * 1e-6)
    lookup = Table(arrays).lookup
    if past:
        with pytest.raises(TableError, match="ID/W = .* is outside the table"):
            lookup(2.0, 0.9, 0.8, id_w=id_w)
    else:
        assert lookup(2.0, 0.9, 0.8, id_w=id_w)["id_w"] == pytest.approx(id_w, rel=1e-6)


@pytest.mark.parametrize("gate, past", [(-1e-6, True), (1e-6, False), (0.6 - 1e-6, False), (0.6 + 1e-6, True)])
def test_vgs_at_the_table_edges(gate, past):
    lookup = Table(profile_arrays(PROFILE_PEAK_FIRST)).lookup
    if past:
        with pytest.raises(TableError, match="VGS = .* is outside the table"):
            lookup(2.0, 0.9, 0.8, vgs=gate)
    else:
        assert lookup(2.0, 0.9, 0.8, vgs=gate)["vgs"] == gate


def test_current_reached_on_a_table_point():
    arrays = ekv_arrays()
    top = arrays["id"][1, 0, 2, -1] / WIDTH
    point = Table(arrays).lookup(1.0, 0.6, 0.0, id_w=top * (1 - 1e-6))
    assert point["vgs"] == pytest.approx(1.8, abs=1e-3)


# GARBLED TABLES

def test_table_with_wrong_shape_fails():
    arrays = ekv_arrays()
    arrays["gds"] = arrays["gds"][:, :, :, :-1]
    with pytest.raises(TableError, match=r"gds has shape \(5, 4, 5, 72\), not \(5, 4, 5, 73\)"):
        Table(arrays)


@pytest.mark.parametrize("name, value", [("sfl", np.nan), ("id", np.inf)])
def test_table_with_values_not_finite_fails(name, value):
    arrays = ekv_arrays()
    arrays[name][2, 1, 3, 40] = value
    with pytest.raises(TableError, match=f"{name} holds values that are not finite"):
        Table(arrays)


def test_table_with_nan_on_an_axis_fails():
    arrays = ekv_arrays()
    arrays["vsb"] = np.array([0.0, np.nan, 0.8, 1.2])
    with pytest.raises(TableError, match="VSB"):
        Table(arrays)


@pytest.mark.parametrize("key, name", [("vgs", "VGS"), ("vds", "VDS"), ("vsb", "VSB"), ("length_um", "L")])
def test_table_with_falling_axis_fails(key, name):
    arrays = ekv_arrays()
    arrays[key] = arrays[key].copy()
    arrays[key][[1, 2]] = arrays[key][[2, 1]]
    with pytest.raises(TableError, match=f"the {name} axis is not rising"):
        Table(arrays)


@pytest.mark.parametrize("key", ["sid", "vsb", "width_um"])
def test_table_with_missing_array_fails(key):
    arrays = ekv_arrays()
    del arrays[key]
    with pytest.raises(TableError, match=f"no array '{key}'"):
        Table(arrays)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        table.Tables(tmp_path).get("nmos", "tt", 27)


def test_text_file_is_not_a_table(tmp_path):
    path = tmp_path / "nmos_tt_27.npz"
    path.write_text("L VGS ID\n1.0 0.5 1e-6\n")
    with pytest.raises(TableError, match="nmos_tt_27.npz"):
        Table.load(path)


def test_table_file_without_an_array_fails(tmp_path):
    path = tmp_path / "nmos_tt_27.npz"
    np.savez_compressed(path, **{key: value for key, value in ekv_arrays().items() if key != "cgg"})
    with pytest.raises(TableError, match="nmos_tt_27: no array 'cgg'"):
        Table.load(path)


def test_cut_table_file_fails(tmp_path):
    path = tmp_path / "nmos_tt_27.npz"
    np.savez_compressed(path, **ekv_arrays())
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(TableError, match="nmos_tt_27.npz"):
        Table.load(path)


def test_single_array_file_is_not_a_table(tmp_path):
    path = tmp_path / "nmos_tt_27.npz"
    with open(path, "wb") as stream:
        np.save(stream, np.zeros(3))
    with pytest.raises(TableError, match="nmos_tt_27.npz"):
        Table.load(path)


# PELGROM

def mismatch(count=2000, sigma_vth=0.005, sigma_beta=0.01, width=1.0, length=1.0, seed=5):
    """Drain currents of count devices at VDS in the linear region, each with its own Vth and beta."""
    random = np.random.default_rng(seed)
    thresholds = THRESHOLD + sigma_vth * random.standard_normal(count)
    betas = 1 + sigma_beta * random.standard_normal(count)
    gate = np.round(np.arange(0, 3.3001, 0.005), 6)
    currents = np.array([beta * ekv_current(gate, threshold, width / length) for threshold, beta in zip(thresholds, betas)])
    return gate, currents, thresholds, betas


def test_pair_sigma_of_vth_is_root_two_times_one_device():
    gate, currents, thresholds, _ = mismatch()
    point = pelgrom.extract(gate, currents, 1.0, 1.0, 100.0, 0.5)
    assert point["sigma_vth_pair"] == pytest.approx(math.sqrt(2) * np.std(thresholds, ddof=1), rel=0.02)
    assert point["sigma_vth_pair"] == pytest.approx(math.sqrt(2) * 0.005, rel=0.05)

    # Constant current 100 nA x W / L, below the model's threshold
    assert point["vth_mean"] == pytest.approx(ekv_gate(100e-9, THRESHOLD, 1.0), abs=1e-3)


def test_pair_sigma_of_beta_is_root_two_times_one_device():
    gate, currents, _, betas = mismatch()
    point = pelgrom.extract(gate, currents, 1.0, 1.0, 100.0, 0.5)
    assert point["sigma_beta_pair"] == pytest.approx(math.sqrt(2) * np.std(betas, ddof=1), rel=0.05)


def test_vth_spread_is_kept_out_of_beta():
    gate, currents, _, _ = mismatch(sigma_beta=0.0)
    point = pelgrom.extract(gate, currents, 1.0, 1.0, 100.0, 0.5)
    assert point["sigma_beta_pair"] < 0.1 * math.sqrt(2) * 0.01


def test_identical_draws_fail():
    gate, currents, _, _ = mismatch(count=20)
    currents[7] = currents[3]
    with pytest.raises(FitError, match="the 20 Monte Carlo draws are not all different"):
        pelgrom.extract(gate, currents, 1.0, 1.0, 100.0, 0.5)


def test_single_draw_fails():
    gate, currents, _, _ = mismatch(count=1)
    with pytest.raises(FitError, match="the 1 Monte Carlo draws"):
        pelgrom.extract(gate, currents, 1.0, 1.0, 100.0, 0.5)


@pytest.mark.parametrize("past", [True, False])
def test_beta_point_at_the_end_of_the_sweep(past):
    gate, currents, _, _ = mismatch(count=20)
    mean = pelgrom.extract(gate, currents, 1.0, 1.0, 100.0, 0.5)["vth_mean"]
    overdrive = gate[-1] - mean + (1e-3 if past else -1e-3)
    if past:
        with pytest.raises(FitError, match="beyond the sweep"):
            pelgrom.extract(gate, currents, 1.0, 1.0, 100.0, overdrive)
    else:
        pelgrom.extract(gate, currents, 1.0, 1.0, 100.0, overdrive)


@pytest.mark.parametrize("current, crossing", [
    ([1e-9, 1e-7, 1e-9, 1e-9, 1e-5], 0.05),
    ([1e-9, 1e-9, 1e-9, 1e-7, 1e-9], 0.25),
    ([1e-9, 1e-8, 1e-5, 1e-9, 1e-5], 0.1),
])
def test_first_crossing_of_the_current(current, crossing):
    gate = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    assert pelgrom._crossing(gate, np.array(current), 1e-8) == pytest.approx(crossing, abs=1e-12)


@pytest.mark.parametrize("current", [[1e-9, 2e-9, 5e-9, 9e-9], [2e-8, 3e-8, 5e-8, 9e-8]])
def test_current_without_a_crossing_fails(current):
    with pytest.raises(FitError, match="never crosses 1e-08 A inside the sweep"):
        pelgrom._crossing(np.array([0.0, 0.1, 0.2, 0.3]), np.array(current), 1e-8)


def test_samples_as_magnitudes():
    raw = {"v(v-sweep)": np.array([0.0, -0.5, -1.0]),
           "@n.x0.nsg13_hv_pmos[ids]": np.array([-1e-9, -1e-6, -1e-4]),
           "@n.x1.nsg13_hv_pmos[ids]": np.array([-2e-9, -2e-6, -2e-4])}
    gate, currents = pelgrom.samples(raw, "pmos", 2)
    assert np.array_equal(gate, [0.0, 0.5, 1.0])
    assert np.array_equal(currents, [[1e-9, 1e-6, 1e-4], [2e-9, 2e-6, 2e-4]])


def test_missing_samples_fail():
    raw = {"v(v-sweep)": np.zeros(3), "@n.x0.nsg13_hv_nmos[ids]": np.ones(3)}
    with pytest.raises(FitError, match=r"1 of 2 samples are missing .*@n.x1.nsg13_hv_nmos\[ids\]"):
        pelgrom.samples(raw, "nmos", 2)
    with pytest.raises(FitError, match="no gate sweep"):
        pelgrom.samples({"@n.x0.nsg13_hv_nmos[ids]": np.ones(3)}, "nmos", 1)


def test_deck_sample_count_and_signs():
    chosen = settings.read(SETTINGS)
    chosen["pelgrom"]["samples"] = 20
    deck = pelgrom.deck(chosen, "pmos", 2.0, 0.5, 99)
    assert sum(1 for line in deck.splitlines() if re.match(r"x\d+ d g 0 0 sg13_hv_pmos w=2.0u l=0.5u$", line)) == 20
    assert "vd d 0 -0.1" in deck and "dc vg 0 -3.3 -0.005" in deck
    assert "setseed 99" in deck and ".lib cornerMOShv.lib mos_tt_mismatch" in deck
    assert "@n.x19.nsg13_hv_pmos[ids]" in deck and "@n.x20." not in deck


def synthetic_points(geometries, a_vt=9.9, a_beta=0.71, edge=4.2):
    """Pair sigmas from A_VT in mV um, A_beta in % um and the edge term in nm."""
    points = []
    for width, length in geometries:
        beta = math.sqrt((a_beta * 1e-2) ** 2 / (width * length) + (edge * 1e-3) ** 2 * (1 / width**2 + 1 / length**2))
        points.append({"width_um": width, "length_um": length,
                       "sigma_vth_pair": a_vt * 1e-3 / math.sqrt(width * length), "sigma_beta_pair": beta})
    return points


def test_fit_recovers_the_coefficients():
    geometries = settings.read(ROOT / "sizing" / "devices.toml")["pelgrom"]["geometries_um"]
    fitted = pelgrom.fit(synthetic_points(geometries))
    assert fitted["a_vt_mv_um"] == pytest.approx(9.9, rel=1e-9)
    assert fitted["a_beta_pct_um"] == pytest.approx(0.71, rel=1e-6)
    assert fitted["edge_nm"] == pytest.approx(4.2, rel=1e-6)


def test_fit_on_two_points():
    fitted = pelgrom.fit(synthetic_points([[1.0, 1.0], [10.0, 0.5]]))
    assert fitted["a_vt_mv_um"] == pytest.approx(9.9, rel=1e-9)
    assert fitted["edge_nm"] == pytest.approx(4.2, rel=1e-6)


@pytest.mark.parametrize("count", [0, 1])
def test_fit_on_too_few_points_fails(count):
    with pytest.raises(FitError, match=f"{count} geometries are too few"):
        pelgrom.fit(synthetic_points([[1.0, 1.0]] * count))


def test_fit_with_negative_area_term_fails():
    # Beta spread that shrinks as the area shrinks, at fixed edge
    points = synthetic_points([[1.0, 1.0], [2.0, 2.0], [10.0, 10.0], [10.0, 0.5], [0.5, 10.0]], a_beta=0.0, edge=10.0)
    for point in points:
        area = point["width_um"] * point["length_um"]
        point["sigma_beta_pair"] = math.sqrt(point["sigma_beta_pair"] ** 2 - 1e-5 / area)
    with pytest.raises(FitError, match="negative term"):
        pelgrom.fit(points)


def kit_file_values(device):
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    values = {}
    for line in path.read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 3 and fields[0] == ".param" and fields[1].startswith(f"sg13g2_hv_{device}_"):
            values[fields[1].removeprefix(f"sg13g2_hv_{device}_")] = float(fields[2])
    return values


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_kit_coefficients_are_pair_values(kit_env, device):
    per_device = kit_file_values(device)
    coefficients = pelgrom.kit_coefficients(device)
    assert coefficients["a_vt_mv_um"] == pytest.approx(math.sqrt(2) * 1e3 * per_device["delvto_mm"])
    assert coefficients["a_beta_pct_um"] == pytest.approx(math.sqrt(2) * 1e2 * per_device["factuo_mm"])
    assert coefficients["edge_nm"] == pytest.approx(math.sqrt(2) * 1e9 * per_device["dw_mm"])
    assert coefficients["per_device"] == {key: per_device[key] for key in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")}


def test_kit_coefficients_under_made_up_kit_fail(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        pelgrom.kit_coefficients("nmos")


def test_kit_without_mismatch_file_fails(kit_env, tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FitError, match="sg13g2_moshv_mismatch.lib: no such file"):
        pelgrom.kit_coefficients("nmos")


def test_kit_file_without_a_parameter_fails(kit_env, tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    original = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    lines = [line for line in original.read_text().splitlines() if "sg13g2_hv_pmos_factuo_mm" not in line]
    (models / "sg13g2_moshv_mismatch.lib").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    pelgrom.kit_coefficients("nmos")
    with pytest.raises(FitError, match="no sg13g2_hv_pmos_factuo_mm"):
        pelgrom.kit_coefficients("pmos")


@pytest.mark.parametrize("text, message", [
    (None, "no Pelgrom fit"),
    ('{"nmos": {', "pelgrom.json"),
    ('{"nmos": {"a_vt_mv_um": 9.9, "a_beta_pct_um": 0.7, "edge_nm": 4.2}}', "no fit for pmos"),
    ('{"nmos": {"a_vt_mv_um": 9.9, "a_beta_pct_um": 0.7, "edge_nm": 4.2}, "pmos": {"a_vt_mv_um": 6.4}}',
     "no fit for pmos"),
])
def test_garbled_fit_file_fails(tmp_path, text, message):
    path = tmp_path / "pelgrom.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FitError, match=message):
        pelgrom.load(path)


# SECOND SOURCES

@pytest.mark.parametrize("figure, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_compare_at_the_tolerance(figure, passes):
    result = Result("edge")
    result.compare("ID", figure, 1.0, 0.10)
    assert result.passed is passes
    assert result.lines[0].startswith(f"ID: {'pass' if passes else 'FAIL'}")


@pytest.mark.parametrize("figures", [(1.0, 1.2), (1.2, 1.0)])
def test_one_failure_fails_the_result(figures):
    result = Result("order")
    for figure in figures:
        result.compare("gm", figure, 1.0, 0.10)
    assert not result.passed
    assert result.text().splitlines()[0] == "order: FAIL"


@pytest.mark.parametrize("figure, reference", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_compare_without_a_number_fails(figure, reference):
    result = Result("numbers")
    result.compare("ID", figure, reference, 0.10)
    assert not result.passed
    assert "cannot compare" in result.lines[0]


PROJECT_CROSSING = {"device": "nmos", "corner": "tt", "temperature": 27, "length_um": 1.0, "vds": 1.65, "vsb": 0.0,
                    "gm_id": 15.0, "window": 0.02, "step": 0.0001}


def test_project_crossing_point_and_limits():
    chosen = settings.read(ROOT / "sizing" / "devices.toml")
    assert check.crossing_point(chosen) == PROJECT_CROSSING
    assert chosen["checks"]["crossing_vgs_limit_mv"] == 1.0
    assert chosen["checks"]["crossing_tolerance"] == 0.01


@pytest.mark.parametrize("figure, passes", [(682.0, True), (682.01, False), (680.0, True), (679.99, False)])
def test_crossing_vgs_at_its_limit(figure, passes):
    limit = settings.read(ROOT / "sizing" / "devices.toml")["checks"]["crossing_vgs_limit_mv"]
    result = Result("edge")
    result.compare_absolute("VGS", figure, 681.0, limit, " mV")
    assert result.passed is passes
    assert result.lines[0].startswith(f"VGS: {'pass' if passes else 'FAIL'}")


@pytest.mark.parametrize("figure, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_crossing_current_at_its_tolerance(figure, passes):
    tolerance = settings.read(ROOT / "sizing" / "devices.toml")["checks"]["crossing_tolerance"]
    result = Result("edge")
    result.compare("ID/W", figure, 1.0, tolerance, " A/um")
    assert result.passed is passes


@pytest.mark.parametrize("figures", [(681.0, 683.0), (683.0, 681.0)])
def test_one_absolute_failure_fails_the_result(figures):
    result = Result("order")
    for figure in figures:
        result.compare_absolute("VGS", figure, 681.0, 1.0, " mV")
    assert not result.passed


@pytest.mark.parametrize("figure, reference", [(math.nan, 681.0), (681.0, math.inf)])
def test_absolute_compare_without_a_number_fails(figure, reference):
    result = Result("numbers")
    result.compare_absolute("VGS", figure, reference, 1.0, " mV")
    assert not result.passed
    assert "cannot compare" in result.lines[0]


def crossing_settings(**point):
    chosen = settings.read(SETTINGS)
    chosen["checks"].update(gm_id_crossing=dict(PROJECT_CROSSING, vds=0.6, vsb=0.4, **point),
                            crossing_vgs_limit_mv=1.0, crossing_tolerance=0.01)
    return chosen


@pytest.mark.parametrize("key", ["gm_id_crossing", "crossing_vgs_limit_mv", "crossing_tolerance"])
def test_crossing_without_its_settings_fails(key):
    chosen = crossing_settings()
    del chosen["checks"][key]
    with pytest.raises(SettingsError, match=rf"\[checks\] lacks {key}"):
        check.crossing_point(chosen)


def test_crossing_without_its_step_fails():
    chosen = crossing_settings()
    del chosen["checks"]["gm_id_crossing"]["step"]
    with pytest.raises(SettingsError, match="the gm/ID crossing lacks step"):
        check.crossing_point(chosen)


@pytest.mark.parametrize("point", [{"step": 0.0}, {"step": 0.02}, {"corner": "xx"}, {"temperature": 85},
                                   {"device": "xmos"}])
def test_crossing_with_bad_settings_fails(point):
    with pytest.raises(SettingsError, match="the gm/ID crossing's"):
        check.crossing_point(crossing_settings(**point))


@pytest.mark.parametrize("device, sign", [("nmos", 1), ("pmos", -1)])
def test_crossing_deck_signs(device, sign):
    lines = check.crossing_deck(dict(PROJECT_CROSSING, device=device), 10.0, 0.68).splitlines()
    model = f"sg13_hv_{device}"
    assert lines[0] == f"{model} gm/ID crossing against the table"
    assert lines[1:3] == [".lib cornerMOShv.lib mos_tt", ".temp 27"]
    assert f"vd d 0 {sign * 1.65}" in lines
    assert f"xm d g 0 b {model} w=10.0u l=1.0u" in lines
    assert f"dc vg {sign * 0.66:.6f} {sign * 0.70:.6f} {sign * 0.0001:g}" in lines
    assert f"let ratio = abs(@n.xm.n{model}[gm]) / abs(@n.xm.n{model}[ids])" in lines
    assert "meas dc crossing_vgs when ratio=15.0 fall=1" in lines
    assert "meas dc crossing_ids find current when ratio=15.0 fall=1" in lines


def crossing_run(tmp_path, monkeypatch, lines):
    """The crossing check on the convex cubic table, under an ngspice that only prints lines."""
    folder = tmp_path / "tables"
    folder.mkdir()
    np.savez(folder / "nmos_tt_27.npz", **cubic_arrays(CONVEX))
    script = "".join(f"echo '{line}'\n" for line in lines)
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, script)) + os.pathsep + os.environ["PATH"])
    return check.gm_id_crossing(crossing_settings(), table.Tables(folder), tmp_path)


CONVEX_CURRENT = math.exp(cubic_log(CONVEX, CONVEX_GATE))


@pytest.mark.parametrize("shift, scale, failing", [
    (0.0, 1.0, None),
    (0.0015, 1.0, "VGS"),
    (-0.0015, 1.0, "VGS"),
    (0.0, 1.015, "ID/W"),
    (0.0, 0.985, "ID/W"),
])
def test_crossing_against_printed_figures(kit_env, tmp_path, monkeypatch, shift, scale, failing):
    result = crossing_run(tmp_path, monkeypatch, [f"crossing_vgs = {CONVEX_GATE + shift:.9e}",
                                                  f"crossing_ids = {CONVEX_CURRENT * scale:.9e}"])
    assert result.passed is (failing is None), result.text()
    if failing:
        assert [line.split(":")[0] for line in result.lines if ": FAIL" in line] == [failing]
    assert "dc vg 0.813333 0.853333 0.0001" in (tmp_path / "runs" / "gm_id_crossing" / "crossing.sp").read_text()


@pytest.mark.parametrize("lines, message", [
    (["crossing_vgs = 8.333333e-01"], "ngspice printed no crossing_ids"),
    ([], "ngspice printed no crossing_vgs, crossing_ids"),
    (["crossing_vgs = 8.333333e-01", "crossing_ids = 4.9.2e-06"], "garbled ngspice line"),
    (["crossing_vgs =", "crossing_ids = 4.92e-06"], "garbled ngspice line"),
    (["Error: measure  crossing_vgs  when(WHEN) : out of interval"], "ngspice failed in .*crossing.sp"),
])
def test_crossing_with_missing_or_garbled_output_fails(kit_env, tmp_path, monkeypatch, lines, message):
    with pytest.raises(SpiceError, match=message):
        crossing_run(tmp_path, monkeypatch, lines)


PRINTED_NAMES = ["@n.xm.nsg13_hv_nmos[ids]", "@n.xm.nsg13_hv_nmos[gm]"]


def test_printed_values_in_the_order_asked():
    output = "Note: No compatibility mode selected!\n@n.xm.nsg13_hv_nmos[gm] = 1.174e-04\n@n.xm.nsg13_hv_nmos[ids] = 9.872e-06\n"
    assert list(check._printed(output, PRINTED_NAMES).items()) == [(PRINTED_NAMES[0], 9.872e-06), (PRINTED_NAMES[1], 1.174e-04)]
    assert list(check._printed(output, PRINTED_NAMES[::-1]).values()) == [1.174e-04, 9.872e-06]


def test_value_not_printed_fails():
    with pytest.raises(SpiceError, match=r"ngspice printed no @n.xm.nsg13_hv_nmos\[gm\]"):
        check._printed("@n.xm.nsg13_hv_nmos[ids] = 9.872e-06\n", PRINTED_NAMES)


@pytest.mark.parametrize("line", ["@n.xm.nsg13_hv_nmos[gm] = 1.1.74e-04", "@n.xm.nsg13_hv_nmos[gm] =",
                                  "@n.xm.nsg13_hv_nmos[gm] = nan%"])
def test_unparsable_printed_value_fails(line):
    with pytest.raises(SpiceError, match="garbled ngspice line"):
        check._printed(f"@n.xm.nsg13_hv_nmos[ids] = 9.872e-06\n{line}\n", PRINTED_NAMES)


def test_mirror_prediction_by_hand():
    # (7.5 x 0.008)^2 + 0.08^2 = 0.01 over 25 um2 is 0.0004, the edge adds 0.02^2 x (1/25 + 1/25) = 0.000032,
    # and the square root of 0.000432 is 0.0207846
    fit = {"a_vt_mv_um": 8.0, "a_beta_pct_um": 8.0, "edge_nm": 20.0}
    assert check.mirror_prediction(fit, 7.5, 5.0, 5.0) == pytest.approx(0.0207846, rel=1e-6)


def test_per_device_coefficient_fails_the_mirror_tolerance(kit_env):
    pair = pelgrom.kit_coefficients("nmos")
    per_device = dict(pair, a_vt_mv_um=pair["a_vt_mv_um"] / math.sqrt(2))
    # A Monte Carlo that agrees with the pair coefficients, at the gm/ID of the 1 uA mirror
    measured = check.mirror_prediction(pair, 10.9, 4.0, 4.0)
    tolerance = settings.read(SETTINGS)["checks"]["mirror_tolerance"]

    result = Result("pair")
    result.compare("sigma(dI/I)", measured, check.mirror_prediction(pair, 10.9, 4.0, 4.0), tolerance)
    assert result.passed
    result = Result("per device")
    result.compare("sigma(dI/I)", measured, check.mirror_prediction(per_device, 10.9, 4.0, 4.0), tolerance)
    assert not result.passed


def test_mirror_ratios_by_hand():
    raw = {"i(e0)": np.array([-1.01e-6]), "i(e1)": np.array([0.98e-6])}
    assert check.mirror_ratios(raw, 2, 1.0) == pytest.approx([0.01, -0.02])


def test_mirror_without_a_pair_fails():
    with pytest.raises(SpiceError, match=r"has no i\(e1\)"):
        check.mirror_ratios({"i(e0)": np.array([1.01e-6])}, 2, 1.0)


def test_identical_mirror_draws_fail():
    with pytest.raises(SpiceError, match="not all different"):
        check.mirror_ratios({"i(e0)": np.array([1.01e-6]), "i(e1)": np.array([1.01e-6])}, 2, 1.0)


@pytest.mark.parametrize("scale, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_fit_against_the_kit_at_the_tolerance(kit_env, scale, passes, device):
    fitted = {name: dict(pelgrom.kit_coefficients(name)) for name in ("nmos", "pmos")}
    fitted[device]["a_vt_mv_um"] *= scale
    result = check.kit(fitted, 0.10)
    assert result.passed is passes, result.text()


# REAL RUNS

@pytest.mark.parametrize("device, length, gm_id", [("nmos", 1.0, 12.0), ("pmos", 2.0, 10.0)])
def test_small_sweep_against_operating_point(spice_env, tmp_path, device, length, gm_id):
    chosen = settings.read(SETTINGS)
    chosen["sweep"]["vsb"] = [0.0, 0.3]
    chosen["sweep"][device]["lengths_um"] = [1.0, 2.0]
    path = sweep.one(chosen, device, "tt", 27, tmp_path)
    assert path == tmp_path / "tables" / f"{device}_tt_27.npz"
    assert not (tmp_path / "runs" / f"{device}_tt_27" / "sweep.raw").exists()

    chosen["checks"]["operating_point"] = {"device": device, "corner": "tt", "temperature": 27,
                                           "length_um": length, "vds": 1.2, "vsb": 0.3, "gm_id": gm_id}
    result = check.operating_point(chosen, table.Tables(tmp_path / "tables"), tmp_path)
    assert result.passed, result.text()


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_direct_crossing_is_where_the_model_reaches_gm_id(spice_env, tmp_path, device):
    point = dict(PROJECT_CROSSING, device=device, window=0.05)
    output = spice.run(check.crossing_deck(point, 10.0, 0.7), tmp_path / "sweep", "crossing")
    found = check._printed(output, ["crossing_vgs", "crossing_ids"])

    # An operating point at the VGS found
    model = kit.MODELS[device]
    sign = 1 if device == "nmos" else -1
    names = [f"@n.xm.n{model}[gm]", f"@n.xm.n{model}[ids]"]
    deck = "\n".join([f"{model} at the crossing", ".lib cornerMOShv.lib mos_tt", ".temp 27",
                      f"vd d 0 {sign * 1.65}", f"vg g 0 {found['crossing_vgs']}", "vb b 0 0",
                      f"xm d g 0 b {model} w=10.0u l=1.0u", ".control", "op", "print " + " ".join(names), ".endc", ".end"])
    direct = check._printed(spice.run(deck + "\n", tmp_path / "op", "op"), names)
    assert abs(direct[names[0]] / direct[names[1]]) == pytest.approx(15.0, rel=1e-4)
    assert abs(direct[names[1]]) == pytest.approx(abs(found["crossing_ids"]), rel=1e-4)


BUILT_TABLE = ROOT / "build" / "devices" / "tables" / "nmos_tt_27.npz"


def built_tables():
    # make test builds the tables before pytest, so a missing one is a failure and never a skip
    assert BUILT_TABLE.is_file(), f"{BUILT_TABLE} is missing; run make devices"
    return table.Tables(BUILT_TABLE.parent)


def test_linear_solve_missed_the_crossing_on_the_built_tables(spice_env, tmp_path):
    chosen = settings.read(ROOT / "sizing" / "devices.toml")
    point = check.crossing_point(chosen)
    built = built_tables().get(point["device"], point["corner"], point["temperature"])
    where = point["length_um"], point["vds"], point["vsb"]
    assert point["length_um"] in built.lengths and point["vsb"] in built.vsb

    # The former solve, with its ID read from the same Hermite curve
    curves = built._curves(list(built.lengths).index(point["length_um"]), list(built.vsb).index(point["vsb"]), point["vds"])
    former = built.lookup(*where, vgs=linear_gate(built, curves, point["gm_id"]))
    looked = built.lookup(*where, gm_id=point["gm_id"])

    output = spice.run(check.crossing_deck(point, built.width, looked["vgs"]), tmp_path, "crossing")
    direct = check._printed(output, ["crossing_vgs", "crossing_ids"])
    id_w = direct["crossing_ids"] / built.width
    limit, tolerance = chosen["checks"]["crossing_vgs_limit_mv"], chosen["checks"]["crossing_tolerance"]
    assert abs(former["id_w"] / id_w - 1) > tolerance
    assert 1e3 * abs(former["vgs"] - direct["crossing_vgs"]) > limit
    assert abs(looked["id_w"] / id_w - 1) <= tolerance
    assert 1e3 * abs(looked["vgs"] - direct["crossing_vgs"]) <= limit


@pytest.mark.parametrize("length, vds, id_w", [(0.8, 3.0, 2e-7), (0.8, 3.0, 3e-8), (2.0, 1.65, 1e-7), (0.45, 0.6, 5e-6)])
def test_lookup_by_current_on_the_built_tables(length, vds, id_w):
    # Before the current was solved on the Hermite curve, these returned 0.5 to 2.8 % more than asked for
    point = built_tables().get("nmos", "tt", 27).lookup(length, vds, 0.0, id_w=id_w)
    assert point["id_w"] == pytest.approx(id_w, rel=1e-9)


def test_small_monte_carlo_gives_the_kit_pair_sigma(spice_env, tmp_path):
    # 100 samples give the sigma within about 7 %, and a per-device A_VT would lie 29 % low
    chosen = settings.read(SETTINGS)
    point = pelgrom.one(chosen, "nmos", 0, tmp_path)
    assert (point["width_um"], point["length_um"], point["samples"], point["seed"]) == (1.0, 1.0, 100, 11)
    assert point["sigma_vth_pair"] == pytest.approx(1e-3 * pelgrom.kit_coefficients("nmos")["a_vt_mv_um"], rel=0.2)
    assert not (tmp_path / "runs" / "mc_nmos_0" / "mc.raw").exists()


def test_small_mirror_monte_carlo(spice_env, tmp_path):
    chosen = settings.read(SETTINGS)
    spice.run(check.mirror_deck(chosen, "pmos"), tmp_path, "mirror")
    ratios = check.mirror_ratios(spice.read_raw(tmp_path / "mirror.raw"), 20, 1.0)
    assert ratios.size == 20
    assert 0.001 < np.std(ratios, ddof=1) < 0.1


def test_deck_with_unknown_model_fails(spice_env, tmp_path):
    deck = "unknown model\nvd d 0 1\nxm d d 0 0 nomodel w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="ngspice failed in .*deck.sp: Error: unknown subckt"):
        spice.run(deck, tmp_path)


# COMMAND LINE

def test_command_line_without_settings_fails(kit_env, tmp_path, capsys):
    assert cli.main(["devices", "check", str(tmp_path / "absent.toml"), "--out", str(tmp_path)]) == 1
    assert "absent.toml: no such file" in capsys.readouterr().err


def test_command_line_check_before_build_fails(kit_env, tmp_path, capsys):
    assert cli.main(["devices", "check", str(SETTINGS), "--out", str(tmp_path)]) == 1
    assert "no Pelgrom fit (run make)" in capsys.readouterr().err
