import math

import pytest

from conftest import ROOT
from velum import batch, benchmark, design as designs, netlist, search, spec, worst
from velum.cells import CELLS

KEYS = ["vga.m1_fingers", "vga.load_l_um"]
GOOD = [{"vga.m1_fingers": 20, "vga.load_l_um": 61.5}, {"vga.m1_fingers": 30, "vga.load_l_um": 50.0}]


@pytest.fixture
def base():
    return designs.load_design(ROOT / "designs" / "linear_driver.toml")


def block(index, lines):
    return [f"{batch.BEGIN} = {index}", *lines, f"{batch.END} = {index}"]


DC_LINES = [f"idd_ma = {20 + code / 10}" for code in range(8)]


# candidates against one process a point
@pytest.mark.parametrize("bad, reason", [({"vga.m1_fingers": 0, "vga.load_l_um": 61.5}, "ngspice: Error"),
                                         ({"vga.m1_fingers": -10, "vga.load_l_um": 61.5}, "aborted")])
def test_failing_candidate_between_two_good_ones(base, tmp_path, bad, reason, ngspice_present):
    corner = spec.corner("tt")
    found = batch.run_corner("dc", corner, base, KEYS, [GOOD[0], bad, GOOD[1]], tmp_path / "batch")
    assert reason in found[1].failed and found[1].figures == {}

    # the good ones keep their own figures, equal to runs of their own
    for index, candidate in ((0, GOOD[0]), (2, GOOD[1])):
        alone = benchmark.per_point("dc", corner, search.apply(base, candidate), tmp_path / f"alone{index}")
        assert not found[index].failed and set(found[index].figures) == set(alone.figures)
        for name, values in alone.figures.items():
            assert found[index].figures[name] == pytest.approx(values, rel=1e-9)
    assert found[0].figures != found[2].figures

    # the failed one misses every row of the bench
    rows = [row for row in spec.rows().values() if row["figure"].startswith("dc.")]
    picks = worst.worst_of_outcomes(rows, {"tt": {"dc": found[1]}}, ["tt"])
    assert rows and all(not pick.met and math.isnan(pick.value) for pick in picks.values())


def test_batch_form_takes_the_candidate_sizes(base):
    text = netlist.render_cell("linear_driver", base, KEYS)
    assert "ng={vga_m1_fingers}" in text and "l={vga_load_l_um * 1e-06}" in text
    assert netlist.render_cell("linear_driver", base) == netlist.render_cell("linear_driver", base, ())
    deck = batch.batch_deck("dc", spec.corner("tt"), base, KEYS, GOOD, 1, ROOT / "cell.spice")
    assert ".param vga_m1_fingers=20" in deck
    assert "alterparam vga_m1_fingers = 30\nalterparam vga_load_l_um = 50.0\nreset\n" in deck
    assert f"{batch.BEGIN} = 0" not in deck and deck.count("destroy all") == 1


def test_ac_batch_writes_each_candidate_into_its_own_folder(base):
    deck = batch.batch_deck("ac", spec.corner("tt"), base, KEYS, GOOD, 0, ROOT / "cell.spice", short=True)
    assert "wrdata c0/ac_code7.txt gain" in deck and "wrdata c1/ac_code0.txt gain" in deck
    assert f"ac dec {netlist.SHORT_AC['points']} " in deck


def test_a_size_that_steers_the_netlist_cannot_be_a_parameter(base):
    with pytest.raises(TypeError, match="main_driver_groups_per_side"):
        netlist.render_cell("linear_driver", base, ["main_driver.groups_per_side"])


# reading the output
def test_blocks_are_split_by_candidate():
    blocks, open_index = batch.split_blocks("\n".join(["preamble", *block(0, DC_LINES), *block(1, ["x = 1"])]))
    assert sorted(blocks) == [0, 1] and open_index is None and blocks[1] == ["x = 1"]


def test_a_candidate_begun_and_never_ended_is_open():
    output = "\n".join([*block(0, DC_LINES), f"{batch.BEGIN} = 1", "idd_ma = 3"])
    assert batch.split_blocks(output)[1] == 1


def test_an_error_before_the_first_candidate_fails_the_batch():
    with pytest.raises(batch.BatchError, match="before the first candidate"):
        batch.split_blocks("Error: unable to open models.lib\n" + "\n".join(block(0, DC_LINES)))


@pytest.mark.parametrize("lines, reason", [
    (DC_LINES[:7], "printed 7 times"),
    (DC_LINES + ["idd_ma = 5"], "printed 9 times"),
    (DC_LINES[:7] + ["idd_ma = nan"], "not finite"),
    (DC_LINES[:4] + ["Error: no such vector v(xdut.nosuch)"] + DC_LINES[4:], "ngspice: Error"),
    (DC_LINES[:4] + ["doing analysis", "simulation(s) aborted"] + DC_LINES[4:], "aborted"),
])
def test_a_bad_block_fails_its_candidate(tmp_path, lines, reason):
    assert reason in batch.judge_block("dc", lines, tmp_path).failed


