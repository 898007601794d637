import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import area, batch, design as designs, journal, screen, search, spec, worst

ENGINES = ("pymoo", "optuna")
OPTIMISER_KEYS = {"engine", "seed", "budget", "population", "corners", "benches", "cell", "rows", "row", "guard",
                  "screen_margin_db", "budget_file", "wiring", "start_from_design"}


class OptimiseError(ValueError):
    pass


@dataclass(frozen=True)
class Settings:
    engine: str
    seed: int
    budget: int
    population: int
    corners: tuple
    benches: tuple
    cell: str
    rows: tuple
    guards: dict
    screen_margin_db: float = None
    budget_file: str = ""
    wiring: bool = False
    start_from_design: bool = False


@dataclass
class Trial:
    """One evaluated candidate: its sizes, area, the pick of each row and the normalised constraints.

    A constraint is at most zero where the row is met with its guard band to spare. reason is empty for a
    feasible trial, and otherwise says why it was rejected.
    """
    number: int
    candidate: dict
    area_um2: float = math.nan
    picks: dict = field(default_factory=dict)
    constraints: list = field(default_factory=list)
    reason: str = ""

    @property
    def feasible(self):
        return not self.reason


def _number(value, what, kind=(int, float)):
    if isinstance(value, bool) or not isinstance(value, kind) or (isinstance(value, float) and not math.isfinite(value)):
        raise OptimiseError(f"{what} = {value!r} is not a {'whole number' if kind is int else 'number'}")
    return value


def load_settings(path):
    """The [optimiser] table of a search file, with its rows resolved against the sign-off configuration."""
    path = Path(path)
    table = designs.read_toml(path, OptimiseError).get("optimiser")
    if not isinstance(table, dict):
        raise OptimiseError(f"{path}: no [optimiser] table")
    unknown = sorted(set(table) - OPTIMISER_KEYS)
    if unknown:
        raise OptimiseError(f"{path}: [optimiser] has unknown keys {unknown}")
    missing = sorted({"engine", "seed", "budget", "population", "corners", "benches", "guard"} - set(table))
    if missing:
        raise OptimiseError(f"{path}: [optimiser] misses {missing}")

    if table["engine"] not in ENGINES:
        raise OptimiseError(f"{path}: engine {table['engine']!r} is not one of {', '.join(ENGINES)}")
    seed = _number(table["seed"], f"{path}: seed", int)
    budget = _number(table["budget"], f"{path}: budget", int)
    population = _number(table["population"], f"{path}: population", int)
    if not 2 <= population <= budget:
        raise OptimiseError(f"{path}: needs 2 <= population <= budget, not {population} and {budget}")

    known = {corner.name: corner for corner in spec.corners(spec.load())}
    corners = table["corners"]
    if not isinstance(corners, list) or not corners or any(name not in known for name in corners):
        raise OptimiseError(f"{path}: corners must list corners of the specification ({', '.join(known)})")
    benches = table["benches"]
    if not isinstance(benches, list) or not benches or any(name not in batch.PRINTED for name in benches):
        raise OptimiseError(f"{path}: benches must list benches of the batch runner ({', '.join(batch.PRINTED)})")

    # rows named from sign-off, or written out in the file for a case of its own
    if ("rows" in table) == ("row" in table):
        raise OptimiseError(f"{path}: give either rows (names of sign-off rows) or [[optimiser.row]] entries")
    if "rows" in table:
        signed = spec.rows()
        names = table["rows"]
        if not isinstance(names, list) or not names or any(name not in signed for name in names):
            raise OptimiseError(f"{path}: rows must name rows of the sign-off configuration")
        rows = tuple(signed[name] for name in names)
    else:
        rows = tuple(table["row"]) if isinstance(table["row"], list) else ()
        if not rows:
            raise OptimiseError(f"{path}: no [[optimiser.row]]")
    for row in rows:
        try:
            worst.bounds(row)
        except worst.WorstError as error:
            raise OptimiseError(f"{path}: {error}") from None
        bench = str(row.get("figure", "")).partition(".")[0]
        if bench not in benches:
            raise OptimiseError(f"{path}: row {row['name']} needs the bench {bench!r}, which is not listed")
        if row.get("stretch"):
            raise OptimiseError(f"{path}: row {row['name']} is a stretch row and binds nothing")

    guards = table["guard"]
    names = {row["name"] for row in rows}
    if not isinstance(guards, dict) or set(guards) != names:
        raise OptimiseError(f"{path}: [optimiser.guard] must give a guard band for exactly the rows {sorted(names)}")
    for name, value in guards.items():
        if _number(value, f"{path}: guard {name}") < 0:
            raise OptimiseError(f"{path}: guard {name} is negative")
    # the equation screen, for the whole chain only, drops a candidate that misses a gain row by more than its margin
    margin = table.get("screen_margin_db")
    if margin is not None:
        if _number(margin, f"{path}: screen_margin_db") <= 0:
            raise OptimiseError(f"{path}: screen_margin_db must be above zero")
        if table.get("cell", "linear_driver") != "linear_driver" or not isinstance(table.get("budget_file"), str):
            raise OptimiseError(f"{path}: the screen needs the cell linear_driver and a budget_file of the stages "
                                "after the VGA")
    # every cell of the searched netlist carries the wiring estimate of its plan, and the first trial can be the
    # design point itself
    flags = {name: table.get(name, False) for name in ("wiring", "start_from_design")}
    for name, value in flags.items():
        if not isinstance(value, bool):
            raise OptimiseError(f"{path}: {name} must be true or false, not {value!r}")
    return Settings(table["engine"], seed, budget, population, tuple(corners), tuple(benches),
                    table.get("cell", "linear_driver"), rows, dict(guards), margin, table.get("budget_file", ""),
                    **flags)


