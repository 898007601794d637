import math
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from velum import measure
from velum.measure import MeasureError

# the 3.00 dB point of one pole, a little inside the pole itself
EDGE_RATIO = math.sqrt(10 ** 0.3 - 1)
NAMES = ["gain_top_db", "gain_bottom_db", "gain_step_db"] + ["bw_ghz", "peaking_db", "low_mhz"] * 8


def sweep_hz(start=1e6, stop=20e9, per_decade=100):
    count = math.floor(per_decade * math.log10(stop / start) + 1e-9)
    return [start * 10 ** (step / per_decade) for step in range(count + 1)]


def single_pole_db(frequency, gain_db=20, pole_hz=5e9, corner_hz=5e6):
    return gain_db - 10 * math.log10(1 + (frequency / pole_hz) ** 2) - 10 * math.log10(1 + (corner_hz / frequency) ** 2)


def response(shape, frequencies=None):
    frequencies = frequencies or sweep_hz()
    return frequencies, [shape(frequency) for frequency in frequencies]


def resonance_db(frequency, centre_hz, quality):
    ratio = frequency / centre_hz
    return -10 * math.log10((1 - ratio ** 2) ** 2 + (ratio / quality) ** 2)


def bump_db(frequency, centre_hz, height_db, width_decades=0.1):
    return height_db * math.exp(-(math.log10(frequency / centre_hz) / width_decades) ** 2)


def wrdata(frequencies, gains):
    lines = [" frequency       gain           "]
    lines += [f"{frequency: .8e} {gain: .8e} " for frequency, gain in zip(frequencies, gains)]
    return "\n".join(lines) + "\n"


def write_codes(folder, step_db=2.0):
    for code in range(8):
        text = wrdata(*response(lambda frequency: single_pole_db(frequency, gain_db=4 + step_db * code)))
        (folder / f"ac_code{code}.txt").write_text(text)


# reading wrdata

def test_read_sweep_reads_wrdata_as_written(tmp_path):
    path = tmp_path / "ac_code0.txt"
    path.write_text(" frequency       gain           \n"
                    " 1.00000000e+06 -8.85265641e-03 \n"
                    " 3.16227766e+06 -1.03923146e-02 \n"
                    " 1.00000000e+07 -2.50000000e+00 \n")
    frequencies, gains = measure.read_sweep(path)
    assert frequencies == [1e6, 3.16227766e6, 1e7]
    assert gains == [-8.85265641e-3, -1.03923146e-2, -2.5]


def test_read_sweep_of_the_stored_case():
    frequencies, gains = measure.read_sweep(CASES / "sweep_single_pole.txt")
    assert len(frequencies) == len(gains) == 431
    assert frequencies[0] == 1e6 and frequencies[-1] == pytest.approx(10 ** 10.3, rel=1e-8)


