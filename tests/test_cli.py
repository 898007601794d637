import argparse
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from velum import cli, ngspice, spec

DESIGN = str(ROOT / "designs" / "linear_driver.toml")
CORNERS = [corner.name for corner in spec.corners(spec.load())]


def test_size_reports_each_figure_against_its_row(design, tmp_path, capsys, ngspice_present):
    assert cli.main(["main-driver", DESIGN, "--build", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "Schematic of main_driver at tt" in lines[0]

    # cap_cmim is 1.5 fF/um2 over its area, with a small perimeter term
    point = design["main_driver"]
    drawn_pf = point["cc_w_um"] * point["cc_l_um"] * 1.5e-3
    capacitor = next(line for line in lines if "coupling capacitor" in line)
    assert float(capacitor.split()[2]) == pytest.approx(drawn_pf, rel=0.02)

    gain = next(line for line in lines if "gain, ngspice" in line)
    assert re.search(r"(meets|misses) driver_gain \(at least [0-9.]+ dB, stretch\)", gain)
    current = next(line for line in lines if "drain current" in line)
    assert re.search(r"meets driver_current_p \(at most 7 mA, stretch\)", current)
    assert "no row" in capacitor


def test_missing_ngspice_gives_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    assert cli.main(["main-driver", DESIGN, "--build", str(tmp_path)]) == 1
    assert capsys.readouterr().err == "velum-sizer: ngspice is not installed\n"


def test_run_past_its_limit_says_so(tmp_path, ngspice_present):
    # about 7 s of transient, so the test still ends if the limit is ignored
    bench = "long\nv1 a 0 sin(0 1 1e9)\nr1 a 0 1k\n.control\ntran 1p 1u\nlet last = v(a)[length(v(a)) - 1]\n" \
            "print last\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match=r"ran past 1 s"):
        ngspice.run(ngspice.deck("long", spec.corner("tt"), bench), tmp_path, timeout=1)


def test_bad_corner_is_named(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["time-tran", DESIGN, "--corner", "warm"])
    assert stop.value.code == 2
    message = capsys.readouterr().err
    assert "'warm'" in message and all(name in message for name in CORNERS)
    with pytest.raises(spec.SpecError, match="warm"):
        spec.corner("warm")


def test_importing_the_command_runs_nothing(tmp_path):
    environment = os.environ | {"PATH": str(tmp_path / "nothing"), "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-c", "import velum.cli"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert (result.returncode, result.stdout, result.stderr) == (0, "", "")
    assert list(tmp_path.iterdir()) == []


def test_unwritable_build_folder_gives_one_line(tmp_path, capsys):
    blocked = tmp_path / "a_file"
    blocked.write_text("")
    assert cli.main(["render", DESIGN, str(blocked / "build")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("velum-sizer: ") and error.count("\n") == 1 and "a_file" in error


def test_every_argument_has_help_and_every_command_lists_the_corners():
    parser = cli.build_parser()
    commands = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    assert set(commands.choices) == {"render", "main-driver", "size", "time-tran", "options", "chain-table", "chain-check", "stages", "thd-stages", "margins", "bias-options", "benchmark", "adopt", "estimate", "cells"}
    for name, command in commands.choices.items():
        for action in command._actions:
            assert action.help, f"{name}: {action.dest} has no help"
        assert all(corner in command.format_help() for corner in CORNERS), name


def test_kit_default_is_the_makefile_default(tmp_path, monkeypatch):
    makefile = (ROOT / "Makefile").read_text()
    assert f"export PDK_ROOT ?= {ngspice.DEFAULT_PDK_ROOT}\n" in makefile
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(ngspice, "DEFAULT_PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError, match="set PDK_ROOT"):
        ngspice.kit_folder()


@pytest.mark.parametrize("value, status", [(6.9, "meets"), (6.8999, "misses"), (7.0, "meets")])
def test_judge_at_a_lone_min(value, status):
    assert spec.judge({"name": "gain", "min": 6.9, "unit": "dB"}, value)[0] == status


@pytest.mark.parametrize("value, status", [(-20, "meets"), (-20.001, "misses"), (20, "meets"), (20.001, "misses")])
def test_judge_at_both_bounds(value, status):
    assert spec.judge({"name": "offset", "min": -20, "max": 20, "unit": "mV"}, value)[0] == status


@pytest.mark.parametrize("value", [float("nan"), None, "6.5", True])
def test_judge_refuses_what_is_not_a_number(value):
    with pytest.raises(spec.SpecError):
        spec.judge({"name": "gain", "min": 6.9}, value)


def test_rows_of_a_configuration_without_a_figure_fail(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "gain"\nmin = 1\n')
    with pytest.raises(spec.SpecError, match="figure"):
        spec.rows(path)
