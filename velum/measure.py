import bisect
import cmath
import math
import os
import re
import sys
from pathlib import Path

REFERENCE_HZ = 100e6
EDGE_DB = 3.0
CODES = range(8)
NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|nan|inf(?:inity)?)", re.I)
FUNDAMENTAL_HZ = 1e9
HARMONICS = 9
GRID_SPREAD = 1e-6
PERIOD_TOLERANCE = 1e-3
USAGE = "usage: python -m velum.measure ac [FOLDER] | thd [FOLDER] [--hz HZ]"


class MeasureError(ValueError):
    pass


def sweep_file(folder, code):
    return Path(folder) / f"ac_code{code}.txt"


def read_columns(path, scale, check):
    """The two columns of a wrdata file written with wr_singlescale and wr_vecnames, the first named scale
    and rising, each value finite; check then judges the whole file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    _, header = lines[0]
    if len(header) != 2 or header[0] != scale:
        raise MeasureError(f"{path}: the header is not two columns, {scale} and a value ({' '.join(header)})")

    scales, values = [], []
    for number, fields in lines[1:]:
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}, line {number}: not two numbers ({' '.join(fields)})")
        point, value = (float(field) for field in fields)
        if not (math.isfinite(point) and math.isfinite(value)):
            raise MeasureError(f"{path}, line {number}: a value is not finite ({' '.join(fields)})")
        if scales and point <= scales[-1]:
            raise MeasureError(f"{path}, line {number}: the {scale} does not rise ({fields[0]})")
        scales.append(point)
        values.append(value)

    try:
        check(scales, values)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return scales, values


def read_sweep(path):
    """Frequencies (Hz) and gains (dB) of one ac sweep."""
    return read_columns(path, "frequency", check_sweep)


def check_sweep(frequencies, gains):
    if len(frequencies) != len(gains):
        raise MeasureError(f"{len(frequencies)} frequencies against {len(gains)} gains")
    if len(frequencies) < 3:
        raise MeasureError(f"{len(frequencies)} rows, at least 3 are needed")
    if not all(math.isfinite(value) for value in (*frequencies, *gains)):
        raise MeasureError("a value is not finite")
    if frequencies[0] <= 0:
        raise MeasureError(f"the sweep starts at {frequencies[0]:g} Hz, not above zero")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("the frequencies do not rise")


def gain_at_db(frequencies, gains, hz):
    """Gain at hz, linear in dB against log10 of the frequency between the neighbouring samples."""
    check_sweep(frequencies, gains)
    if not frequencies[0] <= hz <= frequencies[-1]:
        raise MeasureError(f"the sweep runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz and misses {hz:g} Hz")
    index = bisect.bisect_left(frequencies, hz)
    if frequencies[index] == hz:
        return gains[index]
    return interpolate(math.log10(hz), (math.log10(frequencies[index - 1]), gains[index - 1]),
                       (math.log10(frequencies[index]), gains[index]))


def interpolate(x, left, right):
    (x_left, y_left), (x_right, y_right) = left, right
    return y_left + (y_right - y_left) * (x - x_left) / (x_right - x_left)


def edge_crossing_hz(points, edge_db):
    """First point, walking away from the reference, where the gain reaches edge_db or lower."""
    for (frequency, gain), (next_frequency, next_gain) in zip(points, points[1:]):
        if next_gain <= edge_db:
            # gain is above the edge here, since the walk starts at the reference and stops at the first hit
            log_hz = interpolate(edge_db, (gain, math.log10(frequency)), (next_gain, math.log10(next_frequency)))
            return 10 ** log_hz
    return None


def bandwidth_hz(frequencies, gains, reference_hz=REFERENCE_HZ):
    reference_db = gain_at_db(frequencies, gains, reference_hz)
    above = [(reference_hz, reference_db)]
    above += [(frequency, gain) for frequency, gain in zip(frequencies, gains) if frequency > reference_hz]
    crossing = edge_crossing_hz(above, reference_db - EDGE_DB)
    if crossing is None:
        raise MeasureError(f"the gain never falls {EDGE_DB:g} dB below its {reference_hz / 1e6:g} MHz value "
                           f"up to {frequencies[-1]:g} Hz")
    return crossing


def peaking_db(frequencies, gains, reference_hz=REFERENCE_HZ):
    reference_db = gain_at_db(frequencies, gains, reference_hz)
    top_db = max([reference_db] + [gain for frequency, gain in zip(frequencies, gains) if frequency >= reference_hz])
    return top_db - reference_db


def low_cutoff_hz(frequencies, gains, reference_hz=REFERENCE_HZ):
    reference_db = gain_at_db(frequencies, gains, reference_hz)
    below = [(reference_hz, reference_db)]
    below += [(frequency, gain) for frequency, gain in zip(reversed(frequencies), reversed(gains))
              if frequency < reference_hz]
    crossing = edge_crossing_hz(below, reference_db - EDGE_DB)
    if crossing is None:
        raise MeasureError(f"the gain never falls {EDGE_DB:g} dB below its {reference_hz / 1e6:g} MHz value "
                           f"down to {frequencies[0]:g} Hz")
    return crossing


def ac_figures(sweeps):
    """Figures of the ac bench, in print order, from the sweeps of gain codes 0 to 7."""
    unknown = sorted(set(sweeps) - set(CODES), key=str)
    if unknown:
        raise MeasureError(f"code {unknown[0]} is not a gain code (0 to {CODES[-1]})")
    missing = [code for code in CODES if code not in sweeps]
    if missing:
        raise MeasureError(f"code {missing[0]}: no sweep")

    references, corners = [], []
    for code in CODES:
        frequencies, gains = sweeps[code]
        try:
            references.append(gain_at_db(frequencies, gains, REFERENCE_HZ))
            corners.append([("bw_ghz", bandwidth_hz(frequencies, gains) / 1e9),
                            ("peaking_db", peaking_db(frequencies, gains)),
                            ("low_mhz", low_cutoff_hz(frequencies, gains) / 1e6)])
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None

    step_db = min(later - earlier for earlier, later in zip(references, references[1:]))
    figures = [("gain_top_db", references[-1]), ("gain_bottom_db", references[0]), ("gain_step_db", step_db)]
    for lines in corners:
        figures += lines
    return figures


def waveform_file(folder, code):
    return Path(folder) / f"thd_code{code}.txt"


def read_waveform(path):
    """Times (s) and values of one transient on a uniform grid."""
    return read_columns(path, "time", check_waveform)


def check_waveform(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < 3:
        raise MeasureError(f"{len(times)} rows, at least 3 are needed")
    if not all(math.isfinite(value) for value in (*times, *values)):
        raise MeasureError("a value is not finite")
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    if min(steps) <= 0:
        raise MeasureError("the times do not rise")
    step = (times[-1] - times[0]) / len(steps)
    if (max(steps) - min(steps)) / step >= GRID_SPREAD:
        raise MeasureError(f"the time steps run from {min(steps):g} to {max(steps):g} s, not one uniform grid")


def whole_periods(times, fundamental_hz):
    """Samples that cover a whole number of periods, and that number.

    With N rows on a grid of step h, the window either ends on its last row (span (N - 1) h, the last row
    repeating the phase of the first) or one step past it (span N h). The reading closer to a whole number
    of periods is taken (on a tie, the one ending on the last row), and it must lie within PERIOD_TOLERANCE of
    a whole number of at least one. A last row that repeats the first is dropped, so that the samples kept
    cover the periods exactly once.
    """
    step = (times[-1] - times[0]) / (len(times) - 1)
    readings = [(len(times) - 1, (times[-1] - times[0]) * fundamental_hz),
                (len(times), (times[-1] - times[0] + step) * fundamental_hz)]
    count, periods = min(readings, key=lambda reading: abs(reading[1] - round(reading[1])))
    if round(periods) < 1 or abs(periods - round(periods)) >= PERIOD_TOLERANCE:
        raise MeasureError(f"the waveform spans {readings[0][1]:.6g} periods of {fundamental_hz:g} Hz "
                           f"(or {readings[1][1]:.6g} with its last step), not a whole number")
    return count, round(periods)


def harmonics(times, values, fundamental_hz, count=HARMONICS):
    """Amplitudes of harmonics 1 to count, each from one DFT bin over whole periods of the fundamental."""
    return [abs(phasor) for phasor in phasors(times, values, fundamental_hz, count)]


def phasors(times, values, fundamental_hz, count=HARMONICS):
    """Complex amplitudes of harmonics 1 to count, phase taken at the first sample."""
    if not (math.isfinite(fundamental_hz) and fundamental_hz > 0):
        raise MeasureError(f"the fundamental {fundamental_hz:g} Hz is not above zero")
    if count < 1:
        raise MeasureError(f"{count} harmonics asked for, at least 1 is needed")
    check_waveform(times, values)
    samples, periods = whole_periods(times, fundamental_hz)

    # harmonic count falls on bin count * periods of the window
    if count * periods * 2 >= samples:
        step = (times[-1] - times[0]) / (len(times) - 1)
        raise MeasureError(f"harmonic {count} ({count * fundamental_hz:g} Hz) is not below the Nyquist frequency "
                           f"({0.5 / step:g} Hz) of the {step:g} s grid")

    amplitudes = []
    for harmonic in range(1, count + 1):
        turns = [cmath.exp(-2j * math.pi * harmonic * fundamental_hz * (time - times[0])) for time in times[:samples]]
        terms = [value * turn for value, turn in zip(values, turns)]
        total = complex(math.fsum(term.real for term in terms), math.fsum(term.imag for term in terms))
        amplitudes.append(2 * total / samples)
    return amplitudes


def signed_hd3_percent(found):
    """Third harmonic in percent of the fundamental, negative where the waveform is compressed.

    The third harmonic's phasor is taken against the cube of the fundamental's phase, which makes it real
    for a memoryless cubic term, negative when the peaks are squashed. Only the real part is kept, so the
    shares of cascaded stages add.
    """
    if len(found) < 3:
        raise MeasureError(f"{len(found)} phasors, the fundamental and harmonics 2 and 3 are needed")
    if not abs(found[0]) > 0:
        raise MeasureError("the fundamental amplitude is 0, not above zero")
    turn = found[0] / abs(found[0])
    return 100 * (found[2] / turn ** 3).real / abs(found[0])


def thd_percent(amplitudes):
    """Root sum square of the harmonics after the first, in percent of the first."""
    if len(amplitudes) < 2:
        raise MeasureError(f"{len(amplitudes)} amplitudes, the fundamental and at least one harmonic are needed")
    if not amplitudes[0] > 0:
        raise MeasureError(f"the fundamental amplitude is {amplitudes[0]:g}, not above zero")
    return 100 * math.sqrt(math.fsum(amplitude ** 2 for amplitude in amplitudes[1:])) / amplitudes[0]


def thd_figures(waveforms, fundamental_hz=FUNDAMENTAL_HZ):
    """Figures of the thd bench, in print order, from the waveforms of gain codes 0 to 7."""
    unknown = sorted(set(waveforms) - set(CODES), key=str)
    if unknown:
        raise MeasureError(f"code {unknown[0]} is not a gain code (0 to {CODES[-1]})")
    missing = [code for code in CODES if code not in waveforms]
    if missing:
        raise MeasureError(f"code {missing[0]}: no waveform")

    figures = []
    for code in CODES:
        times, values = waveforms[code]
        try:
            amplitudes = harmonics(times, values, fundamental_hz)
            figures += [("thd_pct", thd_percent(amplitudes)), ("swing_vppd", 2 * amplitudes[0])]
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    return figures


def parse_arguments(arguments):
    """Command, folder (None when not given) and fundamental (Hz) from the command line."""
    if not arguments or arguments[0] not in ("ac", "thd"):
        raise MeasureError(USAGE)
    command, rest = arguments[0], list(arguments[1:])
    if command == "ac":
        if len(rest) > 1:
            raise MeasureError(USAGE)
        return command, rest[0] if rest else None, None

    fundamental_hz = FUNDAMENTAL_HZ
    if "--hz" in rest:
        index = rest.index("--hz")
        if index + 1 >= len(rest):
            raise MeasureError(USAGE)
        text = rest[index + 1]
        if not NUMBER.fullmatch(text):
            raise MeasureError(f"--hz {text} is not a number")
        fundamental_hz = float(text)
        if not (math.isfinite(fundamental_hz) and fundamental_hz > 0):
            raise MeasureError(f"--hz {text} is not a frequency above zero")
        del rest[index:index + 2]
    if len(rest) > 1 or any(argument.startswith("--") for argument in rest):
        raise MeasureError(USAGE)
    return command, rest[0] if rest else None, fundamental_hz


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        command, folder, fundamental_hz = parse_arguments(arguments)
        folder = folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no folder given and SIGNOFF_DIR is not set")
        if not Path(folder).is_dir():
            raise MeasureError(f"{folder} is not a folder")
        if command == "ac":
            sweeps = {code: read_sweep(sweep_file(folder, code)) for code in CODES}
            figures = ac_figures(sweeps)
        else:
            waveforms = {code: read_waveform(waveform_file(folder, code)) for code in CODES}
            figures = thd_figures(waveforms, fundamental_hz)
    except MeasureError as error:
        print(f"velum.measure: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known, so a failure leaves no partial list
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
