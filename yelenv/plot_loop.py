"""Bode plot of the bias loop gain, in reception and with CAL high, from a loop bench run."""

import argparse
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("frequency", "tx_db", "tx_deg", "tc_db", "tc_deg")
MODES = (("tx", "reception (CAL low)", "C0"), ("tc", "calibration (CAL high)", "C1"))


class RecordError(Exception):
    """A loop record that cannot be plotted."""


def read_loop(path):
    """The columns of loop.dat, as the loop deck writes them with wrdata."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RecordError("cannot read %s (%s)" % (path, error.strerror or error)) from None
    if not lines:
        raise RecordError("%s is empty" % path)
    header = lines[0].split()
    if tuple(header) != COLUMNS:
        raise RecordError("%s: the columns are %s, expected %s" % (path, " ".join(header), " ".join(COLUMNS)))

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise RecordError("%s line %d: %d fields, the header has %d" % (path, number, len(fields), len(COLUMNS)))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError("%s line %d: '%s' is not a row of numbers" % (path, number, line.strip())) from None
    data = np.array(rows)
    if len(data) < 3 or not np.all(np.isfinite(data)):
        raise RecordError("%s holds %d rows, or values that are not finite" % (path, len(data)))
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError("%s: the frequencies are not positive and rising" % path)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossover(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin at the first fall through 0 dB, or None."""
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falls) == 0:
        return None
    index = falls[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_f, 180 + phase


def draw(path, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = read_loop(path)
    frequency = record["frequency"]
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)

    for key, label, colour in MODES:
        gain_db, phase_deg = record[key + "_db"], record[key + "_deg"]
        found = crossover(frequency, gain_db, phase_deg)
        if found is None:
            raise RecordError("the %s loop gain never falls through 0 dB" % label)
        unity, margin = found
        label += ", PM %.1f deg at %.3g kHz" % (margin, unity / 1e3)
        magnitude.semilogx(frequency, gain_db, color=colour, lw=1.0, label=label)
        phase.semilogx(frequency, phase_deg, color=colour, lw=1.0)
        magnitude.plot(unity, 0, "o", color=colour, ms=3)
        phase.plot(unity, margin - 180, "o", color=colour, ms=3)

    magnitude.axhline(0, lw=0.5, color="0.5")
    phase.axhline(-180, lw=0.5, color="0.5")
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(loc="lower left", fontsize=7)
    for axis in magnitude, phase:
        axis.grid(True, which="major", lw=0.3)
    magnitude.set_title(title or "bias loop gain, %s" % path, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yelenv.plot_loop")
    parser.add_argument("record", type=Path, help="loop.dat, or the run folder that holds it")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--title", help="run name for the title")
    args = parser.parse_args(argv)
    record = args.record / "loop.dat" if args.record.is_dir() else args.record
    try:
        draw(record, args.output, args.title)
    except RecordError as error:
        print("yelenv.plot_loop: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
