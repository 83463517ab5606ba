import re

import pytest

from buttress.chargepump import loop
from buttress.devices import spice

from conftest import CASES, ROOT, substitute

BENCH = (ROOT / "benches" / "pump_loop.sp").read_text()
BUFFER = (CASES / "loop_buffer.sp").read_text()
STANDIN = CASES / "loop_standin.sp"
TYPICAL = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
OUTPUT = """unity_mhz = 1.590567e+00
phase_margin_deg = 8.550307e+01
gain_margin_db = 2.618532e+01
dc_gain_db = 1.179178e+02
dc_phase_deg = -2.831100e-02
"""


# OPEN-LOOP NETLIST

def test_open_loop_moves_exactly_the_two_gates():
    before = BUFFER.splitlines()
    after = loop.open_loop(BUFFER).splitlines()
    changed = [(old, new) for old, new in zip(before[:-1], after) if old != new]
    assert changed == [
        ("XMN1 a1 dummy tn VSS sg13_hv_nmos w=4u l=4u ng=1 m=1", "XMN1 a1 sense tn VSS sg13_hv_nmos w=4u l=4u ng=1 m=1"),
        ("XMP1 c1 dummy tp VDD sg13_hv_pmos w=4u l=4u ng=1 m=1", "XMP1 c1 sense tp VDD sg13_hv_pmos w=4u l=4u ng=1 m=1"),
    ]
    added = [line for line in after[len(before) - 1:] if not line.startswith("*")]
    assert added == ["vprobe sense dummy dc 0 ac 1", "iprobe 0 sense dc 0 ac 0", ".ends chargepump"]


def edited(pattern, replacement):
    """The buffer netlist with one edit inside the chargepump subcircuit only."""
    head, tail = BUFFER.split(".subckt chargepump")
    tail, count = re.subn(pattern, replacement, tail, count=1, flags=re.MULTILINE)
    assert count == 1
    return head + ".subckt chargepump" + tail


@pytest.mark.parametrize("device", ["XMN1", "XMP1"])
def test_missing_device_fails(device):
    with pytest.raises(loop.LoopError, match=f"no device {device}"):
        loop.open_loop(edited(rf"^{device} .*\n", ""))


def test_missing_subcircuit_fails():
    with pytest.raises(loop.LoopError, match="no subcircuit chargepump"):
        loop.open_loop(BUFFER.replace("chargepump", "pump"))


@pytest.mark.parametrize("device, net", [("XMN1", "VCTRL"), ("XMP1", "x")])
def test_gate_not_on_the_dummy_node_fails(device, net):
    with pytest.raises(loop.LoopError, match=f"{device} has its gate on {net}, not on dummy"):
        loop.open_loop(edited(rf"^({device} \S+) dummy ", rf"\1 {net} "))


def test_existing_sense_net_fails():
    with pytest.raises(loop.LoopError, match="already has a net sense"):
        loop.open_loop(edited(r"^XMO dummy x ", "XMO dummy sense "))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no such file"):
        loop.write_open(tmp_path / "none.spice", tmp_path / "open.spice")


# BENCH

def test_deck_takes_the_corner_the_control_voltage_and_the_open_netlist(tmp_path):
    deck = loop.deck(BENCH, dict(TYPICAL, name="ss", process="ss", vdd=3.0), 2.3, tmp_path / "open.spice", ROOT)
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".param vdd=3.0" in deck
    assert ".param vlock=2.3" in deck
    assert f".include {tmp_path / 'open.spice'}" in deck
    assert f".include {ROOT}/build/arrays/pump_up_array.spice" in deck
    assert "chargepump.spice" not in deck
    with pytest.raises(loop.LoopError, match="no .param vlock"):
        loop.deck(BENCH.replace(".param vlock=1.65", ""), TYPICAL, 1.0, tmp_path / "open.spice", ROOT)


def run_standin(tmp_path, **parameters):
    """The bench on the stand-in follower at tt and VCTRL = 1.65 V, with the stand-in's parameters changed."""
    (tmp_path / "standin.sp").write_text(substitute(STANDIN.read_text(), parameters))
    bench = re.sub(r"^\.include \S+_array\.spice\n", "", BENCH, flags=re.MULTILINE)
    output = spice.run(loop.deck(bench, TYPICAL, 1.65, tmp_path / "standin.sp", ROOT), tmp_path / "run", "pump_loop")
    return loop.figures(output)