def constraint(pick, row, guard):
    """Normalised shortfall of a row's pick against its limit less the guard band; at most zero is met."""
    if not math.isfinite(pick.margin):
        return math.inf
    return (guard - pick.margin) / worst.scale(row)


def objective(trial):
    """What the search minimises: the summed device and resistor footprint."""
    return trial.area_um2


def evaluate(space, settings, base, candidates, folder, workers=1, first_number=0):
    """Trials of the candidates: area, then every bench at every corner through the batch runner."""
    trials = []
    corners = [spec.corner(name) for name in settings.corners]
    budget_db = screen.load_budget(settings.budget_file) if settings.screen_margin_db is not None else None
    for offset, candidate in enumerate(candidates):
        trial = Trial(first_number + offset, candidate)
        try:
            point = search.apply(base, candidate)
            trial.area_um2 = area.design_area(point, settings.cell)[0]
        except (designs.DesignError, area.AreaError) as error:
            trial.reason = f"design: {error}"
        if not trial.reason and settings.screen_margin_db is not None:
            _, rejections = screen.screen(screen.candidate_of_design(point), budget_db, settings.screen_margin_db,
                                          corners, strict=False)
            if rejections:
                trial.reason = "screen: " + "; ".join(rejections)
        trials.append(trial)

    runnable = [trial for trial in trials if not trial.reason]
    if runnable:
        outcomes = {bench: batch.run(bench, corners, base, space.keys, [trial.candidate for trial in runnable],
                                     Path(folder), workers, wiring=settings.wiring) for bench in settings.benches}
        for index, trial in enumerate(runnable):
            by_corner = {corner.name: {bench: outcomes[bench][corner.name][index] for bench in settings.benches}
                         for corner in corners}
            trial.picks = worst.worst_of_outcomes(settings.rows, by_corner, list(settings.corners))
            trial.constraints = [constraint(trial.picks[row["name"]], row, settings.guards[row["name"]])
                                 for row in settings.rows]
            missed = [row["name"] for row, value in zip(settings.rows, trial.constraints) if value > 0]
            if missed:
                trial.reason = "missed " + ", ".join(missed)
    for trial in trials:
        if not trial.constraints:
            trial.constraints = [math.inf] * len(settings.rows)
    return trials


