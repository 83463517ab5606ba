import math
import re

import pytest

from buttress.devices import spice

from conftest import CASES, ROOT, run_on_standin, substitute

BENCH = ROOT / "benches" / "pump_stability.sp"
STANDIN = CASES / "pump_stability_standin.sp"
FIGURES = ["peak_mv", "ring_ratio", "decay_ns", "slew_v_us"]
C2 = 5e-12
C = 1e-12           # the stand-in's dummy node
WINDOW = 2500       # ns

IDEAL = """\
.subckt chargepump UP UPB DN DNB IBIAS VCTRL EN VDD VSS
rbias IBIAS VSS 100k
edummy dummy VSS VCTRL VSS 1
.ends chargepump
"""


def standin(**parameters):
    return substitute(STANDIN.read_text(), parameters)


def first_order(tau):
    # The series L only adds a pole at 0.1 ns
    return {"r": tau / C, "l": tau / C * 0.1e-9}


def second_order(period, zeta):
    omega = 2 * math.pi / period
    inductance = 1 / (omega ** 2 * C)
    return {"r": 2 * zeta * math.sqrt(inductance / C), "l": inductance}


def run_bench(tmp_path, pump, **bench):
    """The testbench on a stand-in pump, with the bench's own parameters changed."""
    return run_on_standin(tmp_path, substitute(BENCH.read_text(), bench), pump, "pump_stability", FIGURES)


# RINGING

@pytest.mark.parametrize("kick, vlock", [
    (10e-15, 1.65),     # kick up, the first extreme is the low one
    (50e-15, 2.3),      # kick down, the first extreme is the high one
])
def test_second_order_ring_ratio_and_peak(kit_env, tmp_path, kick, vlock):
    zeta = 0.3
    figures = run_bench(tmp_path, standin(**second_order(200e-9, zeta)), kick=f"{kick * 1e15:g}f", vlock=vlock)
    # The filter's slow redistribution after the kick adds about 0.01 to the overshoot
    assert figures["ring_ratio"] == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.015)
    assert figures["peak_mv"] == pytest.approx(kick / C2 * 1e3, rel=0.01)


def test_sustained_oscillation(kit_env, tmp_path):
    # 1 mOhm in series keeps tanh's argument finite and damps nothing
    figures = run_bench(tmp_path, standin(**{**second_order(100e-9, 0), "r": 1e-3}))
    assert figures["ring_ratio"] == pytest.approx(1, abs=0.01)
    assert figures["decay_ns"] == pytest.approx(WINDOW, abs=25)


# DECAY AND SLEW

@pytest.mark.parametrize("kick", [10e-15, 50e-15])
def test_first_order_decay(kit_env, tmp_path, kick):
    tau = 30e-9
    figures = run_bench(tmp_path, standin(**first_order(tau)), kick=f"{kick * 1e15:g}f")
    # The buffer lags VCTRL as the kick spreads from C2 to C1, which shortens the 50 fC figure by about 4 %
    assert figures["decay_ns"] == pytest.approx(tau * math.log(kick / C2 / 1e-3) * 1e9, rel=0.05)
    assert figures["ring_ratio"] == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("vlock, clip", [(0.8, {"bottom": 0.7995}), (2.5, {"top": 2.5005})])
def test_slew_with_the_kick_toward_the_middle(kit_env, tmp_path, vlock, clip):
    # The buffer's range ends 0.5 mV past VCTRL on the outer side, so a kick the wrong way stops the run
    figures = run_bench(tmp_path, standin(r=1e3, l=1e-6, current_limit=10e-9, **clip), vlock=vlock)
    assert figures["slew_v_us"] == pytest.approx(10e-9 / C * 1e-6, rel=0.01)
    assert figures["peak_mv"] == pytest.approx(2.0, rel=0.02)


def test_ideal_buffer_reads_zero(kit_env, tmp_path):
    figures = run_bench(tmp_path, IDEAL)
    assert figures["peak_mv"] == 0
    assert figures["ring_ratio"] == 0
    assert figures["decay_ns"] == 0
    # The dummy node follows the kick itself, 10 fC on 5 pF in 1 ns
    assert figures["slew_v_us"] == pytest.approx(2.0, rel=0.01)


# MISSING INPUT

def test_pump_without_dummy_node_fails(kit_env, tmp_path):
    pump = re.sub(r"\bdummy\b", "follower", standin())
    with pytest.raises(spice.SpiceError, match="xdut.dummy"):
        run_bench(tmp_path, pump)


def test_buffer_that_does_not_follow_fails(kit_env, tmp_path):
    # Clipped 0.5 mV above VCTRL, the dummy node never reaches 80 % of the 2 mV step
    with pytest.raises(spice.SpiceError, match="out of interval"):
        run_bench(tmp_path, standin(top=1.6505))
