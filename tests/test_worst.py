import math

import pytest

from velum import batch, worst

GAIN = {"name": "gain_top", "figure": "ac.gain_top_db", "min": 14}
SUPPLY = {"name": "supply", "figure": "dc.idd_ma", "max": 25}
OFFSET = {"name": "offset", "figure": "offset.vos_mv", "min": -20, "max": 20}
CORNERS = ["tt", "slow", "fast"]


@pytest.mark.parametrize("row, low, high, expected", [
    (GAIN, 15.0, 14.5, 14.5), (SUPPLY, 23.0, 24.5, 24.5), (OFFSET, -18.0, 19.0, 19.0), (OFFSET, 19.0, -19.5, -19.5)])
def test_unequal_corners_in_both_orders(row, low, high, expected):
    for first, second in ((low, high), (high, low)):
        pick = worst.worst(row, {"tt": [16.0 if row is GAIN else 0.0], "slow": [first], "fast": [second]}, CORNERS)
        assert pick.value == expected
        assert pick.corner == ("slow" if first == expected else "fast")


def test_unequal_codes_in_both_orders():
    for values in ([15.0, 14.2, 16.0], [16.0, 14.2, 15.0]):
        pick = worst.worst(GAIN, {"tt": values, "slow": [15.0], "fast": [15.0]}, CORNERS)
        assert (pick.value, pick.corner, pick.code) == (14.2, "tt", values.index(14.2))
        assert pick.margin == pytest.approx(0.2)


@pytest.mark.parametrize("position", [0, -1])
@pytest.mark.parametrize("row", [GAIN, SUPPLY, OFFSET])
def test_nan_first_or_last_is_a_miss(row, position):
    values = [14.5, 15.0, 15.5]
    values.insert(len(values) if position == -1 else 0, math.nan)
    pick = worst.worst(row, {"tt": [15.0], "slow": values, "fast": [15.0]}, CORNERS)
    assert not pick.met and pick.margin == -math.inf
    assert (pick.corner, pick.code) == ("slow", values.index(values[position]) if position == 0 else 3)


@pytest.mark.parametrize("corner", ["tt", "fast"])
def test_nan_corner_first_or_last_is_a_miss(corner):
    results = {"tt": [15.0], "slow": [15.0], "fast": [15.0]} | {corner: [math.nan]}
    pick = worst.worst(GAIN, results, CORNERS)
    assert not pick.met and pick.corner == corner


@pytest.mark.parametrize("results", [{"tt": [15.0], "slow": [15.0]}, {"tt": [15.0], "slow": [15.0], "fast": []},
                                     {"tt": [15.0], "slow": ["15"], "fast": [15.0]},
                                     {"tt": [15.0], "slow": [None], "fast": [15.0]}])
def test_missing_or_garbled_value_is_a_miss(results):
    assert not worst.worst(GAIN, results, CORNERS).met


@pytest.mark.parametrize("row, value, met", [
    (GAIN, 14.0, True), (GAIN, 14.0 - 1e-9, False), (SUPPLY, 25.0, True), (SUPPLY, 25.0 + 1e-9, False),
    (OFFSET, 20.0, True), (OFFSET, -20.0, True), (OFFSET, 20.0 + 1e-9, False), (OFFSET, -20.0 - 1e-9, False)])
def test_at_the_limit_and_just_past_it(row, value, met):
    pick = worst.worst(row, {"tt": [value]}, ["tt"])
    assert pick.met is met


@pytest.mark.parametrize("row, match", [
    ({"name": "noise", "figure": "noise.vn_out_mv"}, "no limit"),
    ({"name": "gain_top", "figure": "ac.gain_top_db", "min": "14"}, "not a finite number"),
    ({"name": "gain_top", "figure": "ac.gain_top_db", "min": math.nan}, "not a finite number"),
    ({"name": "offset", "figure": "offset.vos_mv", "min": 20, "max": -20}, "lies above"),
    ({"figure": "ac.gain_top_db", "min": 14}, "without a name"),
])
def test_garbled_row_fails(row, match):
    with pytest.raises(worst.WorstError, match=match):
        worst.worst(row, {"tt": [15.0]}, ["tt"])


def test_no_corner_fails():
    with pytest.raises(worst.WorstError, match="no corner"):
        worst.worst(GAIN, {"tt": [15.0]}, [])


def test_scale_of_each_kind_of_row():
    assert worst.scale(GAIN) == 14 and worst.scale(SUPPLY) == 25 and worst.scale(OFFSET) == 20
    assert worst.scale({"name": "gain_step", "min": 0}) == 1.0


def outcome(**figures):
    return batch.Outcome(figures={name: list(values) for name, values in figures.items()})


def test_rows_from_outcomes_and_a_failed_corner():
    good = {"tt": {"ac": outcome(gain_top_db=[15.0]), "dc": outcome(idd_ma=[20.0, 24.0])},
            "slow": {"ac": outcome(gain_top_db=[14.5]), "dc": outcome(idd_ma=[21.0])}}
    picks = worst.worst_of_outcomes([GAIN, SUPPLY], good, ["tt", "slow"])
    assert (picks["gain_top"].value, picks["gain_top"].corner) == (14.5, "slow")
    assert (picks["supply"].value, picks["supply"].corner, picks["supply"].code) == (24.0, "tt", 1)

    broken = good | {"slow": {"ac": batch.Outcome(failed="ngspice: Error"), "dc": outcome(idd_ma=[21.0])}}
    picks = worst.worst_of_outcomes([GAIN, SUPPLY], broken, ["tt", "slow"])
    assert not picks["gain_top"].met and "ngspice: Error" in picks["gain_top"].reason
    assert picks["supply"].met


def test_a_row_of_a_bench_not_run_fails():
    with pytest.raises(worst.WorstError, match="thd was not run"):
        worst.worst_of_outcomes([{"name": "thd", "figure": "thd.thd_pct", "max": 2}],
                                {"tt": {"ac": outcome(gain_top_db=[15.0])}}, ["tt"])
    with pytest.raises(worst.WorstError, match="not bench.name"):
        worst.worst_of_outcomes([{"name": "thd", "figure": "thd_pct", "max": 2}], {"tt": {}}, ["tt"])


def test_code_is_the_index_among_several_values_and_none_for_one():
    assert worst.worst(GAIN, {"tt": [15.0, 14.5]}, ["tt"]).code == 1
    assert worst.worst(GAIN, {"tt": [14.5]}, ["tt"]).code is None
