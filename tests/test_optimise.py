import dataclasses
import math

import pytest

from conftest import CASES, ROOT
from velum import batch, optimise, search, worst

GRID_CASE = CASES / "grid_search.toml"


@pytest.fixture
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def grid_and_search(tmp_path, seed=None):
    space = search.load(GRID_CASE)
    settings = optimise.load_settings(GRID_CASE)
    if seed is not None:
        settings = dataclasses.replace(settings, seed=seed)
    workers = min(2, batch.usable_cores())
    found = optimise.grid(space, settings, tmp_path / "grid", workers)
    feasible = [trial.area_um2 for trial in found.trials if trial.feasible]
    assert feasible, "the grid case has no feasible point"
    result = optimise.run(space, settings, tmp_path / "search", workers)
    assert settings.budget < len(found.trials) / 2
    assert len(result.trials) <= settings.budget
    return min(feasible), len(found.trials), result, settings


def check_within_five_percent(grid_best, grid_size, result, settings, capsys=None):
    best = result.best.area_um2 if result.best else math.inf
    show(capsys, f"grid: best area {grid_best:.1f} um2 over {grid_size} points; optimiser (seed {settings.seed}): "
          f"best area {best:.1f} um2 after {len(result.trials)} evaluations, first feasible at "
          f"{result.first_feasible}, best at {result.best_found}")
    assert best <= 1.05 * grid_best, \
        f"the optimiser's best area {best:.1f} um2 is not within 5 % of the grid's best {grid_best:.1f} um2"


def show(capsys, text):
    """Prints past pytest's capture, so that CI's log holds the figure."""
    if capsys is None:
        print(text)
        return
    with capsys.disabled():
        print(f"\n{text}")


def test_grid_search_acceptance(tmp_path, in_root, capsys, ngspice_present):
    check_within_five_percent(*grid_and_search(tmp_path), capsys)


@pytest.mark.xfail(strict=True, reason="with seed 5 and 36 evaluations the search stops at 2985 um2 against the "
                                       "grid's 2750 um2, 9 % over, on the same case that seeds 1 to 4 solve")
def test_grid_search_with_seed_5(tmp_path, in_root, ngspice_present):
    check_within_five_percent(*grid_and_search(tmp_path, seed=5))


# trials without simulation
def trial(number, area_um2, constraints):
    found = optimise.Trial(number, {}, area_um2, constraints=list(constraints))
    found.reason = "" if max(constraints) <= 0 else "missed"
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_feasible_area_is_the_best_in_either_order(order):
    trials = [trial(0, 2000.0, [-0.1]), trial(1, 1800.0, [-0.2])]
    trials = [trials[index] for index in order]
    result = optimise.summarise(trials)
    assert result.best.area_um2 == 1800.0
    assert result.best_found == trials.index(result.best) + 1 and result.first_feasible == 1


def test_an_infeasible_smaller_area_is_never_the_best():
    result = optimise.summarise([trial(0, 1000.0, [0.01]), trial(1, 3000.0, [-0.5]), trial(2, 500.0, [2.0])])
    assert result.best.area_um2 == 3000.0 and result.first_feasible == 2


def test_equal_areas_keep_the_earlier_trial():
    result = optimise.summarise([trial(0, 1000.0, [-0.1]), trial(1, 1000.0, [-0.3])])
    assert result.best.number == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_an_infeasible_population_reports_the_least_violating_trial(order):
    trials = [trial(0, 900.0, [0.3, -1.0]), trial(1, 1500.0, [0.05, 0.02])]
    result = optimise.summarise([trials[index] for index in order])
    assert result.best is None and result.first_feasible is None
    assert result.least_violating.number == 1 and not result.least_violating.feasible


GAIN = {"name": "gain_top", "figure": "ac.gain_top_db", "min": 14}


@pytest.mark.parametrize("value, guard, met", [(14.5, 0.5, True), (14.5 - 1e-9, 0.5, False), (14.0, 0.0, True),
                                               (13.99, 0.0, False)])
def test_constraint_just_past_the_guard_band(value, guard, met):
    pick = worst.worst(GAIN, {"tt": [value]}, ["tt"])
    assert (optimise.constraint(pick, GAIN, guard) <= 0) is met


