"""Conversion gain, pair current and VB drift of the envelope bench."""

import math

import numpy as np

from yelenv import waves

BENCH = "envelope"
COLUMNS = ("vo", "iav", "vb")
LEVELS = (1, 2, 3)
NOMINAL_MV = (50, 200, 500)
AMPLITUDE_TOLERANCE = 0.01
DRIFT_LIMIT_V = 0.5e-3


def parameter_names():
    names = ["f_carrier_hz", "f_mod_hz", "h"]
    for level in LEVELS:
        names += ["amp_%d_v" % level, "from_%d_s" % level, "to_%d_s" % level]
    return names


def match_levels(params):
    """Level number for each nominal amplitude (mV)."""
    matched = {}
    for nominal in NOMINAL_MV:
        found = [level for level in LEVELS
                 if abs(params["amp_%d_v" % level] - nominal * 1e-3) <= AMPLITUDE_TOLERANCE * nominal * 1e-3]
        if len(found) != 1:
            raise waves.RecordError("expected exactly one level with amp %g V, found %d"
                                    % (nominal * 1e-3, len(found)))
        matched[nominal] = found[0]
    return matched


def measure_level(record, averages, params, level, nominal):
    start = params["from_%d_s" % level]
    stop = params["to_%d_s" % level]
    name = "the %d mV window" % nominal
    if stop - start < 2.0 / params["f_mod_hz"]:
        raise waves.RecordError("%s (%g s to %g s) is shorter than two modulation periods"
                                % (name, start, stop))

    _, vo = waves.window(*averages["vo"], start, stop, name)
    time, iav = waves.window(record["time"], record["iav"], start, stop, name)

    swing = float(np.max(vo) - np.min(vo))
    if swing <= 0:
        raise waves.RecordError("VO does not move in %s" % name)
    depth = params["h"] * params["amp_%d_v" % level] / 2
    return {
        "gain_db": 20 * math.log10(swing / depth),
        "iav": waves.time_mean(time, iav),
        "drift": drift(averages["vb"], start, stop, 1.0 / params["f_mod_hz"], name),
    }


def drift(averages, start, stop, period, name):
    """How far VB moves across a window, its ripple at the modulation rate left out.

    VB answers each modulation period with the same ripple once the loop has settled, so the
    mean over each whole period is the loop's own movement. The spread of those means covers
    n - 1 periods of an n-period window and is scaled to the whole window.
    """
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 2:
        raise waves.RecordError("%s holds fewer than two modulation periods" % name)
    means = []
    for index in range(count):
        time, values = waves.window(*averages, start + index * period, start + (index + 1) * period, name)
        means.append(waves.time_mean(time, values))
    return (max(means) - min(means)) * count / (count - 1)


def measure(arguments):
    record_path, params_path = waves.input_files(arguments, BENCH)
    params = waves.read_params(params_path, parameter_names())
    record = waves.read_record(record_path, COLUMNS)
    for name in ("f_carrier_hz", "f_mod_hz", "h"):
        if params[name] <= 0:
            raise waves.RecordError("%s = %g must be positive" % (name, params[name]))
    levels = match_levels(params)

    period = 1.0 / params["f_carrier_hz"]
    averages = {name: waves.carrier_average(record["time"], record[name], period)
                for name in ("vo", "vb")}
    results = {nominal: measure_level(record, averages, params, level, nominal)
               for nominal, level in levels.items()}

    # Drift check
    drifting = ["%d mV (%.3g mV)" % (nominal, result["drift"] * 1e3)
                for nominal, result in results.items() if result["drift"] > DRIFT_LIMIT_V]
    if drifting:
        raise waves.RecordError("VB drifts more than %g mV across the window of level %s, "
                                "so the loop has not settled" % (DRIFT_LIMIT_V * 1e3, ", ".join(drifting)))

    reference = results[200]["iav"]
    if reference == 0:
        raise waves.RecordError("IAV is zero in the 200 mV window")
    deviation = 100 * max(abs(results[50]["iav"] / reference - 1),
                          abs(results[500]["iav"] / reference - 1))
    return [
        ("gain_db", results[200]["gain_db"]),
        ("gain_50mv_db", results[50]["gain_db"]),
        ("gain_500mv_db", results[500]["gain_db"]),
        ("iav_50mv_ua", results[50]["iav"] * 1e6),
        ("iav_200mv_ua", results[200]["iav"] * 1e6),
        ("iav_500mv_ua", results[500]["iav"] * 1e6),
        ("iav_dev_pct", deviation),
        ("vb_drift_mv", max(result["drift"] for result in results.values()) * 1e3),
    ]


def main():
    waves.run(measure, "envelope")


if __name__ == "__main__":
    main()
