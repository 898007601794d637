import hashlib
import json
import math
import os
from pathlib import Path

from .worst import Pick

KIND = "velum-search-journal"


class JournalError(ValueError):
    pass


def search_digest(search_path):
    """SHA-256 of the search file's text, which ties a journal to the search that wrote it."""
    try:
        return hashlib.sha256(Path(search_path).read_bytes()).hexdigest()
    except OSError as error:
        raise JournalError(f"{search_path}: {error.strerror}") from None


def header(search_path, engine, seed):
    return {"kind": KIND, "search": str(search_path), "sha256": search_digest(search_path), "engine": engine,
            "seed": seed}


def _number(value):
    # JSON has no NaN or infinity, so they travel as text
    if isinstance(value, float) and not math.isfinite(value):
        return repr(value)
    return value


def _float(value, where):
    if isinstance(value, str) and value in ("nan", "inf", "-inf"):
        return float(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise JournalError(f"{where}: {value!r} is not a number")
    return float(value)


def trial_record(trial, steps):
    return {"number": trial.number, "steps": list(steps), "candidate": trial.candidate,
            "area_um2": _number(trial.area_um2), "reason": trial.reason,
            "constraints": [_number(value) for value in trial.constraints],
            "picks": {name: {"value": _number(pick.value), "corner": pick.corner, "code": pick.code,
                             "margin": _number(pick.margin), "reason": pick.reason}
                      for name, pick in trial.picks.items()}}


def append(path, record):
    """One line at the end of the journal, flushed to disk before the search goes on."""
    with open(path, "a") as stream:
        stream.write(json.dumps(record, sort_keys=True) + "\n")
        stream.flush()
        os.fsync(stream.fileno())


def start(path, search_path, engine, seed):
    """A new journal with its header, or the trials of the one already there when it is this search's."""
    path = Path(path)
    expected = header(search_path, engine, seed)
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        append(path, expected)
        return []
    return read(path, expected)


def read(path, expected=None):
    """The trials of a journal as records, checked line by line; a line that is cut short at the end is refused
    too, so a journal is never repaired or trimmed here."""
    from .optimise import Trial
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise JournalError(f"{path}: cannot be read ({error})") from None
    if not lines:
        raise JournalError(f"{path}: the journal is empty, not even a header")
    try:
        found = json.loads(lines[0])
    except json.JSONDecodeError:
        raise JournalError(f"{path}, line 1: not a journal header") from None
    if not isinstance(found, dict) or found.get("kind") != KIND:
        raise JournalError(f"{path}, line 1: not a velum search journal")
    if expected is not None:
        for key in ("sha256", "engine", "seed"):
            if found.get(key) != expected[key]:
                raise JournalError(f"{path}: written by another search ({key} {found.get(key)!r}, "
                                   f"not {expected[key]!r}); move it aside to start afresh")

    trials, steps = [], []
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}, line {number}"
        try:
            record = json.loads(line)
            trial = Trial(int(record["number"]), dict(record["candidate"]), _float(record["area_um2"], where),
                          reason=str(record["reason"]))
            trial.constraints = [_float(value, where) for value in record["constraints"]]
            trial.picks = {name: Pick(name, _float(pick["value"], where), str(pick["corner"]),
                                      None if pick["code"] is None else int(pick["code"]),
                                      _float(pick["margin"], where), str(pick["reason"]))
                           for name, pick in record["picks"].items()}
            step = tuple(int(value) for value in record["steps"])
        except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
            raise JournalError(f"{where}: not a trial record ({error})") from None
        if trial.number != len(trials):
            raise JournalError(f"{where}: trial {trial.number} where trial {len(trials)} was due")
        if step in steps:
            raise JournalError(f"{where}: the candidate of trial {steps.index(step)} again")
        trials.append(trial)
        steps.append(step)
    return list(zip(steps, trials))
