import math
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from velum import measure, ngspice, spec
from velum.measure import MeasureError

NAMES = ["thd_pct", "swing_vppd"] * 8
HAND = {1: 0.2, 3: 0.003, 5: 0.001}
HAND_THD_PCT = 100 * math.sqrt(0.003 ** 2 + 0.001 ** 2) / 0.2


def waveform(amplitudes, phases=None, offset=0.0, periods=4, per_period=1000, hz=1e9, start_s=2e-9, end_point=True,
             extra_steps=0):
    """Sum of harmonics of hz on a uniform grid, from start_s over whole periods."""
    phases = phases or {}
    step = 1 / (hz * per_period)
    count = periods * per_period + extra_steps + (1 if end_point else 0)
    times = [start_s + index * step for index in range(count)]
    values = [offset + sum(amplitude * math.sin(2 * math.pi * harmonic * hz * (time - start_s)
                                                + phases.get(harmonic, 0.0))
                           for harmonic, amplitude in amplitudes.items())
              for time in times]
    return times, values


def with_thd(percent, fundamental=0.2):
    """Fundamental plus equal second and third harmonics that make percent of THD."""
    each = fundamental * percent / 100 / math.sqrt(2)
    return {1: fundamental, 2: each, 3: each}


def wrdata(times, values):
    lines = [" time            vout           "]
    lines += [f"{time: .8e} {value: .8e} " for time, value in zip(times, values)]
    return "\n".join(lines) + "\n"


def write_codes(folder, hz=1e9):
    for code in range(8):
        text = wrdata(*waveform(with_thd(0.5 + 0.25 * code, fundamental=0.1 + 0.02 * code), hz=hz))
        measure.waveform_file(folder, code).write_text(text)


# reading wrdata

def test_read_waveform_reads_wrdata_as_written(tmp_path):
    path = tmp_path / "thd_code0.txt"
    path.write_text(" time            vout           \n"
                    " 2.00000000e-09  1.23000000e-02 \n"
                    " 2.00100000e-09  1.31000000e-02 \n"
                    " 2.00200000e-09 -4.00000000e-03 \n")
    times, values = measure.read_waveform(path)
    assert times == [2e-9, 2.001e-9, 2.002e-9]
    assert values == [1.23e-2, 1.31e-2, -4e-3]


def test_waveform_file_is_named_by_code(tmp_path):
    assert measure.waveform_file(tmp_path, 5) == tmp_path / "thd_code5.txt"


