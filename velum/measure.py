import bisect
import math
import os
import re
import sys
from pathlib import Path

REFERENCE_HZ = 100e6
EDGE_DB = 3.0
CODES = range(8)
NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|nan|inf(?:inity)?)", re.I)
USAGE = "usage: python -m velum.measure ac [FOLDER]"


class MeasureError(ValueError):
    pass


def sweep_file(folder, code):
    return Path(folder) / f"ac_code{code}.txt"


def read_sweep(path):
    """Frequencies (Hz) and gains (dB) of one wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    _, header = lines[0]
    if len(header) != 2 or header[0] != "frequency":
        raise MeasureError(f"{path}: the header is not two columns, frequency and the gain ({' '.join(header)})")

    frequencies, gains = [], []
    for number, fields in lines[1:]:
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}, line {number}: not two numbers ({' '.join(fields)})")
        frequency, gain = (float(field) for field in fields)
        if not (math.isfinite(frequency) and math.isfinite(gain)):
            raise MeasureError(f"{path}, line {number}: a value is not finite ({' '.join(fields)})")
        if frequencies and frequency <= frequencies[-1]:
            raise MeasureError(f"{path}, line {number}: the frequency does not rise ({fields[0]})")
        frequencies.append(frequency)
        gains.append(gain)

    try:
        check_sweep(frequencies, gains)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return frequencies, gains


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


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        if not arguments or arguments[0] != "ac" or len(arguments) > 2:
            raise MeasureError(USAGE)
        folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no folder given and SIGNOFF_DIR is not set")
        if not Path(folder).is_dir():
            raise MeasureError(f"{folder} is not a folder")
        sweeps = {code: read_sweep(sweep_file(folder, code)) for code in CODES}
        figures = ac_figures(sweeps)
    except MeasureError as error:
        print(f"velum.measure: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known, so a failure leaves no partial list
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