def test_an_ac_block_without_its_sweeps_fails(tmp_path):
    assert "measure" in batch.judge_block("ac", [], tmp_path).failed


def test_a_stopped_process_is_followed_by_a_new_one_from_the_next_candidate(base, tmp_path, monkeypatch):
    calls = []

    def fake(deck, folder, timeout, on_line=None):
        text = deck.read_text()
        first = int(text.split(f'echo "{batch.BEGIN} = ')[1].split('"')[0])
        calls.append(first)
        if first == 0:
            return "\n".join([*block(0, DC_LINES), f"{batch.BEGIN} = 1", "idd_ma = 1"])
        return "\n".join(line for index in range(first, 4) for line in block(index, DC_LINES))

    monkeypatch.setattr(batch, "run_process", fake)
    found = batch.run_corner("dc", spec.corner("tt"), base, KEYS, [GOOD[0]] * 4, tmp_path)
    assert calls == [0, 2]
    assert [bool(outcome.failed) for outcome in found] == [False, True, False, False]
    assert "stopped inside" in found[1].failed


def test_candidates_after_a_failure_run_again_in_a_new_process(base, tmp_path, monkeypatch):
    calls = []

    def fake(deck, folder, timeout, on_line=None):
        first = int(deck.read_text().split(f'echo "{batch.BEGIN} = ')[1].split('"')[0])
        calls.append(first)
        # in the first process everything after candidate 1 is poisoned
        lines = [block(index, DC_LINES if (index < 1 or first > 0) else ["Error: circuit not parsed."])
                 for index in range(first, 3)]
        return "\n".join(line for part in lines for line in part)

    monkeypatch.setattr(batch, "run_process", fake)
    found = batch.run_corner("dc", spec.corner("tt"), base, KEYS, [GOOD[0]] * 3, tmp_path)
    assert calls == [0, 2]
    assert [bool(outcome.failed) for outcome in found] == [False, True, False]


def test_a_process_that_runs_no_candidate_fails(base, tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "run_process", lambda deck, folder, timeout, on_line=None: "Note: nothing\n")
    with pytest.raises(batch.BatchError, match="no candidate"):
        batch.run_corner("dc", spec.corner("tt"), base, KEYS, GOOD, tmp_path)


def test_more_workers_than_cores_are_refused(base, tmp_path):
    with pytest.raises(batch.BatchError, match="workers"):
        batch.run("dc", [spec.corner("tt")], base, KEYS, GOOD, tmp_path, workers=batch.usable_cores() + 1)


def test_a_bench_without_listed_figures_is_refused(base, tmp_path):
    with pytest.raises(batch.BatchError, match="noise"):
        batch.run_corner("noise", spec.corner("tt"), base, KEYS, GOOD, tmp_path)


def test_relative_difference_sees_a_lone_failure_and_a_changed_figure():
    same = batch.Outcome(figures={"idd_ma": [20.0, 21.0]})
    assert benchmark.relative_difference(same, batch.Outcome(figures={"idd_ma": [20.0, 21.0]})) == 0
    assert benchmark.relative_difference(same, batch.Outcome(figures={"idd_ma": [20.0, 21.021]})) == \
        pytest.approx(0.001, rel=1e-3)
    assert benchmark.relative_difference(same, batch.Outcome(failed="x")) == math.inf
    assert benchmark.relative_difference(batch.Outcome(failed="x"), same) == math.inf


def test_wired_batch_equals_the_estimated_netlist_run_once_a_point(base, tmp_path, ngspice_present):
    from velum import chain, estimate

    corner = spec.corner("tt")
    wired = batch.run_corner("ac", corner, base, KEYS, GOOD, tmp_path / "batch", wiring=True)
    plain = batch.run_corner("ac", corner, base, KEYS, GOOD[:1], tmp_path / "plain")
    cells = {"linear_driver", *CELLS["linear_driver"].subcells}
    for index, candidate in enumerate(GOOD):
        point = search.apply(base, candidate)
        folder = tmp_path / f"alone{index}"
        folder.mkdir()
        estimate.write_include(point, folder / "wiring.spice", cells)
        (folder / "cell.spice").write_text(netlist.render_cell("linear_driver", point, wiring=cells))
        alone = chain.run_bench("ac", point, corner, folder / "run", [folder / "wiring.spice", folder / "cell.spice"], 600)
        assert not wired[index].failed and not alone.failed
        for name, values in alone.figures.items():
            assert wired[index].figures[name] == pytest.approx(values, rel=1e-6)
    # the estimate slows the chain
    assert max(wired[0].figures["bw_ghz"]) < min(plain[0].figures["bw_ghz"])
