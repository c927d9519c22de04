"""DOUT from READY to the first data bits, with the carrier on through calibration."""

import numpy as np

from yelenv import waves

BENCH = "handover"
PARAMETERS = ("bit_s", "t_data_s", "n_bits", "vdd")
COLUMNS = ("dout", "ready")

# The data that the deck sends from t_data, opening with a falling edge
DATA = (0, 1, 0, 0, 1, 1, 0, 1)

# DOUT is READY through an AND gate, so it may follow READY this late.
GATE_DELAY_S = 20e-9

# Each bit is read this far into it, past the comparator's latency.
SAMPLE_POINT = 0.9


def measure(arguments):
    record_path, params_path = waves.input_files(arguments, BENCH)
    params = waves.read_params(params_path, PARAMETERS)
    record = waves.read_record(record_path, COLUMNS)
    time, dout, ready = record["time"], record["dout"], record["ready"]
    threshold = params["vdd"] / 2
    bit = params["bit_s"]
    t_data = params["t_data_s"]
    if bit <= 0 or params["vdd"] <= 0:
        raise waves.RecordError("bit_s and vdd must be positive")
    if params["n_bits"] != len(DATA):
        raise waves.RecordError("n_bits = %g, the data holds %d bits" % (params["n_bits"], len(DATA)))
    waves.require_span(time, time[0], t_data + len(DATA) * bit, "the data bits")

    # READY rises once, before the data
    rises = waves.crossings(time, ready, threshold, rising=True)
    falls = waves.crossings(time, ready, threshold, rising=False)
    if len(rises) != 1 or len(falls) != 0:
        raise waves.RecordError("READY crosses %d times up and %d times down, expected one rise"
                                % (len(rises), len(falls)))
    start = rises[0] + GATE_DELAY_S
    if start >= t_data:
        raise waves.RecordError("READY rises at %.3f us, less than %g ns before the first data edge"
                                % (rises[0] * 1e6, GATE_DELAY_S * 1e9))

    # Steady carrier from READY to the first data edge
    span, level = waves.window(time, dout, start, t_data, "the steady carrier after READY")
    edges = (len(waves.crossings(span, level, threshold, rising=True))
             + len(waves.crossings(span, level, threshold, rising=False)))
    low = (level < threshold).astype(float)
    low_time = float(np.sum(np.diff(span) * (low[1:] + low[:-1]) / 2))

    # Data bits
    samples = np.interp(t_data + (np.arange(len(DATA)) + SAMPLE_POINT) * bit, time, dout) > threshold
    errors = int(np.count_nonzero(samples != np.array(DATA, dtype=bool)))
    return [
        ("early_edges", edges),
        ("low_ns", low_time * 1e9),
        ("bit_errors", errors),
        ("ready_us", float(rises[0]) * 1e6),
    ]


def main():
    waves.run(measure, "handover")


if __name__ == "__main__":
    main()
