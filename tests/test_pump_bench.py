import pytest

from conftest import CASES, ROOT, run_on_standin, substitute

BENCH = ROOT / "benches" / "pump_currents.sp"
STANDIN = CASES / "pump_standin.sp"
FIGURES = ["mismatch_max_pct", "mismatch_min_pct", "idd_ua", "iup_ua", "idn_ua", "buffer_offset_mv", "vstart_v"]


def run_bench(tmp_path, **parameters):
    """The testbench on the stand-in pump, at 3.3 V, with the stand-in's parameters changed."""
    standin = substitute(STANDIN.read_text(), parameters)
    return run_on_standin(tmp_path, BENCH.read_text(), standin, "pump_currents", FIGURES)


def hand_mismatch(up, down):
    return 100 * (up - down) / ((up + down) / 2)


@pytest.mark.parametrize("up, down", [(2.1e-6, 2.0e-6), (2.0e-6, 2.1e-6)])
def test_mismatch_sign_and_currents(kit_env, tmp_path, up, down):
    figures = run_bench(tmp_path, iup0=up, idn0=down)
    assert figures["mismatch_max_pct"] == pytest.approx(hand_mismatch(up, down), abs=1e-3)
    assert figures["mismatch_min_pct"] == pytest.approx(hand_mismatch(up, down), abs=1e-3)
    assert figures["iup_ua"] == pytest.approx(up * 1e6, rel=1e-4)
    assert figures["idn_ua"] == pytest.approx(down * 1e6, rel=1e-4)
    assert figures["buffer_offset_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("slope, largest, smallest", [
    (0.1e-6 / 1.7, hand_mismatch(2.1e-6, 2.0e-6), 0.0),     # UP rises with VCTRL, largest at 2.5 V
    (-0.1e-6 / 1.7, 0.0, hand_mismatch(1.9e-6, 2.0e-6)),    # UP falls with VCTRL, smallest at 2.5 V
])
def test_largest_and_smallest_over_the_sweep(kit_env, tmp_path, slope, largest, smallest):
    figures = run_bench(tmp_path, iup_slope=slope)
    assert figures["mismatch_max_pct"] == pytest.approx(largest, abs=1e-3)
    assert figures["mismatch_min_pct"] == pytest.approx(smallest, abs=1e-3)


@pytest.mark.parametrize("extra_up, extra_dn", [(0.5e-6, 0), (0, 0.5e-6)])
def test_supply_figure_takes_the_larger_state(kit_env, tmp_path, extra_up, extra_dn):
    # UP source 2 uA plus IBIAS 2 uA in both states, and 0.5 uA more in one of them
    figures = run_bench(tmp_path, extra_up=extra_up, extra_dn=extra_dn)
    assert figures["idd_ua"] == pytest.approx(4.5, rel=1e-3)


def test_start_voltage_with_the_output_source_removed(kit_env, tmp_path):
    assert run_bench(tmp_path)["vstart_v"] == pytest.approx(1.2, abs=1e-3)