def test_constraint_of_a_missing_value_is_infinite():
    pick = worst.worst(GAIN, {"tt": [math.nan]}, ["tt"])
    assert optimise.constraint(pick, GAIN, 0.7) == math.inf


# search files
def write(tmp_path, optimiser):
    text = GRID_CASE.read_text().split("[optimiser]")[0].replace('design = "designs/linear_driver.toml"',
                                                                   f'design = "{ROOT / "designs" / "linear_driver.toml"}"')
    path = tmp_path / "search.toml"
    path.write_text(text + optimiser)
    return path


GOOD = ('[optimiser]\nengine = "pymoo"\nseed = 1\nbudget = 20\npopulation = 10\ncorners = ["tt"]\n'
        'benches = ["ac", "dc"]\nrows = ["gain_top", "supply"]\n[optimiser.guard]\ngain_top = 0.7\nsupply = 0.5\n')


def test_search_file_with_sign_off_rows_loads(tmp_path):
    settings = optimise.load_settings(write(tmp_path, GOOD))
    assert [row["name"] for row in settings.rows] == ["gain_top", "supply"]
    assert settings.guards == {"gain_top": 0.7, "supply": 0.5} and settings.cell == "linear_driver"
    assert settings.wiring is False
    assert optimise.load_settings(write(tmp_path, GOOD.replace("[optimiser]\n", "[optimiser]\nwiring = true\n"))).wiring


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace('engine = "pymoo"', 'engine = "annealing"'), "engine"),
    (lambda text: text.replace("seed = 1", "seed = 1.5"), "seed"),
    (lambda text: text.replace("budget = 20", "budget = 5"), "population <= budget"),
    (lambda text: text.replace('corners = ["tt"]', 'corners = ["nokit_tt"]'), "corners"),
    (lambda text: text.replace('"ac", "dc"', '"ac", "noise"'), "benches"),
    (lambda text: text.replace('"gain_top", "supply"', '"gain_top", "nosuch"'), "rows must name"),
    (lambda text: text.replace('"gain_top", "supply"', '"gain_top", "thd"'), "needs the bench 'thd'"),
    (lambda text: text.replace('"gain_top", "supply"', '"gain_top", "peaking"'), "stretch"),
    (lambda text: text.replace("supply = 0.5\n", ""), "guard band for exactly"),
    (lambda text: text.replace("supply = 0.5", "supply = -0.5"), "negative"),
    (lambda text: text.replace("seed = 1\n", ""), "misses \\['seed'\\]"),
    (lambda text: text.replace("[optimiser]\n", "[optimiser]\ncolour = 1\n"), "unknown keys"),
    (lambda text: "", "no \\[optimiser\\] table"),
    (lambda text: text.replace("[optimiser]\n", "[optimiser]\nwiring = 1\n"), "wiring must be true or false"),
    (lambda text: text + "[[optimiser\n", "search.toml"),
])
def test_garbled_search_file_fails(tmp_path, change, match):
    with pytest.raises(optimise.OptimiseError, match=match):
        optimise.load_settings(write(tmp_path, change(GOOD)))


def test_missing_search_file_fails(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="nosuch.toml"):
        optimise.load_settings(tmp_path / "nosuch.toml")


# the corner screen in front of the simulations
def test_design_maps_onto_the_screen_candidate(in_root):
    from velum import design, screen
    found = screen.candidate_of_design(design.load_design(ROOT / "designs" / "linear_driver.toml"))
    # 5 and 12 units of 16.25 uA at tt, ten times over
    assert found.current_bottom_ma == pytest.approx(0.8125, rel=1e-3)
    assert found.current_top_ma == pytest.approx(1.95, rel=1e-3)
    assert (found.m1_w_um, found.m2_w_um, found.load_squares) == pytest.approx((64.4, 56, 46 / 1.5))
    # M1B at 1.7 um against 2.83 um for 0.15 V
    assert found.m1_overdrive_v == pytest.approx(0.15 * math.sqrt(2.83 / 1.7), rel=1e-9)


def test_m1b_at_four_times_the_current_doubles_the_overdrive(in_root):
    from velum import design, screen
    point = design.load_design(ROOT / "designs" / "linear_driver.toml")
    before = screen.candidate_of_design(point).m1_overdrive_v
    # four times the units on the same width
    point["bias"]["m1b_units"] = 4 * point["bias"]["m1b_units"]
    assert screen.candidate_of_design(point).m1_overdrive_v == pytest.approx(2 * before, rel=1e-9)


