import csv
import dataclasses
import difflib
import math
import shutil
import tomllib

import pytest

from conftest import CASES, ROOT
from test_docs import parse
from velum import optimise, report, worst

GRID_CASE = CASES / "grid_search.toml"
DESIGN = ROOT / "designs" / "linear_driver.toml"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture
def settings(monkeypatch):
    monkeypatch.chdir(ROOT)
    return optimise.load_settings("tests/cases/grid_search.toml")


# trials without simulation
def make_trial(settings, number, area_um2, margins=None, reason=None, failure=""):
    """A trial whose picks lie at the given margins; margins None is a trial that was never simulated."""
    candidate = {"main_driver.finger_w_um": 4.0 + 0.5 * number, "main_driver.cc_w_um": 20 + 3 * number}
    trial = optimise.Trial(number, candidate, area_um2)
    if margins is None:
        trial.constraints = [math.inf] * len(settings.rows)
    else:
        for row in settings.rows:
            name = row["name"]
            margin = margins[name]
            limit = row["min"] if "min" in row else row["max"]
            value = (limit + margin if "min" in row else limit - margin) if math.isfinite(margin) else math.nan
            trial.picks[name] = worst.Pick(name, value, "slow_lowres", number % 2, margin, failure)
        trial.constraints = [optimise.constraint(trial.picks[row["name"]], row, settings.guards[row["name"]])
                             for row in settings.rows]
    missed = [row["name"] for row, value in zip(settings.rows, trial.constraints) if value > 0]
    trial.reason = reason if reason is not None else ("missed " + ", ".join(missed) if missed else "")
    return trial


MET = {"driver_gain": 0.4, "driver_bandwidth": 1.5, "driver_current_p": 0.6}


def mixed_trials(settings):
    failure = "tt: ngspice exited with 1 (singular matrix)"
    return [
        make_trial(settings, 0, 2100.0, MET),
        make_trial(settings, 1, 1400.0, MET | {"driver_gain": -0.05}),
        make_trial(settings, 2, 1500.0, reason="screen: tt: gain 4.9 dB misses driver_gain"),
        make_trial(settings, 3, 1700.0, {name: -math.inf for name in MET}, failure=failure),
        make_trial(settings, 4, math.nan, reason="design: [main_driver] finger_w_um: 4.02 um is not on the grid"),
        make_trial(settings, 5, 1800.0, MET | {"driver_bandwidth": 0.25}),
    ]


def infeasible_trials(settings):
    return [make_trial(settings, 0, 900.0, MET | {"driver_gain": -0.4}),
            make_trial(settings, 1, 1500.0, MET | {"driver_gain": 0.05}),
            make_trial(settings, 2, 1200.0, reason="screen: tt: gain 4.1 dB misses driver_gain")]


# csv of every trial
def test_csv_has_one_line_per_trial_with_its_reason(settings, tmp_path):
    trials = mixed_trials(settings)
    path = report.write_csv(trials, settings, tmp_path / "trials.csv")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    rows = [row["name"] for row in settings.rows]
    assert table[0] == ["number", "area_um2", "main_driver.cc_w_um", "main_driver.finger_w_um", "feasible", "reason",
                        "failure"] + [f"{name}_{field}" for name in rows for field in report.PICK_FIELDS]
    assert len(table) == 1 + len(trials)

    found = report.read_csv(path)
    assert [trial["number"] for trial in found] == list(range(len(trials)))
    assert [trial["feasible"] for trial in found] == [True, False, False, False, False, True]
    assert [trial["reason"] for trial in found] == [trial.reason for trial in trials]
    assert found[1]["reason"] == "missed driver_gain"
    assert found[2]["reason"].startswith("screen: ") and found[2]["picks"]["driver_gain"] is None
    assert found[3]["reason"] == "missed driver_gain, driver_bandwidth, driver_current_p"
    assert "singular matrix" in found[3]["failure"] and found[3]["picks"]["driver_gain"]["margin"] == -math.inf
    assert found[4]["reason"].startswith("design: ") and math.isnan(found[4]["area_um2"])
    assert found[5]["picks"]["driver_bandwidth"] == {"value": 6.25, "corner": "slow_lowres", "code": 1,
                                                     "margin": 0.25}
    assert found[0]["candidate"] == {"main_driver.finger_w_um": 4.0, "main_driver.cc_w_um": 20.0}