GARBLED = {
    "empty": "",
    "blank lines only": "\n  \n",
    "header of three columns": " time vout vin\n 0 0 \n 1e-12 0 \n 2e-12 0 \n",
    "header of one column": " time\n 0 0 \n 1e-12 0 \n 2e-12 0 \n",
    "header not time": " frequency vout\n 0 0 \n 1e-12 0 \n 2e-12 0 \n",
    "no header": " 0 0 \n 1e-12 0 \n 2e-12 0 \n 3e-12 0 \n",
    "row of one value": " time vout\n 0 0 \n 1e-12 \n 2e-12 0 \n",
    "row of three values": " time vout\n 0 0 \n 1e-12 0 0 \n 2e-12 0 \n",
    "row of text": " time vout\n 0 0 \n 1e-12 zero \n 2e-12 0 \n",
    "number with a comma": " time vout\n 0 0 \n 1e-12 0,5 \n 2e-12 0 \n",
    "nan value": " time vout\n 0 0 \n 1e-12 nan \n 2e-12 0 \n",
    "infinite value": " time vout\n 0 0 \n 1e-12 -inf \n 2e-12 0 \n",
    "infinite time": " time vout\n 0 0 \n 1e-12 0 \n inf 0 \n",
    "repeated time": " time vout\n 0 0 \n 1e-12 0 \n 1e-12 0 \n 2e-12 0 \n",
    "falling time": " time vout\n 0 0 \n 2e-12 0 \n 1e-12 0 \n",
    "uneven steps": " time vout\n 0 0 \n 1e-12 0 \n 2e-12 0 \n 4e-12 0 \n",
    "two rows": " time vout\n 0 0 \n 1e-12 0 \n",
    "second block": " time vout\n 0 0 \n 1e-12 0 \n 2e-12 0 \n\n time vout\n 3e-12 0 \n",
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_waveform_fails_naming_the_file(tmp_path, text):
    path = tmp_path / "thd_code3.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="thd_code3.txt"):
        measure.read_waveform(path)


def test_missing_waveform_fails_naming_the_file(tmp_path):
    with pytest.raises(MeasureError, match="thd_code4.txt"):
        measure.read_waveform(tmp_path / "thd_code4.txt")


# grid limits

def shifted(spread):
    """One period of 1000 steps with sample 500 moved by half of spread, which widens the step range by spread."""
    times, values = waveform({1: 0.2}, periods=1)
    step = times[1] - times[0]
    times[500] += spread / 2 * step
    return times, values


def test_step_spread_just_under_the_limit_passes():
    times, values = shifted(0.9e-6)
    measure.check_waveform(times, values)
    assert measure.harmonics(times, values, 1e9)[0] == pytest.approx(0.2, rel=1e-6)


def test_step_spread_just_past_the_limit_fails():
    with pytest.raises(MeasureError, match="not one uniform grid"):
        measure.check_waveform(*shifted(1.1e-6))


def test_nineteen_samples_a_period_keep_the_ninth_harmonic():
    amplitudes = {harmonic: 0.1 / harmonic for harmonic in range(1, 10)}
    found = measure.harmonics(*waveform(amplitudes, per_period=19), 1e9)
    assert found == pytest.approx([0.1 / harmonic for harmonic in range(1, 10)], rel=1e-9)


@pytest.mark.parametrize("end_point", [True, False], ids=["end point", "no end point"])
def test_eighteen_samples_a_period_put_the_ninth_harmonic_on_nyquist(end_point):
    with pytest.raises(MeasureError, match="harmonic 9 .* Nyquist"):
        measure.harmonics(*waveform({1: 0.2}, per_period=18, end_point=end_point), 1e9)


def test_fewer_harmonics_need_fewer_samples():
    found = measure.harmonics(*waveform({1: 0.2, 4: 0.01}, per_period=10), 1e9, count=4)
    assert found == pytest.approx([0.2, 0, 0, 0.01], abs=1e-12)


# whole periods

# with 10000 steps a period, 9 and 11 steps are 0.9e-3 and 1.1e-3 of a period
@pytest.mark.parametrize("end_point, extra_steps", [(True, 9), (False, -9)], ids=["long", "short"])
def test_span_within_the_period_tolerance_passes(end_point, extra_steps):
    times, values = waveform(HAND, per_period=10000, end_point=end_point, extra_steps=extra_steps)
    assert measure.harmonics(times, values, 1e9)[0] == pytest.approx(0.2, rel=1e-2)


@pytest.mark.parametrize("end_point, extra_steps, spans", [(True, 11, "spans 4.0011"),
                                                           (False, -11, "or 3.9989 with its last step")],
                         ids=["long", "short"])
def test_span_past_the_period_tolerance_fails(end_point, extra_steps, spans):
    times, values = waveform(HAND, per_period=10000, end_point=end_point, extra_steps=extra_steps)
    with pytest.raises(MeasureError, match=re.escape(spans)):
        measure.harmonics(times, values, 1e9)


def test_three_and_a_half_periods_fail():
    times, values = waveform(HAND, periods=3, extra_steps=500)
    with pytest.raises(MeasureError, match="spans 3.5 periods"):
        measure.harmonics(times, values, 1e9)


def test_half_a_period_fails():
    times, values = waveform(HAND, periods=0, extra_steps=500)
    with pytest.raises(MeasureError, match="spans 0.5 periods"):
        measure.harmonics(times, values, 1e9)


def test_end_point_is_dropped_only_when_it_repeats_the_first():
    with_end = waveform(HAND, end_point=True)
    without_end = waveform(HAND, end_point=False)
    assert measure.whole_periods(with_end[0], 1e9) == (4000, 4)
    assert measure.whole_periods(without_end[0], 1e9) == (4000, 4)
    assert measure.harmonics(*with_end, 1e9) == pytest.approx(measure.harmonics(*without_end, 1e9), abs=1e-15)


@pytest.mark.parametrize("hz", [0.0, -1e9, math.nan, math.inf])
def test_fundamental_not_above_zero_fails(hz):
    with pytest.raises(MeasureError, match="fundamental"):
        measure.harmonics(*waveform(HAND), hz)


# harmonics and thd against the hand values

def test_hand_harmonics():
    found = measure.harmonics(*waveform(HAND), 1e9)
    assert found == pytest.approx([0.2, 0, 0.003, 0, 0.001, 0, 0, 0, 0], abs=1e-9)
    assert measure.thd_percent(found) == pytest.approx(HAND_THD_PCT, rel=1e-6)
    assert HAND_THD_PCT == pytest.approx(1.5811388, rel=1e-7)


def test_phase_and_offset_leave_the_harmonics_alone():
    phases = {1: 0.7, 3: -2.1, 5: 1.3}
    found = measure.harmonics(*waveform(HAND, phases=phases, offset=0.35, start_s=2.37e-9), 1e9)
    assert found == pytest.approx([0.2, 0, 0.003, 0, 0.001, 0, 0, 0, 0], abs=1e-9)
    assert measure.thd_percent(found) == pytest.approx(HAND_THD_PCT, rel=1e-6)


def test_hand_figures_from_a_file(tmp_path):
    path = tmp_path / "thd_code0.txt"
    path.write_text(wrdata(*waveform(HAND, phases={3: 1.0})))
    found = measure.harmonics(*measure.read_waveform(path), 1e9)
    assert measure.thd_percent(found) == pytest.approx(HAND_THD_PCT, rel=1e-6)
    assert 2 * found[0] == pytest.approx(0.4, rel=1e-6)


def test_harmonics_of_another_fundamental():
    times, values = waveform({1: 0.3, 2: 0.006}, hz=2.5e9, periods=10, per_period=400)
    assert measure.harmonics(times, values, 2.5e9)[:3] == pytest.approx([0.3, 0.006, 0], abs=1e-9)


@pytest.mark.parametrize("percent", [1.99, 2.01])
def test_thd_resolves_either_side_of_two_percent(percent):
    found = measure.harmonics(*waveform(with_thd(percent)), 1e9)
    assert measure.thd_percent(found) == pytest.approx(percent, rel=1e-6)


def test_thd_orders_1p99_below_2p01():
    low, high = (measure.thd_percent(measure.harmonics(*waveform(with_thd(percent)), 1e9)) for percent in (1.99, 2.01))
    assert low < 2 < high


def test_thd_percent_by_hand():
    assert measure.thd_percent([0.5, 0.03, 0.04]) == pytest.approx(10.0, rel=1e-12)
    assert measure.thd_percent([0.5, 0.0, 0.0]) == 0.0


@pytest.mark.parametrize("amplitudes", [[0.0, 0.01], [0.2], []], ids=["no fundamental", "fundamental only", "none"])
def test_thd_percent_without_a_fundamental_and_a_harmonic_fails(amplitudes):
    with pytest.raises(MeasureError):
        measure.thd_percent(amplitudes)


def test_flat_waveform_has_no_swing():
    found = measure.harmonics(*waveform({}, offset=0.6), 1e9)
    assert max(found) < 1e-12


# figures over the gain codes

def waveforms_at(percents):
    return {code: waveform(with_thd(percent, fundamental=0.1 + 0.01 * code)) for code, percent in enumerate(percents)}


def test_thd_figures_in_print_order_and_by_code():
    percents = [0.5, 2.5, 1.0, 3.0, 0.25, 1.5, 2.0, 0.75]
    figures = measure.thd_figures(waveforms_at(percents), 1e9)
    assert [name for name, _ in figures] == NAMES
    for code, percent in enumerate(percents):
        assert figures[2 * code][1] == pytest.approx(percent, rel=1e-6)
        assert figures[2 * code + 1][1] == pytest.approx(2 * (0.1 + 0.01 * code), rel=1e-6)


def test_thd_figures_without_a_code_fails():
    waveforms = waveforms_at([1.0] * 8)
    del waveforms[6]
    with pytest.raises(MeasureError, match="code 6"):
        measure.thd_figures(waveforms, 1e9)


def test_thd_figures_with_an_extra_code_fails():
    waveforms = waveforms_at([1.0] * 8)
    waveforms[8] = waveforms[7]
    with pytest.raises(MeasureError, match="code 8"):
        measure.thd_figures(waveforms, 1e9)


def test_thd_figures_name_the_code_off_the_period():
    waveforms = waveforms_at([1.0] * 8)
    waveforms[2] = waveform(HAND, periods=3, extra_steps=500)
    with pytest.raises(MeasureError, match="code 2: .*not a whole number"):
        measure.thd_figures(waveforms, 1e9)


# against the ngspice fourier command

def test_thd_matches_ngspice_fourier(tmp_path, ngspice_present):
    text = (CASES / "thd_fourier_check.sp").read_text()
    ngspice.run(ngspice.deck(text.split("\n", 1)[0], spec.corner("tt"), text), tmp_path)
    output = (tmp_path / "run.out").read_text()
    reported = re.search(r"THD:\s*(\S+)\s*%", output)
    fundamental = re.search(r"^\s*1\s+1e\+09\s+(\S+)\s", output, re.M)
    assert reported and fundamental, "no fourier table in run.out"
    assert "Gridsize: 4000" in output

    found = measure.harmonics(*measure.read_waveform(tmp_path / "thd_code0.txt"), 1e9)
    ngspice_thd_pct = float(reported[1])
    assert 2 < ngspice_thd_pct < 20
    # fourier prints six digits and resamples the file's own grid, so the two agree far inside 1e-3
    assert measure.thd_percent(found) == pytest.approx(ngspice_thd_pct, rel=1e-3)
    assert found[0] == pytest.approx(float(fundamental[1]), rel=1e-4)


# command line

def printed_figures(text):
    figures = []
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return figures


def test_command_prints_every_figure(tmp_path, capsys):
    write_codes(tmp_path)
    assert measure.main(["thd", str(tmp_path)]) == 0
    output = capsys.readouterr()
    assert output.err == ""
    figures = printed_figures(output.out)
    assert len(output.out.splitlines()) == 16
    assert [name for name, _ in figures] == NAMES
    for code in range(8):
        assert figures[2 * code][1] == pytest.approx(0.5 + 0.25 * code, rel=1e-5)
        assert figures[2 * code + 1][1] == pytest.approx(2 * (0.1 + 0.02 * code), rel=1e-5)


def test_command_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    write_codes(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["thd"]) == 0
    assert [name for name, _ in printed_figures(capsys.readouterr().out)] == NAMES


@pytest.mark.parametrize("order", ["folder first", "hz first"])
def test_command_takes_the_fundamental(tmp_path, capsys, order):
    write_codes(tmp_path, hz=2e9)
    arguments = [str(tmp_path), "--hz", "2e9"] if order == "folder first" else ["--hz", "2e9", str(tmp_path)]
    assert measure.main(["thd", *arguments]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures[0] == ("thd_pct", pytest.approx(0.5, rel=1e-5))


def test_module_runs_as_a_script(tmp_path):
    write_codes(tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "velum.measure", "thd"], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == len(NAMES)


def garble(folder):
    path = folder / "thd_code2.txt"
    lines = path.read_text().splitlines()
    lines[50] = " 2.04900000e-09  1.2x000000e-02 "
    path.write_text("\n".join(lines) + "\n")


def off_the_period(folder):
    measure.waveform_file(folder, 7).write_text(wrdata(*waveform(HAND, periods=3, extra_steps=500)))


BREAKS = {
    "missing file": (lambda folder: measure.waveform_file(folder, 5).unlink(), [], "thd_code5.txt"),
    "empty file": (lambda folder: measure.waveform_file(folder, 0).write_text(""), [], "thd_code0.txt"),
    "garbled row": (garble, [], "thd_code2.txt, line 51"),
    "three and a half periods": (off_the_period, [], "code 7"),
    "fundamental off the files": (lambda folder: None, ["--hz", "1.1e9"], "code 0"),
    "zero fundamental": (lambda folder: None, ["--hz", "0"], "--hz 0"),
    "fundamental not a number": (lambda folder: None, ["--hz", "1GHz"], "--hz 1GHz"),
    "fundamental missing": (lambda folder: None, ["--hz"], "usage"),
    "second folder": (lambda folder: None, ["elsewhere"], "usage"),
    "unknown option": (lambda folder: None, ["--count", "9"], "usage"),
}


@pytest.mark.parametrize("damage, extra, named", BREAKS.values(), ids=BREAKS.keys())
def test_command_fails_without_figures(tmp_path, capsys, damage, extra, named):
    write_codes(tmp_path)
    damage(tmp_path)
    assert measure.main(["thd", str(tmp_path), *extra]) != 0
    output = capsys.readouterr()
    assert "=" not in output.out
    assert len(output.err.splitlines()) == 1
    assert named in output.err


def test_command_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["thd"]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR" in output.err


def test_ac_command_refuses_the_fundamental(tmp_path, capsys):
    assert measure.main(["ac", str(tmp_path), "--hz", "1e9"]) != 0
    assert "=" not in capsys.readouterr().out
