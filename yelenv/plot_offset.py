"""Comparator offset of each mismatch sample, before and after trim, from a sign-off run's folders."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from yelenv import results, waves

NAMES = ("raw_offset_mv", "offset_mv")


class RecordError(Exception):
    """Run folders that cannot give the plot."""


def read_figures(path):
    """The figures that the offset post script printed into post.log."""
    try:
        return waves.read_params(path, NAMES)
    except waves.RecordError as error:
        raise RecordError(str(error)) from None


def read_samples(run, corner):
    """(sample, raw offset, offset after trim) of every sample folder of the offset bench."""
    bench = Path(run) / "spec" / "offset"
    if not bench.is_dir():
        raise RecordError("%s has no folder spec/offset; give the folder of a sign-off run" % run)
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)")
    samples = []
    for folder in sorted(bench.iterdir()):
        match = pattern.fullmatch(folder.name)
        if match:
            figures = read_figures(folder / "post.log")
            samples.append((int(match.group(1)), figures["raw_offset_mv"], figures["offset_mv"]))
    if len(samples) < 2:
        raise RecordError("%s holds %d sample folders at %s, too few to plot" % (bench, len(samples), corner))
    return sorted(samples)


def limit_of(config, row_name):
    _, _, rows = results.read_config(results.ROOT / config)
    for row in rows:
        if row.name == row_name:
            if row.maximum is None:
                raise RecordError("row %s has no upper limit" % row_name)
            return row.maximum
    raise RecordError("%s has no row %s" % (config, row_name))


def draw(run, output, title, corner, limit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples = np.array(read_samples(run, corner))
    number, raw, trimmed = samples[:, 0], samples[:, 1], samples[:, 2]
    over = int(np.count_nonzero(trimmed > limit))

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(number, raw, "o", ms=4, color="C0",
              label="before trim, signed (sigma %.2f mV)" % np.std(raw, ddof=1))
    axis.plot(number, trimmed, "s", ms=4, color="C1",
              label="after trim, magnitude (%d of %d over)" % (over, len(trimmed)))
    for level in limit, -limit:
        axis.axhline(level, ls="--", lw=0.8, color="C3")
    axis.axhline(0, lw=0.5, color="0.5")
    axis.plot([], [], ls="--", lw=0.8, color="C3", label="specification limit, %g mV" % limit)

    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset (mV)")
    axis.set_xticks(number if len(number) <= 20 else number[::max(1, len(number) // 20)])
    axis.legend(loc="best", fontsize=7)
    axis.grid(True, lw=0.3)
    axis.set_title(title or "comparator offset, %s" % run, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yelenv.plot_offset")
    parser.add_argument("run", type=Path, help="folder of a sign-off run (build/signoff/NAME)")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--title", help="run name for the title")
    parser.add_argument("--corner", default="tt", help="corner of the samples")
    parser.add_argument("--config", default="signoff/yelenv.toml", help="configuration that holds the limit")
    parser.add_argument("--row", default="offset_mismatch", help="row whose upper limit is drawn")
    args = parser.parse_args(argv)
    try:
        limit = limit_of(args.config, args.row)
        draw(args.run, args.output, args.title, args.corner, limit)
    except (RecordError, results.ResultsError) as error:
        print("yelenv.plot_offset: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