def test_csv_is_the_same_whatever_order_the_candidate_keys_come_in(settings, tmp_path):
    trials = mixed_trials(settings)
    first = report.write_csv(trials, settings, tmp_path / "first.csv").read_text()
    for trial in trials:
        trial.candidate = dict(reversed(trial.candidate.items()))
    assert report.write_csv(trials, settings, tmp_path / "second.csv").read_text() == first


@pytest.mark.parametrize("change, match", [
    (lambda lines: lines[:2] + [lines[2][:20]] + lines[3:], "fields where the header has"),
    (lambda lines: [lines[0].replace("area_um2", "area")] + lines[1:], "misses area_um2"),
    (lambda lines: [lines[0].replace("driver_gain_corner", "driver_gain_place")] + lines[1:], "unknown column"),
    (lambda lines: lines[:1] + [lines[1].replace("2100.0", "2100 um2")] + lines[2:], "not a number"),
    (lambda lines: lines[:1] + [lines[1].replace(",yes,", ",maybe,")] + lines[2:], "not yes or no"),
    (lambda lines: lines[:1] + [lines[1].replace(",yes,", ",no,")] + lines[2:], "does not agree"),
    (lambda lines: lines[:1] + lines[2:], "trial 1 where trial 0 was due"),
    (lambda lines: lines[:1] + [lines[1].replace(",slow_lowres,", ",,", 1)] + lines[2:], "partly filled"),
    (lambda lines: [lines[1].replace('"', "")] + lines[1:2], "unknown column|misses"),
    (lambda lines: [], "empty"),
])
def test_garbled_csv_fails(settings, tmp_path, change, match):
    lines = report.write_csv(mixed_trials(settings), settings, tmp_path / "trials.csv").read_text().splitlines()
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("".join(line + "\n" for line in change(lines)))
    with pytest.raises(report.ReportError, match=match):
        report.read_csv(garbled)


def test_csv_cut_short_in_a_quoted_field_fails():
    with pytest.raises(report.ReportError, match="report_trials_cut_short.csv"):
        report.read_csv(CASES / "report_trials_cut_short.csv")


def test_missing_csv_fails(tmp_path):
    with pytest.raises(report.ReportError, match="nosuch.csv: cannot be read"):
        report.read_csv(tmp_path / "nosuch.csv")


# plot of area against margin
def test_plot_is_a_small_png_that_counts_every_trial(settings, tmp_path):
    trials = mixed_trials(settings)
    path = report.write_csv(trials, settings, tmp_path / "trials.csv")
    counts = report.plot(path, tmp_path / "search.png", settings)
    data = (tmp_path / "search.png").read_bytes()
    assert data.startswith(PNG_SIGNATURE) and len(data) < 100_000
    # the screened trial and the failed simulation have no finite margin, the rejected design has no area
    assert counts == {"feasible (2)": 2, "infeasible (1)": 1, "no finite margin, drawn at the left edge (2)": 2,
                      "no area, not drawn (1)": 1}
    assert sum(counts.values()) == len(trials)


def test_worst_normalised_margin_puts_a_feasible_trial_right_of_zero(settings, tmp_path):
    path = report.write_csv(mixed_trials(settings), settings, tmp_path / "trials.csv")
    found = report.read_csv(path)
    margins = [report.worst_normalised_margin(trial, settings.rows) for trial in found]
    assert margins[0] == pytest.approx(min(0.4 / 5.6, 1.5 / 6, 0.6 / 7))
    assert margins[1] == pytest.approx(-0.05 / 5.6)
    assert margins[2] == margins[3] == -math.inf
    assert all(margin >= 0 for margin, trial in zip(margins, found) if trial["feasible"])


def test_plot_of_a_garbled_or_missing_csv_fails(settings, tmp_path):
    with pytest.raises(report.ReportError, match="cannot be read"):
        report.plot(tmp_path / "nosuch.csv", tmp_path / "search.png", settings)
    with pytest.raises(report.ReportError):
        report.plot(CASES / "report_trials_cut_short.csv", tmp_path / "search.png", settings)
    assert not (tmp_path / "search.png").exists()


