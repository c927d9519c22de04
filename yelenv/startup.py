"""Ready and settling times of the startup bench."""

import numpy as np

from yelenv import waves

BENCH = "startup"
PARAMETERS = ("t_ref_s", "vdd")
COLUMNS = ("en", "ready", "vb")
SETTLE_BAND_V = 1e-3


def settle_time(time, vb, t_ref):
    """Last time before t_ref at which VB is more than 1 mV away from VB(t_ref)."""
    final = float(np.interp(t_ref, time, vb))
    before = time < t_ref
    outside = np.nonzero(before & (np.abs(vb - final) > SETTLE_BAND_V))[0]
    if len(outside) == 0:
        raise waves.RecordError("VB never leaves %g mV of its value at t_ref" % (SETTLE_BAND_V * 1e3))

    last = outside[-1]
    if last + 1 >= len(time):
        return float(time[last])
    # Interpolate where the excursion re-enters the band.
    start, stop = abs(vb[last] - final), abs(vb[last + 1] - final)
    if stop >= SETTLE_BAND_V:
        return float(time[last + 1])
    fraction = (start - SETTLE_BAND_V) / (start - stop)
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def measure(arguments):
    record_path, params_path = waves.input_files(arguments, BENCH)
    params = waves.read_params(params_path, PARAMETERS)
    record = waves.read_record(record_path, COLUMNS)
    time = record["time"]
    t_ref = params["t_ref_s"]
    threshold = params["vdd"] / 2
    if time[-1] < t_ref:
        raise waves.RecordError("the record ends at %g s, before t_ref = %g s" % (time[-1], t_ref))

    enables = waves.crossings(time, record["en"], threshold, rising=True)
    if len(enables) == 0:
        raise waves.RecordError("EN never rises through vdd/2")
    t_en = enables[0]

    readies = waves.crossings(time, record["ready"], threshold, rising=True)
    readies = readies[readies > t_en]
    if len(readies) == 0:
        raise waves.RecordError("READY never rises after EN")
    t_ready = readies[0]

    t_settle = settle_time(time, record["vb"], t_ref)
    return [
        ("ready_us", (max(t_ready, t_settle) - t_en) * 1e6),
        ("settle_us", (t_settle - t_en) * 1e6),
    ]


def main():
    waves.run(measure, "startup")


if __name__ == "__main__":
    main()