@dataclass
class Result:
    trials: list
    best: Trial = None
    first_feasible: int = None
    best_found: int = None

    @property
    def least_violating(self):
        """The trial whose worst constraint is least, reported when no trial is feasible."""
        return min(self.trials, key=lambda trial: (max(trial.constraints), trial.number)) if self.trials else None


def summarise(trials):
    """The best feasible trial (least objective, earlier on a tie) and the counts to the first and the best."""
    result = Result(trials)
    for count, trial in enumerate(trials, 1):
        if not trial.feasible:
            continue
        if result.first_feasible is None:
            result.first_feasible = count
        if result.best is None or objective(trial) < objective(result.best):
            result.best, result.best_found = trial, count
    return result


def grid(space, settings, folder, workers=1):
    """Every point of the search space, evaluated in one batch."""
    base = designs.load_design(space.design)
    counts = [variable.count for variable in space.variables]
    total = math.prod(counts)
    if total > settings.budget * 100:
        raise OptimiseError(f"the grid holds {total} points, too many to run exhaustively")
    indices = numpy.stack(numpy.meshgrid(*[numpy.arange(count) for count in counts], indexing="ij"), -1).reshape(-1, len(counts))
    candidates = [{variable.key: variable.value(int(step)) for variable, step in zip(space.variables, row)}
                  for row in indices]
    return summarise(evaluate(space, settings, base, candidates, folder, workers))


def run(space, settings, folder, workers=1, journal_path=None, progress=None):
    """The search with the engine of the settings, one batch of candidates at a time, until the budget of
    evaluations is spent.

    With a journal, every trial is appended to it as soon as its batch ends, and a journal left by the same
    search is read first: its trials are taken as they stand and never run again.
    """
    base = designs.load_design(space.design)
    done = journal.start(journal_path, space.path, settings.engine, settings.seed) if journal_path else []
    known = dict(done)
    trials = [trial for _, trial in done]

    def evaluate_steps(rows):
        """Trials of the rows, running only those not known yet, within the budget."""
        fresh = [row for row in dict.fromkeys(rows) if row not in known][:settings.budget - len(trials)]
        if fresh:
            candidates = [{variable.key: variable.value(step) for variable, step in zip(space.variables, row)}
                          for row in fresh]
            found = evaluate(space, settings, base, candidates, Path(folder) / f"batch{len(trials)}", workers,
                             len(trials))
            for row, trial in zip(fresh, found):
                if journal_path:
                    journal.append(journal_path, journal.trial_record(trial, row))
                known[row] = trial
                trials.append(trial)
            if progress:
                progress(trials, settings)
        return [known.get(row) for row in rows]

    if progress and trials:
        progress(trials, settings)
    engines = {"pymoo": _run_pymoo, "optuna": _run_optuna}
    engines[settings.engine](space, settings, evaluate_steps, trials, journal_path)
    return summarise(trials)