GARBLED = {
    "empty": "",
    "blank lines only": "\n  \n",
    "header of three columns": " frequency gain phase\n 1e6 0 \n 1e7 0 \n 1e8 0 \n",
    "header of one column": " frequency\n 1e6 0 \n 1e7 0 \n 1e8 0 \n",
    "header not frequency": " time gain\n 1e6 0 \n 1e7 0 \n 1e8 0 \n",
    "no header": " 1e5 0 \n 1e6 0 \n 1e7 0 \n 1e8 0 \n",
    "row of one value": " frequency gain\n 1e6 0 \n 1e7 \n 1e8 0 \n",
    "row of three values": " frequency gain\n 1e6 0 \n 1e7 0 0 \n 1e8 0 \n",
    "row of text": " frequency gain\n 1e6 0 \n 1e7 zero \n 1e8 0 \n",
    "number with underscore": " frequency gain\n 1e6 0 \n 1_0e7 0 \n 1e8 0 \n",
    "nan gain": " frequency gain\n 1e6 0 \n 1e7 nan \n 1e8 0 \n",
    "infinite gain": " frequency gain\n 1e6 0 \n 1e7 -inf \n 1e8 0 \n",
    "infinite frequency": " frequency gain\n 1e6 0 \n 1e7 0 \n inf 0 \n",
    "repeated frequency": " frequency gain\n 1e6 0 \n 1e7 0 \n 1e7 0 \n 1e8 0 \n",
    "falling frequency": " frequency gain\n 1e6 0 \n 1e8 0 \n 1e7 0 \n",
    "two rows": " frequency gain\n 1e6 0 \n 1e9 0 \n",
    "zero frequency": " frequency gain\n 0 0 \n 1e7 0 \n 1e8 0 \n",
    "second block": " frequency gain\n 1e6 0 \n 1e7 0 \n 1e8 0 \n\n frequency gain\n 1e6 0 \n",
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_sweep_fails_naming_the_file(tmp_path, text):
    path = tmp_path / "ac_code3.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="ac_code3.txt"):
        measure.read_sweep(path)


def test_missing_sweep_fails_naming_the_file(tmp_path):
    with pytest.raises(MeasureError, match="ac_code4.txt"):
        measure.read_sweep(tmp_path / "ac_code4.txt")


# gain at a frequency

def test_gain_is_linear_in_log_frequency():
    frequencies, gains = [1e7, 1e9, 1e10], [0.0, 10.0, 4.0]
    assert measure.gain_at_db(frequencies, gains, 1e8) == pytest.approx(5.0)
    assert measure.gain_at_db(frequencies, gains, 10 ** 9.5) == pytest.approx(7.0)
    assert measure.gain_at_db(frequencies, gains, 1e9) == 10.0


@pytest.mark.parametrize("frequencies", [[2e8, 1e9, 1e10], [1e6, 1e7, 9.9e7]], ids=["above", "below"])
def test_sweep_not_reaching_the_reference_fails(frequencies):
    gains = [0.0, -1.0, -10.0]
    for figure in (measure.bandwidth_hz, measure.peaking_db, measure.low_cutoff_hz):
        with pytest.raises(MeasureError, match="misses 1e\\+08 Hz"):
            figure(frequencies, gains)


# bandwidth and low corner against the single pole

def test_single_pole_bandwidth_by_hand():
    frequencies, gains = measure.read_sweep(CASES / "sweep_single_pole.txt")
    assert measure.bandwidth_hz(frequencies, gains) == pytest.approx(5e9 * EDGE_RATIO, rel=0.01)


def test_single_pole_low_cutoff_by_hand():
    frequencies, gains = measure.read_sweep(CASES / "sweep_single_pole.txt")
    assert measure.low_cutoff_hz(frequencies, gains) == pytest.approx(5e6 / EDGE_RATIO, rel=0.01)


@pytest.mark.parametrize("pole_hz", [2e9, 12e9])
def test_bandwidth_follows_the_pole(pole_hz):
    frequencies, gains = response(lambda frequency: single_pole_db(frequency, pole_hz=pole_hz))
    assert measure.bandwidth_hz(frequencies, gains) == pytest.approx(pole_hz * EDGE_RATIO, rel=0.01)


# just short of and just past the 3 dB edge

def flat_then_db(floor_db, side):
    """Flat 10 dB, sloping to floor_db below it beyond one decade from 100 MHz, then flat again."""
    def shape(frequency):
        distance = math.log10(frequency / 1e8) if side == "high" else math.log10(1e8 / frequency)
        return 10 - floor_db * min(max(distance - 1, 0), 1)
    return shape


@pytest.mark.parametrize("figure, side", [(measure.bandwidth_hz, "high"), (measure.low_cutoff_hz, "low")])
def test_falling_to_2p99_db_below_never_crosses(figure, side):
    frequencies, gains = response(flat_then_db(2.99, side))
    assert min(gains) == pytest.approx(10 - 2.99)
    with pytest.raises(MeasureError, match="never falls 3 dB below"):
        figure(frequencies, gains)


def test_falling_to_3p01_db_below_crosses_above():
    frequencies, gains = response(flat_then_db(3.01, "high"))
    # the slope reaches -3 dB at 3/3.01 of its decade, from 1 GHz
    assert measure.bandwidth_hz(frequencies, gains) == pytest.approx(1e9 * 10 ** (3 / 3.01), rel=1e-3)


def test_falling_to_3p01_db_below_crosses_below():
    frequencies, gains = response(flat_then_db(3.01, "low"))
    assert measure.low_cutoff_hz(frequencies, gains) == pytest.approx(1e7 / 10 ** (3 / 3.01), rel=1e-3)


@pytest.mark.parametrize("figure, side, edge_hz", [(measure.bandwidth_hz, "high", 1e10),
                                                   (measure.low_cutoff_hz, "low", 1e6)])
def test_reaching_exactly_3_db_below_crosses_there(figure, side, edge_hz):
    frequencies, gains = response(flat_then_db(3.0, side))
    assert figure(frequencies, gains) == pytest.approx(edge_hz, rel=1e-9)


# first and last crossings

def test_bandwidth_is_the_first_crossing():
    # a 4 dB notch at 1 GHz, then the pole at 10 GHz
    def shape(frequency):
        return single_pole_db(frequency, pole_hz=10e9) - bump_db(frequency, 1e9, 4)
    frequencies, gains = response(shape)
    first = measure.bandwidth_hz(frequencies, gains)
    assert first < 1e9
    assert shape(first) == pytest.approx(measure.gain_at_db(frequencies, gains, 1e8) - 3, abs=0.01)
    assert shape(5e9) > shape(1e8) - 3


def test_low_cutoff_is_the_last_crossing_below_the_reference():
    # a 4 dB notch at 20 MHz, with the high-pass corner at 2 MHz
    def shape(frequency):
        return single_pole_db(frequency, corner_hz=2e6) - bump_db(frequency, 2e7, 4)
    frequencies, gains = response(shape)
    last = measure.low_cutoff_hz(frequencies, gains)
    assert 2e7 < last < 1e8
    assert shape(last) == pytest.approx(measure.gain_at_db(frequencies, gains, 1e8) - 3, abs=0.01)


# peaking

def test_peaking_of_a_resonance_by_hand():
    centre_hz, quality = 5e9, 1.5
    frequencies, gains = response(lambda frequency: resonance_db(frequency, centre_hz, quality))
    peak_db = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    expected = peak_db - resonance_db(1e8, centre_hz, quality)
    assert measure.peaking_db(frequencies, gains) == pytest.approx(expected, abs=0.01)


def test_peaking_is_zero_when_nothing_rises():
    frequencies, gains = response(lambda frequency: single_pole_db(frequency, corner_hz=0))
    assert measure.peaking_db(frequencies, gains) == 0


def test_peaking_ignores_a_rise_below_the_reference():
    frequencies, gains = response(lambda frequency: single_pole_db(frequency, corner_hz=0) + bump_db(frequency, 2e7, 2))
    assert measure.peaking_db(frequencies, gains) == 0


@pytest.mark.parametrize("first_db, second_db", [(1.5, 0.5), (0.5, 1.5)])
def test_peaking_takes_the_highest_of_two_peaks(first_db, second_db):
    frequencies, gains = response(lambda frequency: 10 + bump_db(frequency, 1e9, first_db)
                                  + bump_db(frequency, 10 ** 9.6, second_db))
    assert measure.peaking_db(frequencies, gains) == pytest.approx(max(first_db, second_db), abs=1e-6)


# figures over the gain codes

def sweeps_at(references_db):
    return {code: response(lambda frequency, gain_db=gain_db: single_pole_db(frequency, gain_db=gain_db))
            for code, gain_db in enumerate(references_db)}


@pytest.mark.parametrize("references_db, least_db", [
    ([0, 0.5, 2.5, 4.5, 6.5, 8.5, 10.5, 12.5], 0.5),
    ([0, 2, 4, 6, 8, 10, 12, 12.5], 0.5),
    ([0, 2, 4, 6, 5, 7, 9, 11], -1.0),
], ids=["least first", "least last", "falling code"])
def test_gain_step_is_the_least_step(references_db, least_db):
    figures = dict(measure.ac_figures(sweeps_at(references_db)))
    assert figures["gain_step_db"] == pytest.approx(least_db, abs=1e-9)


def test_ac_figures_in_print_order():
    references_db = [float(code) * 2 for code in range(8)]
    figures = measure.ac_figures(sweeps_at(references_db))
    assert [name for name, _ in figures] == NAMES
    values = [value for _, value in figures]
    offset_db = single_pole_db(1e8, gain_db=0)
    # the high-pass corner lifts the gain a little above 100 MHz
    rise_db = max(single_pole_db(frequency, gain_db=0) for frequency in sweep_hz() if frequency >= 1e8) - offset_db
    assert 0 < rise_db < 0.01
    assert values[0] == pytest.approx(14 + offset_db)
    assert values[1] == pytest.approx(offset_db)
    assert values[2] == pytest.approx(2.0)
    for code in range(8):
        bw_ghz, peaking, low_mhz = values[3 + 3 * code:6 + 3 * code]
        assert bw_ghz == pytest.approx(5 * EDGE_RATIO, rel=0.01)
        assert peaking == pytest.approx(rise_db, abs=1e-9)
        assert low_mhz == pytest.approx(5 / EDGE_RATIO, rel=0.01)


def test_ac_figures_without_a_code_fails():
    sweeps = sweeps_at([0.0] * 8)
    del sweeps[6]
    with pytest.raises(MeasureError, match="code 6"):
        measure.ac_figures(sweeps)


def test_ac_figures_with_an_extra_code_fails():
    sweeps = sweeps_at([0.0] * 8)
    sweeps[8] = sweeps[7]
    with pytest.raises(MeasureError, match="code 8"):
        measure.ac_figures(sweeps)


def test_ac_figures_name_the_code_that_never_crosses():
    sweeps = sweeps_at([0.0] * 8)
    sweeps[2] = response(flat_then_db(2.99, "high"))
    with pytest.raises(MeasureError, match="code 2: .*never falls"):
        measure.ac_figures(sweeps)


# command line

def printed_figures(text):
    figures = []
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return figures


def test_command_prints_every_figure(tmp_path, capsys):
    write_codes(tmp_path)
    assert measure.main(["ac", str(tmp_path)]) == 0
    output = capsys.readouterr()
    assert output.err == ""
    figures = printed_figures(output.out)
    assert [name for name, _ in figures] == NAMES
    sweeps = {code: measure.read_sweep(tmp_path / f"ac_code{code}.txt") for code in range(8)}
    for (_, printed), (_, value) in zip(figures, measure.ac_figures(sweeps)):
        assert printed == float(f"{value:.6g}")
    assert figures[2][1] == pytest.approx(2.0, abs=1e-6)


def test_command_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    write_codes(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["ac"]) == 0
    assert [name for name, _ in printed_figures(capsys.readouterr().out)] == NAMES


def test_module_runs_as_a_script(tmp_path):
    write_codes(tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "velum.measure", "ac"], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == len(NAMES)


def garble(folder):
    path = folder / "ac_code2.txt"
    lines = path.read_text().splitlines()
    lines[50] = " 1.07151931e+06 -8.8x265641e-03 "
    path.write_text("\n".join(lines) + "\n")


def never_crossing(folder):
    (folder / "ac_code7.txt").write_text(wrdata(*response(flat_then_db(2.99, "high"))))


BREAKS = {
    "missing file": (lambda folder: (folder / "ac_code5.txt").unlink(), "ac_code5.txt"),
    "empty file": (lambda folder: (folder / "ac_code0.txt").write_text(""), "ac_code0.txt"),
    "garbled row": (garble, "ac_code2.txt, line 51"),
    "never crossing": (never_crossing, "code 7"),
}


@pytest.mark.parametrize("damage, named", BREAKS.values(), ids=BREAKS.keys())
def test_command_fails_without_figures(tmp_path, capsys, damage, named):
    write_codes(tmp_path)
    damage(tmp_path)
    assert measure.main(["ac", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert "=" not in output.out
    assert len(output.err.splitlines()) == 1
    assert named in output.err


@pytest.mark.parametrize("arguments", [[], ["dc"], ["ac", "one", "two"], ["ac"]], ids=str)
def test_command_without_a_folder_fails(tmp_path, capsys, monkeypatch, arguments):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(arguments) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1


def test_command_on_a_missing_folder_fails(tmp_path, capsys):
    assert measure.main(["ac", str(tmp_path / "absent")]) != 0
    assert "=" not in capsys.readouterr().out
