import pytest

from buttress.arrays import tiling
from buttress.arrays.tiling import TilingError

COUNTS = [
    {"ref": 4, "up": 4},
    {"ref": 4, "leg": 4, "dn": 4},
    {"a": 2, "b": 2},
    {"a": 3, "b": 2, "c": 4},
    {"a": 6, "b": 6, "c": 6, "d": 6},
    {"c1": 38, "c2": 2},
]


@pytest.mark.parametrize("groups", COUNTS, ids=lambda g: "-".join(f"{k}{v}" for k, v in g.items()))
@pytest.mark.parametrize("reverse", [False, True])
def test_every_centroid_on_the_centre(groups, reverse):
    if reverse:
        groups = dict(reversed(list(groups.items())))
    grid = tiling.place(groups)
    assert sum(len(row) for row in grid) == sum(groups.values())
    for name, count in groups.items():
        assert sum(row.count(name) for row in grid) == count
        assert tiling.centroid(grid, name) == tiling.centre(grid)


def test_pump_arrays_share_every_row_and_column():
    for groups in COUNTS[:2]:
        assert tiling.owned_lines(tiling.place(groups)) == []


def test_centroid_against_hand_calculation():
    grid = [["a", "a", "b"],
            ["b", "a", "b"]]
    # a sits at (0,0), (0,1) and (1,1): rows (0 + 0 + 1) / 3, columns (0 + 1 + 1) / 3
    assert tiling.centroid(grid, "a") == pytest.approx((1 / 3, 2 / 3))
    # b sits at (0,2), (1,0) and (1,2): rows (0 + 1 + 1) / 3, columns (2 + 0 + 2) / 3
    assert tiling.centroid(grid, "b") == pytest.approx((2 / 3, 4 / 3))
    assert tiling.centre(grid) == (0.5, 1.0)


def test_second_moments_against_hand_calculation():
    grid = [["a", "b", "b", "a"],
            ["b", "a", "a", "b"]]
    # about (0.5, 1.5): rows all 0.25, columns (2.25 + 2.25 + 0.25 + 0.25) / 4, cross terms cancel
    assert tiling.moments(grid, "a") == pytest.approx((0.25, 1.25, 0.0))


def test_least_cost_in_both_orders():
    groups = {"a": 4, "b": 4}
    good = [["a", "b", "b", "a"], ["b", "a", "a", "b"]]
    poor = [["a", "a", "b", "b"], ["b", "b", "a", "a"]]
    assert tiling.cost(good, groups) < tiling.cost(poor, groups)
    assert tiling.least_cost([good, poor], groups) == good
    assert tiling.least_cost([poor, good], groups) == good
    assert tiling.least_cost([], groups) is None


def test_owned_lines_found():
    grid = [["a", "a"], ["b", "b"]]
    assert tiling.owned_lines(grid) == [("row", 0, "a"), ("row", 1, "b")]
    assert tiling.owned_lines([["a", "b"], ["a", "b"]]) == [("column", 0, "a"), ("column", 1, "b")]


def test_dummy_ring():
    grid = tiling.with_dummies([["a", "b"], ["b", "a"]])
    assert len(grid) == 4 and all(len(row) == 4 for row in grid)
    assert grid[0] == [tiling.DUMMY] * 4 and grid[-1] == [tiling.DUMMY] * 4
    assert [row[0] for row in grid] == [tiling.DUMMY] * 4
    assert grid[1][1:3] == ["a", "b"]


@pytest.mark.parametrize("groups", [{"a": 3, "b": 3}, {"a": 1, "b": 1}, {"a": 2, "b": 1, "c": 1}])
def test_impossible_groups_fail(groups):
    with pytest.raises(TilingError, match="cannot be placed common-centroid"):
        tiling.place(groups)


def test_impossible_shape_fails():
    with pytest.raises(TilingError, match="does not hold"):
        tiling.place({"a": 4, "b": 4}, rows=3, columns=3)
    with pytest.raises(TilingError, match="cannot be placed"):
        tiling.place({"a": 3, "b": 3}, rows=2, columns=3)


@pytest.mark.parametrize("groups, message", [
    ({}, "non-empty"),
    ([("a", 2)], "non-empty"),
    ({"A": 2}, "lower case"),
    ({"2a": 2}, "lower case"),
    ({"dummy": 2}, "dummy ring"),
    ({"a": 0}, "at least 1"),
    ({"a": 2.0}, "whole number"),
    ({"a": "4"}, "whole number"),
    ({"a": True}, "whole number"),
])
def test_garbled_groups_fail(groups, message):
    with pytest.raises(TilingError, match=message):
        tiling.place(groups)


def test_loop_filter_counts():
    # C1 : C2 is 9 : 1. Ten units leave both groups odd with no centre site, and twenty place in 4 x 5.
    with pytest.raises(TilingError, match="cannot be placed common-centroid"):
        tiling.place({"c1": 9, "c2": 1})
    grid = tiling.place({"c1": 18, "c2": 2})
    assert (len(grid), len(grid[0])) == (4, 5)
    assert tiling.centroid(grid, "c2") == tiling.centre(grid)
