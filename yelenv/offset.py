"""Comparator trip points of the offset bench: CAL-mode threshold, before and after trim."""

import numpy as np

from yelenv import waves

BENCH = "offset"
PARAMETERS = ("cal_from_s", "cal_to_s", "raw_from_s", "raw_to_s", "trim_from_s", "trim_to_s", "vdd")
TRIM_COLUMNS = ("trim0", "trim1", "trim2", "trim3", "trim4")
COLUMNS = ("vdiff", "dout", "comp") + TRIM_COLUMNS

# A code bit must sit this close to a rail at the end of the run.
RAIL_FRACTION = 0.1


def trip_points(record, column, start, stop, threshold, name):
    """Lower and upper trip points (V) of the sweep in one window."""
    if stop <= start:
        raise waves.RecordError("the %s window ends before it starts" % name)
    time, output = waves.window(record["time"], record[column], start, stop, "the %s window" % name)

    # The output rises as vdiff falls through the lower trip point.
    rises = waves.crossings(time, output, threshold, rising=True)
    falls = waves.crossings(time, output, threshold, rising=False)
    if len(rises) != 1 or len(falls) != 1:
        raise waves.RecordError("the %s window holds %d rising and %d falling %s crossings, "
                                "expected one of each" % (name, len(rises), len(falls), column))

    lower, upper = np.interp([rises[0], falls[0]], record["time"], record["vdiff"])
    if lower > upper:
        raise waves.RecordError("the %s window's %s rises at %.3f mV, above its fall at %.3f mV "
                                "(output of the wrong polarity)" % (name, column, lower * 1e3, upper * 1e3))
    return float(lower), float(upper)


def final_code(record, vdd):
    """Trim code that the logic holds at the end of the run."""
    code = 0
    for bit, column in enumerate(TRIM_COLUMNS):
        level = float(record[column][-1])
        if level > (1 - RAIL_FRACTION) * vdd:
            code += 1 << bit
        elif level >= RAIL_FRACTION * vdd:
            raise waves.RecordError("%s ends at %.3f V, between the rails" % (column, level))
    return code


def measure(arguments):
    record_path, params_path = waves.input_files(arguments, BENCH)
    params = waves.read_params(params_path, PARAMETERS)
    record = waves.read_record(record_path, COLUMNS)
    threshold = params["vdd"] / 2

    cal_lower, cal_upper = trip_points(record, "comp", params["cal_from_s"], params["cal_to_s"],
                                       threshold, "CAL")
    raw_lower, raw_upper = trip_points(record, "dout", params["raw_from_s"], params["raw_to_s"],
                                       threshold, "raw")
    lower, upper = trip_points(record, "dout", params["trim_from_s"], params["trim_to_s"],
                               threshold, "trimmed")
    cal_offset = (cal_lower + cal_upper) / 2
    raw_offset = (raw_lower + raw_upper) / 2
    return [
        ("cal_offset_mv", cal_offset * 1e3),
        ("cal_gap_mv", (cal_upper - cal_lower) * 1e3),
        ("raw_offset_mv", raw_offset * 1e3),
        ("raw_hyst_mv", (raw_upper - raw_lower) * 1e3),
        ("mode_shift_mv", (raw_offset - cal_offset) * 1e3),
        ("final_code", final_code(record, params["vdd"])),
        ("offset_mv", abs(lower + upper) / 2 * 1e3),
        ("hyst_mv", (upper - lower) * 1e3),
    ]


def main():
    waves.run(measure, "offset")


if __name__ == "__main__":
    main()
