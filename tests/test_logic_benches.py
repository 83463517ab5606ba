import pytest

from conftest import CASES, ROOT, run_on_standin, substitute

LOGIC = ROOT / "benches" / "logic_cells.sp"
TOGGLE = ROOT / "benches" / "dffr_toggle.sp"
STANDIN = CASES / "logic_standin.sp"
FUNCTIONS = ["inv_function", "nand2_function", "nor2_function", "dffr_capture", "dffr_hold", "dffr_reset"]
DELAYS = ["inv_rise_ns", "inv_fall_ns", "nand2_rise_ns", "nand2_fall_ns", "nor2_rise_ns", "nor2_fall_ns",
          "dffr_clk_q_rise_ns", "dffr_clk_q_fall_ns"]
TOGGLE_FIGURES = ["divide_by", "q_periods", "period_error_ns", "clk_to_q_rise_ns", "clk_to_q_fall_ns"]
# The bench's step control leaves up to 8 ps on the stand-in's sharp switching, far less than the 100 ps
# between its rise and fall times
TOLERANCE = 0.015
HOLD_LIMIT = 0.693147 / 1e-6    # a store that leaks at this rate (1/s) crosses half way in the 1 us hold


def run_logic(tmp_path, supply=3.3, **standin):
    bench = LOGIC.read_text().replace(".control", f".param vdd={supply}\n.control", 1)
    return run_on_standin(tmp_path, bench, substitute(STANDIN.read_text(), standin), "logic_cells", FUNCTIONS + DELAYS)


def run_toggle(tmp_path, bench=None, **standin):
    bench = bench or TOGGLE.read_text()
    return run_on_standin(tmp_path, bench, substitute(STANDIN.read_text(), standin), "dffr_toggle", TOGGLE_FIGURES)


def failed(figures):
    return sorted(name for name in FUNCTIONS if figures[name] != 1)


# LOGIC CELLS

@pytest.mark.parametrize("supply, first, second", [(3.3, 0.1, 0.15), (3.0, 0.15, 0.1), (3.6, 0.15, 0.1)])
def test_good_cells_pass_with_their_delays(kit_env, tmp_path, supply, first, second):
    figures = run_logic(tmp_path, supply, nand2_a=f"{first}n", nand2_b=f"{second}n", nor2_a=f"{second}n",
                        nor2_b=f"{first}n")
    assert failed(figures) == []
    # Each gate's figure is its slower input, 0.15 ns, plus the output's own rise or fall time
    expected = {"inv_rise_ns": 0.3, "inv_fall_ns": 0.2, "nand2_rise_ns": 0.45, "nand2_fall_ns": 0.35,
                "nor2_rise_ns": 0.45, "nor2_fall_ns": 0.35, "dffr_clk_q_rise_ns": 0.3, "dffr_clk_q_fall_ns": 0.2}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=TOLERANCE), name


@pytest.mark.parametrize("fault, caught", [
    ({"nand2_and": 1}, ["nand2_function"]),
    ({"nor2_ignore_b": 1}, ["nor2_function"]),
    ({"dffr_falling": 1}, ["dffr_capture", "dffr_hold", "dffr_reset"]),
    ({"dffr_sync": 1}, ["dffr_reset"]),
    ({"dffr_leak": 1e7}, ["dffr_hold"]),
])
def test_wrong_cells_fail(kit_env, tmp_path, fault, caught):
    assert failed(run_logic(tmp_path, **fault)) == caught


# An RC output crosses 0.9 of its swing ln(10) / ln(2) = 3.32 times its half-way delay after its input.
# The gates are read from 7.9 ns after the input's half swing, Q and QN from 4.9 ns after the clock's and
# from 2.9 ns after RN's.
@pytest.mark.parametrize("fault, caught", [
    ({"inv_fall": "2.3n"}, []),
    ({"inv_fall": "2.45n"}, ["inv_function"]),
    ({"dffr_rise": "1.4n"}, ["dffr_reset"]),
    ({"dffr_rise": "1.55n"}, ["dffr_capture", "dffr_hold", "dffr_reset"]),
    ({"dffr_fall": "0.85n"}, []),
    ({"dffr_fall": "0.9n"}, ["dffr_reset"]),
    ({"dffr_leak": 0.9 * HOLD_LIMIT}, []),
    ({"dffr_leak": 1.1 * HOLD_LIMIT}, ["dffr_hold"]),
])
def test_limits_of_the_checks(kit_env, tmp_path, fault, caught):
    assert failed(run_logic(tmp_path, **fault)) == caught


# TOGGLE

def test_good_toggle_divides_by_two(kit_env, tmp_path):
    figures = run_toggle(tmp_path)
    assert figures["divide_by"] == 2
    assert figures["q_periods"] == 1
    assert figures["period_error_ns"] == pytest.approx(0, abs=TOLERANCE)
    assert figures["clk_to_q_rise_ns"] == pytest.approx(0.3, abs=TOLERANCE)
    assert figures["clk_to_q_fall_ns"] == pytest.approx(0.2, abs=TOLERANCE)


@pytest.mark.parametrize("ratio, divide_by", [(1, 1), (3, 64 / 21), (0, 64)])
def test_wrong_ratio_fails(kit_env, tmp_path, ratio, divide_by):
    figures = run_toggle(tmp_path, dffr_ratio=ratio)
    assert figures["divide_by"] == pytest.approx(divide_by, rel=1e-6)
    assert figures["q_periods"] == 0


# Every other Q rise comes late or early by the skew, so the periods are 40 ns plus and minus it
@pytest.mark.parametrize("skew, periods", [(0.08, 1), (-0.08, 1), (0.12, 0), (-0.12, 0)])
def test_periods_past_0_1_ns_fail(kit_env, tmp_path, skew, periods):
    figures = run_toggle(tmp_path, dffr_skew=f"{skew}n")
    assert figures["divide_by"] == 2
    assert figures["q_periods"] == periods
    assert figures["period_error_ns"] == pytest.approx(abs(skew), abs=TOLERANCE)


# FIGURES

def test_missing_figure_fails(kit_env, tmp_path):
    bench = TOGGLE.read_text().replace(" q_periods period_error_ns", " period_error_ns")
    with pytest.raises(AssertionError):
        run_toggle(tmp_path, bench)


def test_garbled_figure_fails(kit_env, tmp_path):
    bench = TOGGLE.read_text().replace("\nprint clock_rises", "\necho divide_by = two\nprint clock_rises")
    bench = bench.replace(" divide_by q_periods", " q_periods")
    with pytest.raises(ValueError):
        run_toggle(tmp_path, bench)