def test_plot_refuses_a_csv_without_a_row_of_the_search(settings, tmp_path):
    other = dataclasses.replace(settings, rows=settings.rows[:2],
                                guards={row["name"]: settings.guards[row["name"]] for row in settings.rows[:2]})
    path = report.write_csv(mixed_trials(settings), other, tmp_path / "trials.csv")
    with pytest.raises(report.ReportError, match="driver_current_p"):
        report.plot(path, tmp_path / "search.png", settings)


# chapter of the manual
def chapter(settings, tmp_path, trials, label="velum-sizer size at commit a58e894"):
    path = report.write_rst(optimise.summarise(trials), settings, "tests/cases/grid_search.toml", label,
                            tmp_path / "report.rst", "trials.csv", "search.png")
    return path.read_text()


def test_report_parses_cleanly_and_names_its_generator_and_run(settings, tmp_path):
    text = chapter(settings, tmp_path, mixed_trials(settings))
    assert parse(text) == ""
    assert text.splitlines()[0] == ".. generated by velum-sizer size from tests/cases/grid_search.toml"
    assert "Search report\n=============" in text
    assert "velum-sizer size at commit a58e894" in text
    for cells in (["Engine", "``pymoo``"], ["Seed", "3"], ["Budget", "36 evaluations"], ["Trials", "6"],
                  ["Feasible trials", "2"], ["Evaluations to the first feasible trial", "1"],
                  ["Evaluations to the best trial", "6"]):
        assert "   * - " + "\n     - ".join(cells) + "\n" in text
    assert "Best point\n----------" in text and "Trial 5 meets every row" in text
    assert "   * - ``main_driver.finger_w_um``\n     - 6.5\n" in text
    assert "   * - ``driver_bandwidth``\n     - 6.25 GHz\n     - ``slow_lowres``\n     - 1\n     - 0.25 GHz\n" \
           "     - 0.2 GHz\n" in text
    assert ".. image:: search.png" in text and "``trials.csv``" in text


def test_run_label_with_markup_still_parses(settings, tmp_path):
    text = chapter(settings, tmp_path, mixed_trials(settings), "make size *twice* `x`_ |sub| on a58e894\\")
    assert parse(text) == ""


def test_infeasible_search_shows_the_least_violating_trial_as_infeasible(settings, tmp_path):
    text = chapter(settings, tmp_path, infeasible_trials(settings))
    assert parse(text) == ""
    assert "Best point" not in text
    assert "Least violating trial (infeasible)" in text
    assert "No trial meets every row" in text and "trial 1" in text and "is not a result" in text
    assert "Variables of the infeasible trial, trial 1" in text
    assert "   * - Feasible trials\n     - 0\n" in text
    assert "   * - Evaluations to the first feasible trial\n     - none\n" in text
    assert "rejected as missed driver\\_gain" in text


def test_infeasible_search_of_screened_trials_only(settings, tmp_path):
    trials = [make_trial(settings, 0, 1200.0, reason="screen: tt: gain 4.1 dB misses driver_gain")]
    text = chapter(settings, tmp_path, trials)
    assert parse(text) == ""
    assert "   * - ``driver_gain``\n     - not simulated\n" in text


def test_failed_simulation_is_named_in_the_rows_table(settings, tmp_path):
    failed = make_trial(settings, 0, 1700.0, {name: -math.inf for name in MET}, failure="tt: ngspice exited with 1")
    text = chapter(settings, tmp_path, [failed])
    assert parse(text) == ""
    assert "     - none (tt\\: ngspice exited with 1)\n" in text and "     - no margin\n" in text


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_unequal_areas_give_the_same_best_in_either_order(settings, tmp_path, order):
    trials = [make_trial(settings, 0, 2100.0, MET), make_trial(settings, 1, 1750.0, MET),
              make_trial(settings, 2, 900.0, MET | {"driver_gain": -0.3})]
    text = chapter(settings, tmp_path, [trials[index] for index in order])
    best = text[text.index("Best point"):text.index("Trials\n------")]
    assert "Trial 1 meets every row" in best and "1750.0 um2" in best
    assert "     - 4.5\n" in best and "2100" not in best and "900" not in best


