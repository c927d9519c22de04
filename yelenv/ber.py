"""Bit errors, eye, latency and edge pulses of the decode bench."""

import numpy as np

from yelenv import waves
from yelenv.prbs import preamble, prbs7

BENCH = "decode"
PARAMETERS = ("bit_s", "t_first_s", "n_bits", "n_preamble", "vdd", "f_carrier_hz")
COLUMNS = ("dout", "vdiff")
LATENCY_STEPS = 500


def bit_count(params, name="n_bits", least=1):
    count = params[name]
    if count < least or count != int(count):
        raise waves.RecordError("%s = %g is not a whole number of at least %d" % (name, count, least))
    return int(count)


def scored_preamble(params):
    """The later half of the preamble and the time at which it starts.

    The first half is left to the loop's acquisition after the carrier starts.
    """
    count = bit_count(params, "n_preamble", least=2)
    if count % 2:
        raise waves.RecordError("n_preamble = %d is odd (the preamble ends with '0')" % count)
    bits = preamble(count)[count // 2:]
    return bits, params["t_first_s"] - len(bits) * params["bit_s"]


def error_counts(time, dout, params, start, bits, latencies):
    """Errors over bits sent from start, for each latency, with DOUT sliced at vdd/2."""
    bit = params["bit_s"]
    centres = start + (np.arange(len(bits)) + 0.5) * bit
    samples = np.interp(centres[None, :] + latencies[:, None], time, dout) > params["vdd"] / 2
    return np.count_nonzero(samples != np.array(bits, dtype=bool)[None, :], axis=1)


def runs_of_true(flags):
    """(first, last) index of each run of True."""
    padded = np.concatenate(([False], flags, [False])).astype(np.int8)
    return list(zip(np.nonzero(np.diff(padded) == 1)[0], np.nonzero(np.diff(padded) == -1)[0] - 1))


def decode_figures(time, dout, params, data):
    """Latency, data errors, scored preamble errors and eye width in bits.

    The latency is searched in [0, one bit) on the data alone, at the middle of the
    widest run with the fewest errors. The eye is the widest run of latencies with no
    error in the scored preamble or the data.
    """
    bit = params["bit_s"]
    t_first = params["t_first_s"]
    head, t_head = scored_preamble(params)
    waves.require_span(time, t_head, t_first + (len(data) + 1) * bit, "the preamble and data bits")

    # Follow each run half a bit past both ends of the search range, then clip its
    # middle back into the range. An eye cut by the range is still sampled at its
    # centre (a DOUT 0.3 bit late gives 0.3 bit, not 0.4).
    margin = LATENCY_STEPS // 2
    index = np.arange(-margin, LATENCY_STEPS + margin)
    latencies = index * (bit / LATENCY_STEPS)
    data_errors = error_counts(time, dout, params, t_first, data, latencies)
    head_errors = error_counts(time, dout, params, t_head, head, latencies)
    in_range = (index >= 0) & (index < LATENCY_STEPS)

    fewest = data_errors[in_range].min()
    reach = [(stop - start, -start, start, stop) for start, stop in runs_of_true(data_errors == fewest)
             if in_range[start:stop + 1].any()]
    _, _, start, stop = max(reach)
    middle = np.clip(index[(start + stop) // 2], 0, LATENCY_STEPS - 1)
    latency = np.array([middle * bit / LATENCY_STEPS])

    clean = runs_of_true((data_errors == 0) & (head_errors == 0))
    eye = max((stop - start + 1 for start, stop in clean), default=0) / LATENCY_STEPS
    return (float(latency[0]),
            int(error_counts(time, dout, params, t_first, data, latency)[0]),
            int(error_counts(time, dout, params, t_head, head, latency)[0]),
            eye)


def edge_figures(time, vdiff, params, head, data):
    """Smallest edge pulse and largest reversed lobe of the carrier-averaged vdiff (V).

    Pulses are taken at every edge into a scored bit (preamble and data), lobes over
    the runs of the data.
    """
    bit = params["bit_s"]
    t_first = params["t_first_s"]
    centre, average = waves.carrier_average(time, vdiff, 1.0 / params["f_carrier_hz"])
    bits = list(head) + list(data)
    start_time = t_first - len(head) * bit

    # Edge pulses
    # A '1' after a '0' swings vdiff negative, a '0' after a '1' positive. The bit
    # before the scored preamble is its complement, since the preamble alternates.
    previous = [1 - head[0]] + bits[:-1]
    pulses = []
    for k, (before, now) in enumerate(zip(previous, bits)):
        if before == now:
            continue
        start = start_time + k * bit
        _, values = waves.window(centre, average, start, start + bit,
                                 "the edge pulse into bit %d" % (k - len(head)))
        sign = -1.0 if now else 1.0
        peak = float(np.max(sign * values))
        if peak <= 0:
            raise waves.RecordError("the edge into bit %d shows no %s pulse of vdiff"
                                    % (k - len(head), "negative" if now else "positive"))
        pulses.append(peak)

    # Reversed lobes within runs of the data
    lobes = []
    first = 0
    for k in range(1, len(data) + 1):
        if k < len(data) and data[k] == data[first]:
            continue
        if k - first >= 2:
            sign = 1.0 if data[first] else -1.0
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
    data = prbs7(bit_count(params))
    head, _ = scored_preamble(params)

    latency, errors, head_errors, eye = decode_figures(record["time"], record["dout"], params, data)
    pulse, lobe = edge_figures(record["time"], record["vdiff"], params, head, data)
    return [
        ("bit_errors", errors),
        ("preamble_errors", head_errors),
        ("eye_bits", eye),
        ("latency_ns", latency * 1e9),
        ("pulse_mv", pulse * 1e3),
        ("lobe_mv", lobe * 1e3),
    ]


def main():
    waves.run(measure, "ber")


if __name__ == "__main__":
    main()
