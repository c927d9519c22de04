"""Comparator trip points of the offset bench, before and after trim."""

import numpy as np

from yelenv import waves

BENCH = "offset"
PARAMETERS = ("raw_from_s", "raw_to_s", "trim_from_s", "trim_to_s", "vdd")
COLUMNS = ("vdiff", "dout")


def trip_points(record, start, stop, threshold, name):
    """Lower and upper trip points (V) of the sweep in one window."""
    if stop <= start:
        raise waves.RecordError("the %s window ends before it starts" % name)
    time, dout = waves.window(record["time"], record["dout"], start, stop, "the %s window" % name)

    # DOUT rises as vdiff falls through the lower trip point.
    rises = waves.crossings(time, dout, threshold, rising=True)
    falls = waves.crossings(time, dout, threshold, rising=False)
    if len(rises) != 1 or len(falls) != 1:
        raise waves.RecordError("the %s window holds %d rising and %d falling DOUT crossings, "
                                "expected one of each" % (name, len(rises), len(falls)))

    lower, upper = np.interp([rises[0], falls[0]], record["time"], record["vdiff"])
    return float(lower), float(upper)


def measure(arguments):
    record_path, params_path = waves.input_files(arguments, BENCH)
    params = waves.read_params(params_path, PARAMETERS)
    record = waves.read_record(record_path, COLUMNS)
    threshold = params["vdd"] / 2

    raw_lower, raw_upper = trip_points(record, params["raw_from_s"], params["raw_to_s"],
                                       threshold, "raw")
    lower, upper = trip_points(record, params["trim_from_s"], params["trim_to_s"],
                               threshold, "trimmed")
    return [
        ("raw_offset_mv", (raw_lower + raw_upper) / 2 * 1e3),
        ("raw_hyst_mv", (raw_upper - raw_lower) * 1e3),
        ("offset_mv", abs(lower + upper) / 2 * 1e3),
        ("hyst_mv", (upper - lower) * 1e3),
    ]


def main():
    waves.run(measure, "offset")


if __name__ == "__main__":
    main()