def test_screen_drops_a_candidate_before_any_simulation(in_root, tmp_path, monkeypatch):
    space = search.load(ROOT / "designs" / "linear_driver.search.toml")
    settings = optimise.load_settings(ROOT / "designs" / "linear_driver.search.toml")
    base = __import__("velum.design", fromlist=["load_design"]).load_design(space.design)
    starved = {variable.key: base[variable.key.split(".")[0]][variable.key.split(".")[1]] for variable in space.variables}
    starved.update({"bias.dac_unit_w_um": 2.5, "bias.dac_base_units": 3, "vga.load_l_um": 40.0, "vga.m2_fingers": 10})

    def no_simulation(*arguments, **keywords):
        raise AssertionError("a screened candidate reached the batch runner")

    monkeypatch.setattr(batch, "run", no_simulation)
    found = optimise.evaluate(space, settings, base, [starved], tmp_path)[0]
    assert found.reason.startswith("screen: ") and "gain_top" in found.reason
    assert found.constraints == [math.inf] * len(settings.rows)


def test_a_candidate_the_screen_cannot_place_is_left_to_simulation(in_root):
    from velum import design, screen
    # the hand sizing's top code asks more of M1 than the square law carries in triode
    candidate = screen.candidate_of_design(design.load_design(ROOT / "designs" / "linear_driver.toml"))
    budget_db = screen.load_budget(ROOT / "designs" / "linear_driver.budget.toml")
    figures, rejections = screen.screen(candidate, budget_db, 3.0, strict=False)
    assert rejections == [] and all(entry["note"].startswith("not estimated") for entry in figures.values())
    assert screen.screen(candidate, budget_db, 3.0)[1]


# engines, journals and resuming
def test_both_engines_reach_a_feasible_point_on_the_grid_case(tmp_path, in_root, capsys, ngspice_present):
    space = search.load(GRID_CASE)
    found = {}
    for engine in optimise.ENGINES:
        settings = dataclasses.replace(optimise.load_settings(GRID_CASE), engine=engine)
        result = optimise.run(space, settings, tmp_path / engine, min(2, batch.usable_cores()))
        assert result.best is not None, engine
        found[engine] = result
        show(capsys, f"{engine}: best area {result.best.area_um2:.1f} um2 after {len(result.trials)} evaluations, "
                     f"first feasible at {result.first_feasible}, best at {result.best_found}")


def journal_lines(path):
    return path.read_text().splitlines()


def test_a_killed_search_resumes_with_nothing_lost_or_run_twice(tmp_path, in_root, capsys, ngspice_present):
    import os
    import signal
    import subprocess
    import sys
    import time
    from velum import journal
    killed = tmp_path / "killed.jsonl"
    command = [sys.executable, "-m", "velum.cli", "size", str(GRID_CASE), "--journal", str(killed),
               "--build", str(tmp_path / "build"), "--workers", "1"]
    process = subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, start_new_session=True)

    # stop it once the first batch is in the journal, while the second one runs
    for _ in range(6000):
        if killed.exists() and len(journal_lines(killed)) > 1 or process.poll() is not None:
            break
        time.sleep(0.01)
    os.killpg(process.pid, signal.SIGKILL)
    process.wait()
    before = journal_lines(killed)
    assert 1 < len(before) < 37, "the search was not stopped partway"

    assert subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL).returncode == 0
    after = journal_lines(killed)
    show(capsys, f"trials in the journal: {len(before) - 1} when stopped, {len(after) - 1} after resuming")
    assert after[:len(before)] == before
    records = journal.read(killed)
    assert [trial.number for _, trial in records] == list(range(36))
    assert len({steps for steps, _ in records}) == 36

    # the same trials as a search that was never stopped
    whole = tmp_path / "whole.jsonl"
    optimise.run(search.load(GRID_CASE), optimise.load_settings(GRID_CASE), tmp_path / "whole", 1, whole)
    assert journal_lines(whole) == after