# adopting a candidate into the design point
@pytest.fixture
def copy(tmp_path):
    path = tmp_path / "linear_driver.toml"
    shutil.copyfile(DESIGN, path)
    return path


def changes(before, after):
    return [line for line in difflib.ndiff(before.splitlines(), after.splitlines()) if line[:1] in "+-"]


def test_adopt_changes_exactly_the_intended_lines(copy):
    before = copy.read_text()
    report.adopt(copy, {"main_driver.finger_w_um": 7.25, "vga.m1_fingers": 30, "predriver.rb_l_um": 61.5})
    after = copy.read_text()
    assert changes(before, after) == ["- finger_w_um = 6.75", "+ finger_w_um = 7.25",
                                      "- m1_fingers = 20", "+ m1_fingers = 30",
                                      "- rb_l_um = 60", "+ rb_l_um = 61.5"]
    point = tomllib.loads(after)
    assert (point["main_driver"]["rb_l_um"], point["vga"]["rb_l_um"], point["predriver"]["rb_l_um"]) == (36, 40, 61.5)
    assert isinstance(point["vga"]["m1_fingers"], int)
    assert [line for line in after.splitlines() if line.startswith("#")] == \
           [line for line in before.splitlines() if line.startswith("#")]


def test_adopt_keeps_a_comment_on_the_line_it_changes(copy, tmp_path):
    copy.write_text(copy.read_text().replace("\nl_um = 0.13\n", "\nl_um = 0.13  # thin oxide minimum\n"))
    before = copy.read_text()
    out = tmp_path / "adopted.toml"
    report.adopt(copy, {"main_driver.l_um": 0.15}, out)
    assert copy.read_text() == before
    assert changes(before, out.read_text()) == ["- l_um = 0.13  # thin oxide minimum",
                                                "+ l_um = 0.15  # thin oxide minimum"]


@pytest.mark.parametrize("candidate, match", [
    ({"vga.m9_fingers": 30}, "no line holds vga.m9_fingers"),
    ({"output.finger_w_um": 6.0}, "no line holds output.finger_w_um"),
    ({"finger_w_um": 6.0}, "is not table.key"),
    ({"vga.m1_fingers": 25}, "no multiple of \\[bias\\] replica_ratio"),
    ({"main_driver.l_um": 0.132}, "not a positive length on the 5 nm grid"),
    ({"vga.m1_fingers": 30.0}, "is not a int"),
    ({"vga.m1_l_um": math.inf}, "not a finite number"),
    ({"vga.m1_l_um": "0.15"}, "is not a number"),
    ({"main_driver.finger_w_um": 7.0, "vga.m2_fingers": 35}, "no multiple"),
])
def test_adopt_refuses_and_leaves_the_file_untouched(copy, tmp_path, candidate, match):
    before = copy.read_bytes()
    out = tmp_path / "adopted.toml"
    for target in (None, out):
        with pytest.raises(report.ReportError, match=match):
            report.adopt(copy, candidate, target)
        assert copy.read_bytes() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["linear_driver.toml"]


def test_best_point_toml_reads_back_and_adopts(copy):
    candidate = {"vga.m1_fingers": 40, "main_driver.finger_w_um": 5.55, "main_driver.cc_w_um": 41.0}
    text = report.best_point_toml(candidate, "tests/cases/grid_search.toml")
    assert text.startswith("# generated by velum-sizer size from tests/cases/grid_search.toml\n")
    assert tomllib.loads(text) == {"main_driver": {"finger_w_um": 5.55, "cc_w_um": 41.0}, "vga": {"m1_fingers": 40}}
    assert "cc_w_um = 41.0\n" in text and "m1_fingers = 40\n" in text
    best = tomllib.loads(text)
    report.adopt(copy, {f"{table}.{key}": value for table, values in best.items() for key, value in values.items()})
    assert tomllib.loads(copy.read_text())["main_driver"]["finger_w_um"] == 5.55
