import re

import pytest

from buttress.devices import spice

from conftest import CASES, ROOT, run_on_standin, substitute

BENCH = ROOT / "benches" / "pump_switching.sp"
STANDIN = CASES / "pump_switching_standin.sp"
FIGURES = ["charge_fc", "settling_fc", "offset_ns", "ripple_mv", "dummy_mv", "settle_ns", "up_turn_on_ns",
           "dn_turn_on_ns", "turn_on_ns", "up_turn_off_ns", "dn_turn_off_ns", "turn_off_ns", "up_ua", "dn_ua"]
ICP = 2e-6
WIDTH = 15e-9       # UP and DN both high in lock, at half swing
C2 = 5e-12
DELAY = 1e-9        # the stand-in's own turn-on and turn-off delay


def standin(**parameters):
    return substitute(STANDIN.read_text(), parameters)


def run_bench(tmp_path, pump, **bench):
    """The testbench on a stand-in pump, with the bench's own parameters changed."""
    return run_on_standin(tmp_path, substitute(BENCH.read_text(), bench), pump, "pump_switching", FIGURES)


# CHARGE IN LOCK

@pytest.mark.parametrize("up, down, vlock", [(2.2e-6, 2.0e-6, 1.0), (2.0e-6, 2.2e-6, 2.3)])
def test_charge_offset_and_ripple(kit_env, tmp_path, up, down, vlock):
    figures = run_bench(tmp_path, standin(iup=up, idn=down), vlock=vlock)
    charge = (up - down) * WIDTH
    assert figures["charge_fc"] == pytest.approx(charge * 1e15, abs=0.02)
    assert figures["settling_fc"] == pytest.approx(charge * 1e15, abs=0.02)
    assert figures["offset_ns"] == pytest.approx(-charge / ICP * 1e9, abs=0.01)
    # The pulse is far shorter than 559k x 5p, so the net charge lands on C2 before it spreads to C1
    assert figures["ripple_mv"] == pytest.approx(abs(charge) / C2 * 1e3, abs=0.01)
    assert figures["up_ua"] == pytest.approx(up * 1e6, rel=1e-3)
    assert figures["dn_ua"] == pytest.approx(down * 1e6, rel=1e-3)


def test_settling_figure_is_the_first_period(kit_env, tmp_path):
    # UP and DN are both high for the 14 ns flat top and a third of each 1 ns edge
    figures = run_bench(tmp_path, standin(first_extra=0.1e-6))
    assert figures["settling_fc"] == pytest.approx(0.1e-6 * (14 + 2 / 3) * 1e-9 * 1e15, abs=0.01)
    assert figures["charge_fc"] == pytest.approx(0, abs=0.01)


# DUMMY NODE

@pytest.mark.parametrize("during, after", [(3e-3, -2e-3), (2e-3, -3e-3)])
def test_dummy_figure_takes_the_larger_extreme(kit_env, tmp_path, during, after):
    figures = run_bench(tmp_path, standin(pulse_gap=during, after_gap=after))
    assert figures["dummy_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("after, settle", [(-1.1e-3, 199.5), (-0.9e-3, 0)])
def test_settling_past_and_short_of_1_mv(kit_env, tmp_path, after, settle):
    # The gap moves for 200 ns from the start of the falling edge, on top of a 5 mV offset that does
    # not count. Settling is counted from the edge's half swing, 0.5 ns later.
    figures = run_bench(tmp_path, standin(offset=5e-3, after_gap=after, after_time=200e-9))
    assert figures["settle_ns"] == pytest.approx(settle, abs=1.0)
    assert figures["dummy_mv"] == pytest.approx(5.0, abs=0.01)


# TURN-ON AND TURN-OFF

@pytest.mark.parametrize("up_delay, dn_delay", [(4e-9, 2e-9), (2e-9, 4e-9)])
def test_turn_on_and_off_take_the_slower_source(kit_env, tmp_path, up_delay, dn_delay):
    figures = run_bench(tmp_path, standin(up_delay=up_delay, dn_delay=dn_delay))
    for edge in ("on", "off"):
        assert figures[f"up_turn_{edge}_ns"] == pytest.approx(up_delay * 1e9, abs=0.05)
        assert figures[f"dn_turn_{edge}_ns"] == pytest.approx(dn_delay * 1e9, abs=0.05)
        assert figures[f"turn_{edge}_ns"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("source, fraction, turn_on", [
    ("up", 0.89, 200),
    ("up", 0.91, DELAY * 1e9),
    ("dn", 0.89, 200),
    ("dn", 0.91, DELAY * 1e9),
])
def test_source_short_of_90_percent_of_icp_reads_the_whole_pulse(kit_env, tmp_path, source, fraction, turn_on):
    figures = run_bench(tmp_path, standin(**{f"i{source}": fraction * ICP}))
    assert figures[f"{source}_turn_on_ns"] == pytest.approx(turn_on, abs=0.05)
    assert figures["turn_on_ns"] == pytest.approx(turn_on, abs=0.05)


@pytest.mark.parametrize("source, current, tail, turn_off", [
    ("up", 2.0e-6, 0.11, 51),
    ("up", 2.0e-6, 0.09, 1),
    ("dn", 2.0e-6, 0.11, 51),
    ("up", 2.2e-6, 0.095, 1),    # above 10 % of Icp, under 10 % of its own current
    ("up", 1.9e-6, 0.103, 1),    # above 10 % of its own current, under 10 % of Icp
])
def test_tail_past_and_short_of_10_percent(kit_env, tmp_path, source, current, tail, turn_off):
    # A tail of the set fraction lasts 50 ns after the source's own 1 ns delay
    pump = standin(**{f"i{source}": current, f"{source}_tail": tail, "tail_time": 50e-9})
    figures = run_bench(tmp_path, pump)
    assert figures[f"{source}_turn_off_ns"] == pytest.approx(turn_off, abs=0.5)
    assert figures["turn_off_ns"] == pytest.approx(turn_off, abs=0.5)


def test_source_off_before_the_half_swing_reads_zero(kit_env, tmp_path):
    # Both sources switch at 80 % of the swing, so they are off 0.3 ns before the falling half swing
    figures = run_bench(tmp_path, standin(level=0.8, up_delay=1e-12, dn_delay=1e-12))
    assert figures["up_turn_on_ns"] == pytest.approx(0.3, abs=0.05)
    for name in ("up_turn_off_ns", "dn_turn_off_ns", "turn_off_ns"):
        assert figures[name] == pytest.approx(0, abs=0.3)


# MISSING INPUT

def test_pump_without_dummy_node_fails(kit_env, tmp_path):
    pump = re.sub(r"\bdummy\b", "follower", standin())
    with pytest.raises(spice.SpiceError, match="xdut.dummy"):
        run_bench(tmp_path, pump)


def test_missing_pump_fails(kit_env, tmp_path):
    pump = standin().replace("chargepump", "pump")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        run_bench(tmp_path, pump)
