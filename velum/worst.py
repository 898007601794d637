import math
from dataclasses import dataclass


class WorstError(ValueError):
    pass


@dataclass(frozen=True)
class Pick:
    """The value of a row with the least margin, where it came from, and its margin in the row's unit.

    A missing or non-finite value is a miss with a margin of minus infinity, and reason says what was wrong.
    code is the index of the value among its corner's values, one a gain code, or None where the corner has
    one value only (a figure such as gain_top_db that names its own code).
    """
    row: str
    value: float
    corner: str
    code: int
    margin: float
    reason: str = ""

    @property
    def met(self):
        return self.margin >= 0


def bounds(row):
    """The row's lower and upper limits, None where it has none; a row needs at least one."""
    if not isinstance(row, dict) or not isinstance(row.get("name"), str):
        raise WorstError(f"a row without a name: {row!r}")
    found = []
    for key in ("min", "max"):
        limit = row.get(key)
        if limit is not None and (isinstance(limit, bool) or not isinstance(limit, (int, float))
                                  or not math.isfinite(limit)):
            raise WorstError(f"row {row['name']}: {key} = {limit!r} is not a finite number")
        found.append(limit)
    low, high = found
    if low is None and high is None:
        raise WorstError(f"row {row['name']} has no limit to take a margin from")
    if low is not None and high is not None and low > high:
        raise WorstError(f"row {row['name']}: min {low:g} lies above max {high:g}")
    return low, high


def margin(row, value):
    """Distance of a value inside the row's limits, negative outside; the nearer limit counts."""
    low, high = bounds(row)
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def scale(row):
    """The size against which a margin is normalised: the larger bound's magnitude, or 1 for a bound at 0."""
    low, high = bounds(row)
    size = max(abs(limit) for limit in (low, high) if limit is not None)
    return size if size > 0 else 1.0


def worst(row, results, corners):
    """The least margin of a row over corners and codes.

    results maps a corner's name to its values in code order. Every corner listed must have at least one value,
    and a missing, non-numeric or non-finite value anywhere makes the row a miss at that place, whatever
    comes before or after it.
    """
    bounds(row)
    if not corners:
        raise WorstError(f"row {row['name']}: no corner to take the worst of")
    pick = None
    for corner in corners:
        values = results.get(corner)
        if not values:
            return Pick(row["name"], math.nan, corner, None, -math.inf, f"no value at {corner}")
        for index, value in enumerate(values):
            code = index if len(values) > 1 else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                where = f"{corner}, code {code}" if code is not None else corner
                return Pick(row["name"], math.nan, corner, code, -math.inf, f"{value!r} at {where}")
            found = margin(row, value)
            if pick is None or found < pick.margin:
                pick = Pick(row["name"], value, corner, code, found)
    return pick


def worst_of_outcomes(rows, outcomes, corners):
    """Each row's pick from one candidate's outcomes, which map a corner's name to its batch.Outcome.

    A row's figure is bench.name, so a row of a bench that was not run fails here rather than passing unseen.
    A failed outcome has no figures, so it misses every row.
    """
    picks = {}
    for row in rows:
        bench, _, name = str(row.get("figure", "")).partition(".")
        if not bench or not name:
            raise WorstError(f"row {row.get('name', '?')}: figure {row.get('figure')!r} is not bench.name")
        results = {}
        for corner in corners:
            outcome = outcomes.get(corner, {}).get(bench)
            if outcome is None:
                raise WorstError(f"row {row['name']}: the bench {bench} was not run at {corner}")
            results[corner] = outcome.figures.get(name, [])
        pick = worst(row, results, corners)
        failed = [f"{corner}: {outcomes[corner][bench].failed}" for corner in corners if outcomes[corner][bench].failed]
        if failed:
            pick = Pick(pick.row, math.nan, pick.corner, pick.code, -math.inf, "; ".join(failed))
        picks[row["name"]] = pick
    return picks
