"""Bit errors, latency and edge pulses of the decode bench."""

import numpy as np

from yelenv import waves
from yelenv.prbs import prbs7

BENCH = "decode"
PARAMETERS = ("bit_s", "t_first_s", "n_bits", "vdd", "f_carrier_hz")
COLUMNS = ("dout", "vdiff")
LATENCY_STEPS = 500
LAST_PREAMBLE_BIT = 0


def bit_count(params):
    count = params["n_bits"]
    if count < 1 or count != int(count):
        raise waves.RecordError("n_bits = %g is not a positive whole number" % count)
    return int(count)


def error_counts(time, dout, params, bits, latencies):
    """Errors over the data bits for each latency, with DOUT sliced at vdd/2."""
    bit = params["bit_s"]
    centres = params["t_first_s"] + (np.arange(len(bits)) + 0.5) * bit
    samples = np.interp(centres[None, :] + latencies[:, None], time, dout) > params["vdd"] / 2
    return np.count_nonzero(samples != np.array(bits, dtype=bool)[None, :], axis=1)


def choose_latency(time, dout, params, bits):
    """Latency in [0, one bit) at the middle of the widest run with the fewest errors.

    Returns the latency and the error count there.
    """
    bit = params["bit_s"]
    t_first = params["t_first_s"]
    waves.require_span(time, t_first, t_first + (len(bits) + 1) * bit, "the data bits")

    # Follow each run half a bit past both ends of the search range, then clip its
    # middle back into the range. An eye cut by the range is still sampled at its
    # centre (a DOUT 0.3 bit late gives 0.3 bit, not 0.4).
    margin = LATENCY_STEPS // 2
    index = np.arange(-margin, LATENCY_STEPS + margin)
    latencies = index * (bit / LATENCY_STEPS)
    errors = error_counts(time, dout, params, bits, latencies)
    in_range = (index >= 0) & (index < LATENCY_STEPS)
    fewest = errors[in_range].min()

    best = np.concatenate(([False], errors == fewest, [False])).astype(np.int8)
    starts = np.nonzero(np.diff(best) == 1)[0]
    stops = np.nonzero(np.diff(best) == -1)[0] - 1
    reach = [(stop - start, start, stop) for start, stop in zip(starts, stops)
             if in_range[start:stop + 1].any()]
    _, start, stop = max(reach, key=lambda run: (run[0], -run[1]))

    middle = np.clip(index[(start + stop) // 2], 0, LATENCY_STEPS - 1)
    latency = middle * bit / LATENCY_STEPS
    count = int(error_counts(time, dout, params, bits, np.array([latency]))[0])
    return latency, count


def edge_figures(time, vdiff, params, bits):
    """Smallest edge pulse and largest reversed lobe of the carrier-averaged vdiff (V)."""
    bit = params["bit_s"]
    t_first = params["t_first_s"]
    centre, average = waves.carrier_average(time, vdiff, 1.0 / params["f_carrier_hz"])

    # Edge pulses
    # A '1' after a '0' swings vdiff negative, a '0' after a '1' positive.
    previous = [LAST_PREAMBLE_BIT] + list(bits[:-1])
    pulses = []
    for k, (before, now) in enumerate(zip(previous, bits)):
        if before == now:
            continue
        start = t_first + k * bit
        _, values = waves.window(centre, average, start, start + bit,
                                 "the edge pulse into bit %d" % k)
        sign = -1.0 if now else 1.0
        peak = float(np.max(sign * values))
        if peak <= 0:
            raise waves.RecordError("the edge into bit %d shows no %s pulse of vdiff"
                                    % (k, "negative" if now else "positive"))
        pulses.append(peak)
    if not pulses:
        raise waves.RecordError("the data bits hold no edge")

    # Reversed lobes within runs
    lobes = []
    first = 0
    for k in range(1, len(bits) + 1):
        if k < len(bits) and bits[k] == bits[first]:
            continue
        if k - first >= 2:
            sign = 1.0 if bits[first] else -1.0
            _, values = waves.window(centre, average, t_first + (first + 1) * bit,
                                     t_first + k * bit, "the run from bit %d" % first)
            lobes.append(max(0.0, float(np.max(sign * values))))
        first = k
    if not lobes:
        raise waves.RecordError("the data bits hold no run of two or more equal bits")

    return min(pulses), max(lobes)


def measure(arguments):
    record_path, params_path = waves.input_files(arguments, BENCH)
    params = waves.read_params(params_path, PARAMETERS)
    record = waves.read_record(record_path, COLUMNS)
    for name in ("bit_s", "vdd", "f_carrier_hz"):
        if params[name] <= 0:
            raise waves.RecordError("%s = %g must be positive" % (name, params[name]))
    bits = prbs7(bit_count(params))

    latency, errors = choose_latency(record["time"], record["dout"], params, bits)
    pulse, lobe = edge_figures(record["time"], record["vdiff"], params, bits)
    return [
        ("bit_errors", errors),
        ("latency_ns", latency * 1e9),
        ("pulse_mv", pulse * 1e3),
        ("lobe_mv", lobe * 1e3),
    ]


def main():
    waves.run(measure, "ber")


if __name__ == "__main__":
    main()