def test_a_garbled_journal_is_refused_and_left_untouched(tmp_path, in_root):
    from velum import journal
    space, settings = search.load(GRID_CASE), optimise.load_settings(GRID_CASE)
    path = tmp_path / "journal.jsonl"
    journal.start(path, GRID_CASE, settings.engine, settings.seed)
    path.write_text(path.read_text() + '{"number": 0, "steps": [1, 2], "candid\n')
    text = path.read_text()
    with pytest.raises(journal.JournalError, match="line 2: not a trial record"):
        optimise.run(space, settings, tmp_path / "runs", 1, path)
    assert path.read_text() == text


def test_a_journal_of_another_search_is_refused_and_left_untouched(tmp_path, in_root):
    from velum import journal
    space, settings = search.load(GRID_CASE), optimise.load_settings(GRID_CASE)
    other = tmp_path / "other.toml"
    other.write_text(GRID_CASE.read_text().replace("seed = 3", "seed = 4"))
    path = tmp_path / "journal.jsonl"
    journal.start(path, other, settings.engine, settings.seed)
    text = path.read_text()
    with pytest.raises(journal.JournalError, match="another search"):
        optimise.run(space, settings, tmp_path / "runs", 1, path)
    assert path.read_text() == text


def test_a_garbled_optuna_journal_is_refused_and_left_untouched(tmp_path, in_root):
    from velum import journal
    space = search.load(GRID_CASE)
    settings = dataclasses.replace(optimise.load_settings(GRID_CASE), engine="optuna")
    path = tmp_path / "journal.jsonl"
    journal.start(path, GRID_CASE, settings.engine, settings.seed)
    study = tmp_path / "journal.jsonl.optuna"
    study.write_text('{"op_code": 0, "worker_id": "x"}\nnot json\n')
    with pytest.raises(journal.JournalError, match="line 2: not an Optuna journal operation"):
        optimise.run(space, settings, tmp_path / "runs", 1, path)
    assert study.read_text() == '{"op_code": 0, "worker_id": "x"}\nnot json\n'


def test_adopt_command_changes_only_the_point_s_own_lines(tmp_path, in_root):
    from velum import cli, report
    design = tmp_path / "design.toml"
    original = (ROOT / "designs" / "linear_driver.toml").read_text()
    design.write_text(original)
    point = tmp_path / "best.toml"
    point.write_text(report.best_point_toml({"vga.load_l_um": 58.5, "bias.dac_base_units": 6}))
    assert cli.main(["adopt", str(point), "--design", str(design)]) == 0
    changed = [(old, new) for old, new in zip(original.splitlines(), design.read_text().splitlines()) if old != new]
    assert changed == [("load_l_um = 46", "load_l_um = 58.5"), ("dac_base_units = 5", "dac_base_units = 6")]
    point.write_text("[vga]\nnosuch = 1\n")
    before = design.read_text()
    assert cli.main(["adopt", str(point), "--design", str(design)]) == 1
    assert design.read_text() == before


def test_steps_of_the_design_point(in_root):
    space = search.load(GRID_CASE)
    point = __import__("velum.design", fromlist=["load_design"]).load_design(space.design)
    # 38 um is step 6 of 20 by 3; 6.75 um lies between the finger-width steps of 0.5 um
    with pytest.raises(search.SearchError, match="main_driver.finger_w_um = 6.75 is not a step"):
        search.steps_of(space, point)
    point["main_driver"]["finger_w_um"] = 6.5
    assert search.steps_of(space, point) == (5, 6)
    point["main_driver"]["cc_w_um"] = 47
    with pytest.raises(search.SearchError, match="cc_w_um = 47 is not a step"):
        search.steps_of(space, point)


@pytest.mark.parametrize("engine", optimise.ENGINES)
def test_the_first_trial_is_the_design_point(tmp_path, in_root, engine, ngspice_present):
    text = GRID_CASE.read_text().replace("step = 0.5", "step = 0.25").replace("budget = 36", "budget = 4")
    text = text.replace("population = 12", "population = 2\nstart_from_design = true")
    path = tmp_path / "start.toml"
    path.write_text(text.replace('design = "tests/', f'design = "{ROOT}/tests/'))
    settings = dataclasses.replace(optimise.load_settings(path), engine=engine)
    result = optimise.run(search.load(path), settings, tmp_path / engine, 1)
    assert result.trials[0].candidate == {"main_driver.finger_w_um": 6.75, "main_driver.cc_w_um": 38}
    assert len({tuple(trial.candidate.values()) for trial in result.trials}) > 1