def _run_pymoo(space, settings, evaluate_steps, trials, journal_path):
    """pymoo's genetic algorithm on the variables' steps; a journal is replayed by asking the same populations
    again, since the algorithm is deterministic for its seed and the results it is told."""
    from pymoo.algorithms.soo.nonconvex.ga import GA
    from pymoo.core.problem import Problem
    from pymoo.operators.crossover.sbx import SBX
    from pymoo.operators.mutation.pm import PM
    from pymoo.operators.repair.rounding import RoundingRepair
    from pymoo.operators.sampling.rnd import IntegerRandomSampling
    from pymoo.termination import get_termination

    counts = numpy.array([variable.count for variable in space.variables])
    problem = Problem(n_var=len(counts), n_obj=1, n_ieq_constr=len(settings.rows), xl=numpy.zeros(len(counts)),
                      xu=counts - 1, vtype=int)
    sampling = IntegerRandomSampling()
    if settings.start_from_design:
        generator = numpy.random.default_rng(settings.seed)
        sampling = numpy.array([[generator.integers(count) for count in counts] for _ in range(settings.population)])
        sampling[0] = search.steps_of(space, designs.load_design(space.design))
    algorithm = GA(pop_size=settings.population, sampling=sampling,
                   crossover=SBX(prob=0.9, eta=3.0, vtype=float, repair=RoundingRepair()),
                   mutation=PM(eta=3.0, vtype=float, repair=RoundingRepair()), eliminate_duplicates=True)
    algorithm.setup(problem, termination=get_termination("n_eval", settings.budget), seed=settings.seed, verbose=False)

    while algorithm.has_next() and len(trials) < settings.budget:
        population = algorithm.ask()
        rows = [tuple(int(step) for step in row) for row in population.get("X")]
        values = evaluate_steps(rows)

        # a candidate cut by the budget is given an infinite violation, so it is never taken as a result
        population.set("F", numpy.array([[objective(trial) if trial and math.isfinite(trial.area_um2) else math.inf]
                                         for trial in values]),
                       "G", numpy.array([trial.constraints if trial else [math.inf] * len(settings.rows)
                                         for trial in values]))
        algorithm.tell(infills=population)


# Optuna's constraints must be finite, so a missing row stands at this violation
OPTUNA_MISS = 1e9


def _run_optuna(space, settings, evaluate_steps, trials, journal_path):
    """Optuna's TPE sampler with constraints, asked and told in batches of the population size. The study is kept
    in Optuna's journal storage beside the project's journal, so the sampler resumes with what it was told."""
    import optuna
    from optuna.storages import JournalStorage
    from optuna.storages.journal import JournalFileBackend
    from optuna.trial import TrialState

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=settings.seed)
    if journal_path:
        study_path = Path(f"{journal_path}.optuna")
        check_optuna_journal(study_path)
        storage = JournalStorage(JournalFileBackend(str(study_path)))
    else:
        storage = None
    study = optuna.create_study(study_name="velum", storage=storage, load_if_exists=True, direction="minimize",
                                sampler=sampler)
    digest = journal.search_digest(space.path)
    if study.user_attrs.get("sha256", digest) != digest:
        raise journal.JournalError(f"{study_path}: written by another search; move it aside to start afresh")
    study.set_user_attr("sha256", digest)

    # trials asked but never told before a stop are closed, and their candidates come back through the cache
    for stale in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        study.tell(stale.number, state=TrialState.FAIL)
    if settings.start_from_design and not study.trials:
        start = search.steps_of(space, designs.load_design(space.design))
        study.enqueue_trial({variable.key: step for variable, step in zip(space.variables, start)})

    asked = 0
    while len(trials) < settings.budget and asked < 20 * settings.budget:
        batch = [study.ask() for _ in range(settings.population)]
        asked += len(batch)
        rows = [tuple(trial.suggest_int(variable.key, 0, variable.count - 1) for variable in space.variables)
                for trial in batch]
        values = evaluate_steps(rows)
        for trial, value in zip(batch, values):
            if value is None or not math.isfinite(value.area_um2):
                study.tell(trial, state=TrialState.FAIL)
                continue
            for row, constraint in zip(settings.rows, value.constraints):
                trial.set_constraint(row["name"], min(constraint, OPTUNA_MISS))
            study.tell(trial, objective(value))


def check_optuna_journal(path):
    """Refuses an Optuna journal with a line that is not a JSON operation, which Optuna might skip or misread."""
    import json
    if not path.exists():
        return
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise journal.JournalError(f"{path}: cannot be read ({error})") from None
    for number, line in enumerate(lines, 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            record = None
        if not isinstance(record, dict) or "op_code" not in record:
            raise journal.JournalError(f"{path}, line {number}: not an Optuna journal operation")
