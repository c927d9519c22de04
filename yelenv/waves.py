"""Reading bench records and measuring waveforms."""

import math
import sys
from pathlib import Path

import numpy as np

AVERAGE_SAMPLES = 32


class RecordError(Exception):
    """A record that cannot give a figure."""


def input_files(arguments, bench):
    """Resolve `DIR` or `FILE.dat FILE.params` into the two paths."""
    if len(arguments) == 1:
        folder = Path(arguments[0])
        if not folder.is_dir():
            raise RecordError("%s is not a folder (give a folder, or FILE.dat FILE.params)" % folder)
        return folder / (bench + ".dat"), folder / (bench + ".params")
    if len(arguments) == 2:
        return Path(arguments[0]), Path(arguments[1])
    raise RecordError("expected a run folder, or %s.dat and %s.params" % (bench, bench))


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError("%s: '%s' is not a number" % (where, text)) from None
    if not math.isfinite(value):
        raise RecordError("%s: '%s' is not a finite number" % (where, text))
    return value


def read_record(path, columns, optional=()):
    """Read a wrdata file (header line, then rows) and return the named columns."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError("cannot read %s (%s)" % (path, error.strerror or error)) from None

    lines = text.splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise RecordError("%s is empty" % path)
    header = numbered[0][1].split()
    if header[0] != "time":
        raise RecordError("%s: the first column is '%s', expected 'time'" % (path, header[0]))
    if len(set(header)) != len(header):
        raise RecordError("%s: repeated column names in the header" % path)
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError("%s: missing column %s (has %s)"
                          % (path, ", ".join(missing), ", ".join(header)))
    if len(numbered) < 3:
        raise RecordError("%s holds %d rows of data, too few for a waveform" % (path, len(numbered) - 1))

    # Convert in one go, and walk the rows only to name a bad one.
    try:
        data = np.loadtxt(lines[numbered[0][0]:], dtype=float, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape != (len(numbered) - 1, len(header)) or not np.all(np.isfinite(data)):
        for number, line in numbered[1:]:
            fields = line.split()
            if len(fields) != len(header):
                raise RecordError("%s line %d: %d fields, the header has %d (truncated record?)"
                                  % (path, number, len(fields), len(header)))
            for field in fields:
                _number(field, "%s line %d" % (path, number))
        raise RecordError("%s: the rows do not read as a table of numbers" % path)

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        row = numbered[int(np.argmax(np.diff(time) < 0)) + 2][0]
        raise RecordError("%s line %d: time runs backwards" % (path, row))
    if time[-1] <= time[0]:
        raise RecordError("%s: the record spans no time" % path)
    wanted = ["time"] + list(columns) + [name for name in optional if name in header]
    return {name: data[:, header.index(name)] for name in wanted}


def read_params(path, names):
    """Read `name = value` lines and return the named values."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError("cannot read %s (%s)" % (path, error.strerror or error)) from None

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name or len(name.split()) != 1 or not value.strip():
            raise RecordError("%s line %d: expected 'name = value', got '%s'"
                              % (path, number, line.strip()))
        if name in found:
            raise RecordError("%s line %d: %s is given twice" % (path, number, name))
        found[name] = value.strip()

    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError("%s: missing %s" % (path, ", ".join(missing)))
    return {name: _number(found[name], "%s: %s" % (path, name)) for name in names}


def require_span(time, start, stop, what):
    if time[0] > start or time[-1] < stop:
        raise RecordError("the record covers %.6g s to %.6g s, short of %.6g s to %.6g s for %s"
                          % (time[0], time[-1], start, stop, what))


def crossings(time, values, level, rising):
    """Interpolated times at which values cross level (rising or falling)."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = values[index], values[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def carrier_average(time, values, period):
    """Average out the carrier: uniform resampling, then a one-period moving average.

    Returns the window centres and the averages.
    """
    if period <= 0:
        raise RecordError("the carrier period must be positive")
    step = period / AVERAGE_SAMPLES
    count = int(math.floor((time[-1] - time[0]) / step)) + 1
    if count <= AVERAGE_SAMPLES:
        raise RecordError("the record is shorter than one carrier period")
    grid = time[0] + step * np.arange(count)
    resampled = np.interp(grid, time, values)
    total = np.concatenate(([0.0], np.cumsum(resampled)))
    average = (total[AVERAGE_SAMPLES:] - total[:-AVERAGE_SAMPLES]) / AVERAGE_SAMPLES
    centre = grid[: len(average)] + step * (AVERAGE_SAMPLES - 1) / 2
    return centre, average


def window(time, values, start, stop, what):
    """Samples of a waveform from start to stop, with the end points interpolated."""
    require_span(time, start, stop, what)
    inside = (time > start) & (time < stop)
    edge_values = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edge_values[0]], values[inside], [edge_values[1]])))


def time_mean(time, values):
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def format_number(value):
    if isinstance(value, (int, np.integer)):
        return "%d" % value
    return "%.6g" % value


def run(measure, script):
    """Run a post script: figures on stdout, or a message on stderr and status 1."""
    try:
        figures = measure(sys.argv[1:])
    except RecordError as error:
        print("yelenv.%s: %s" % (script, error), file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print("%s = %s" % (name, format_number(value)))