# Hand values from the stand-in's T = gm rout / (1 + s rout cout) / (1 + s (rbuf cbuf + rbuf cpole + rpole cpole)
# + s^2 rbuf cbuf rpole cpole). The op-amp case has its poles at 100.1 Hz, 9.05 MHz and 176 MHz, so T falls
# through one at gm rout times 100.1 Hz, with a phase of -90.6 degrees. The lower pole at 70.9 kHz sits at
# the crossover, where |T| = 1 gives 70.8 kHz and a phase of -134.9 degrees. The swapped order puts that
# pole in the input stage (rout cout = 2.245 us) and the dominant pole at the output (11 kOhm and
# 144.5 nF, 100.1 Hz). The phase passes -180 degrees at 39.9 MHz and at 3.53 MHz.
@pytest.mark.parametrize("parameters, unity_khz, margin_deg, gain_margin_db", [
    ({}, 100.1, 89.4, 65.3),
    ({"cpole": "204p"}, 70.83, 45.1, 64.9),
    ({"cout": "2.245p", "cpole": "144.5n"}, 70.83, 45.1, 64.9),
], ids=["op-amp", "lower-pole", "lower-pole-first"])
def test_loop_gain_of_a_known_follower(kit_env, tmp_path, parameters, unity_khz, margin_deg, gain_margin_db):
    figures = run_standin(tmp_path, **parameters)
    assert 10 ** (figures["dc_gain_db"] / 20) == pytest.approx(1000, rel=0.02)
    assert figures["dc_phase_deg"] == pytest.approx(0, abs=0.5)
    assert figures["unity_mhz"] * 1e3 == pytest.approx(unity_khz, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(margin_deg, abs=0.5)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin_db, abs=0.2)


# FIGURES AND TABLE

def test_figures_are_read():
    assert loop.figures(OUTPUT) == {"unity_mhz": 1.590567, "phase_margin_deg": 85.50307, "gain_margin_db": 26.18532,
                                    "dc_gain_db": 117.9178, "dc_phase_deg": -0.028311}


@pytest.mark.parametrize("output, message", [
    (OUTPUT.replace("phase_margin_deg = 8.550307e+01\n", ""), "printed no phase_margin_deg"),
    (OUTPUT.replace("1.590567e+00", "1.59x567e+00"), "garbled"),
    (OUTPUT.replace("2.618532e+01", "nan"), "gain_margin_db = nan"),
    (OUTPUT.replace("1.179178e+02", ""), "garbled"),
    ("", "printed no unity_mhz"),
    (OUTPUT.replace("-2.831100e-02", "1.799717e+02"), "not negative feedback"),
])
def test_missing_or_garbled_figures_fail(output, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.figures(output)


def figures_with(margin):
    return {"unity_mhz": 1.5, "phase_margin_deg": margin, "gain_margin_db": 25.0, "dc_gain_db": 110.0, "dc_phase_deg": 0.0}


@pytest.mark.parametrize("margins", [(70.0, 60.0), (60.0, 70.0)])
def test_table_names_the_least_phase_margin(tmp_path, margins):
    results = [("tt", 0.8, figures_with(80.0)), ("tt", 2.5, figures_with(margins[0])),
               ("ss", 0.8, figures_with(margins[1])), ("ss", 2.5, figures_with(75.0))]
    where = ("tt", 2.5) if margins[0] < margins[1] else ("ss", 0.8)
    assert loop.least(results)[:2] == where
    path = loop.table(results, tmp_path / "pump_loop.rst", "build/chargepump/chargepump.spice", "benches/pump_loop.sp")
    text = path.read_text()
    assert text.startswith(".. Generated by buttress pump-loop from the sized netlist build/chargepump/chargepump.spice "
                           "and benches/pump_loop.sp, do not edit.\n")
    assert f"60.0 degrees, at {where[0]} and VCTRL = {where[1]:g} V" in text
    rows = [line for line in text.splitlines() if line.startswith("| tt ") or line.startswith("| ss ")]
    assert len(rows) == 2
    assert [cell.strip() for cell in rows[0].split("|")[1:-1]] == \
        ["tt", "80.0", "1.50", f"{margins[0]:.1f}", "1.50", "110.0", "25.0"]


def test_table_without_every_point_fails(tmp_path):
    results = [("tt", 0.8, figures_with(80.0)), ("tt", 2.5, figures_with(70.0)), ("ss", 0.8, figures_with(60.0))]
    with pytest.raises(loop.LoopError, match="no result at"):
        loop.table(results, tmp_path / "pump_loop.rst", "netlist", "bench")
