import math
import tomllib

import pytest

from best_tail.pareto import ParetoError, dominates, front, spread

OBJECTIVES = ("delay_ps", "power_uw", "area_um2")


def read_case(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def case_paths(cases, prefix):
    paths = sorted(cases.glob(f"pareto_{prefix}_*.toml"))
    assert paths, f"no pareto_{prefix}_*.toml cases"
    return paths


def names(points):
    return [point["name"] for point in points]


# FRONT CASES

@pytest.mark.parametrize("reverse", [False, True], ids=["given", "reversed"])
def test_front_cases(cases, reverse):
    for path in case_paths(cases, "front"):
        table = read_case(path)
        points = table["point"][::-1] if reverse else table["point"]
        assert set(table["expected"]) <= set(names(points)), path.name
        kept = names(front(points, OBJECTIVES))
        assert kept == [name for name in names(points) if name in table["expected"]], path.name


def test_front_keeps_whole_rows_in_input_order():
    points = [
        {"name": "slow", "delay_ps": 400, "power_uw": 10, "area_um2": 30, "drive": 1},
        {"name": "worse", "delay_ps": 410, "power_uw": 11, "area_um2": 31, "drive": 1},
        {"name": "fast", "delay_ps": 200, "power_uw": 30, "area_um2": 60, "drive": 2},
    ]
    kept = front(points, OBJECTIVES)
    assert kept == [points[0], points[2]]
    assert kept[0] is points[0]


def test_single_objective_keeps_every_least():
    points = [{"delay_ps": 300}, {"delay_ps": 200}, {"delay_ps": 200}]
    assert front(points, ["delay_ps"]) == [points[1], points[2]]


# GARBLED INPUT

def test_garbled_points_raise_with_index_and_key(cases):
    for path in case_paths(cases, "garbled"):
        table = read_case(path)
        with pytest.raises(ParetoError) as raised:
            front(table["point"], OBJECTIVES)
        message = str(raised.value)
        assert f"point {table['index']} " in message and table["key"] in message, path.name


@pytest.mark.parametrize("value", [None, "300", math.nan, math.inf, False, [300]])
def test_bad_value_raises(value):
    points = [{"delay_ps": 300, "power_uw": 20, "area_um2": 40}, {"delay_ps": value, "power_uw": 20, "area_um2": 40}]
    with pytest.raises(ParetoError, match="point 1 .*delay_ps"):
        front(points, OBJECTIVES)


def test_point_that_is_not_a_table_raises():
    with pytest.raises(ParetoError, match="point 0 "):
        front(["a"], OBJECTIVES)


@pytest.mark.parametrize("objectives", [[], (), "delay_ps"])
def test_bad_objective_list_raises(objectives):
    with pytest.raises(ParetoError):
        front([{"delay_ps": 300}], objectives)
    with pytest.raises(ParetoError):
        dominates({"delay_ps": 300}, {"delay_ps": 400}, objectives)


def test_error_is_a_value_error():
    assert issubclass(ParetoError, ValueError)


# DOMINANCE

def test_dominates_needs_one_strictly_better():
    a = {"delay_ps": 300, "power_uw": 20, "area_um2": 40}
    worse_area = dict(a, area_um2=41)
    trade = dict(a, delay_ps=250, power_uw=25)
    assert not dominates(a, dict(a), OBJECTIVES)
    assert dominates(a, worse_area, OBJECTIVES) and not dominates(worse_area, a, OBJECTIVES)
    assert not dominates(a, trade, OBJECTIVES) and not dominates(trade, a, OBJECTIVES)


def test_dominates_rejects_garbled_point():
    with pytest.raises(ParetoError, match="point b .*power_uw"):
        dominates({"delay_ps": 1, "power_uw": 1}, {"delay_ps": 1, "power_uw": math.nan}, ["delay_ps", "power_uw"])


# BRUTE FORCE

FIXED = [
    (300, 20, 40), (300, 20, 40), (250, 30, 40), (250, 30, 45),
    (400, 10, 50), (400, 10, 49), (260, 25, 38), (500, 40, 60),
]


def test_front_matches_brute_force():
    points = [{"id": i, "delay_ps": d, "power_uw": p, "area_um2": a} for i, (d, p, a) in enumerate(FIXED)]

    # A point goes when another is no larger anywhere and the two differ
    expected = []
    for i, mine in enumerate(FIXED):
        beaten = False
        for j, theirs in enumerate(FIXED):
            if i != j and theirs != mine and all(theirs[k] <= mine[k] for k in range(3)):
                beaten = True
        if not beaten:
            expected.append(i)

    assert [point["id"] for point in front(points, OBJECTIVES)] == expected
    assert expected == [0, 1, 2, 5, 6]


# SPREAD

@pytest.mark.parametrize("reverse", [False, True], ids=["given", "reversed"])
def test_spread_cases(cases, reverse):
    for path in case_paths(cases, "spread"):
        table = read_case(path)
        points = table["point"][::-1] if reverse else table["point"]
        assert names(spread(points, table["key"], table["count"])) == table["expected"], path.name


def test_spread_of_one_is_the_least():
    points = [{"delay_ps": 300}, {"delay_ps": 100}, {"delay_ps": 200}]
    assert spread(points, "delay_ps", 1) == [points[1]]


def test_spread_of_two_is_the_ends():
    points = [{"delay_ps": 300}, {"delay_ps": 100}, {"delay_ps": 200}, {"delay_ps": 150}]
    assert spread(points, "delay_ps", 2) == [points[1], points[0]]


def test_spread_count_equal_to_points_returns_all_sorted():
    points = [{"delay_ps": 300}, {"delay_ps": 100}, {"delay_ps": 200}]
    assert spread(points, "delay_ps", 3) == [points[1], points[2], points[0]]


def test_spread_of_nothing_is_nothing():
    assert spread([], "delay_ps", 3) == []


@pytest.mark.parametrize("count", [0, -1, 1.0, True, None])
def test_spread_bad_count_raises(count):
    with pytest.raises(ParetoError, match="count"):
        spread([{"delay_ps": 100}, {"delay_ps": 200}], "delay_ps", count)


@pytest.mark.parametrize("point", [{}, {"delay_ps": math.nan}, {"delay_ps": "fast"}])
def test_spread_garbled_point_raises(point):
    with pytest.raises(ParetoError, match="point 1 "):
        spread([{"delay_ps": 100}, point, {"delay_ps": 300}], "delay_ps", 2)
