"""Plot of a decode run: envelope, comparator input and DOUT against the sent bits."""

import argparse
import sys
from pathlib import Path

import numpy as np

from yelenv import ber, waves
from yelenv.prbs import prbs7

CARRIER_ON_FRACTION = 0.01


def sent_levels(params, start):
    """Step waveform of the sent bits, an alternating preamble and then the PRBS."""
    bit = params["bit_s"]
    t_first = params["t_first_s"]
    data = prbs7(ber.bit_count(params))
    first = int(np.floor((start - t_first) / bit))
    edges, levels = [], []
    for k in range(min(first, 0), len(data)):
        if k < 0:
            level = 1 if (-k) % 2 == 0 else 0
        else:
            level = data[k]
        edges.append(t_first + k * bit)
        levels.append(level)
    edges.append(t_first + len(data) * bit)
    levels.append(levels[-1])
    return np.array(edges), np.array(levels)


def draw(folder, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = waves.read_params(folder / "decode.params", ber.PARAMETERS)
    record = waves.read_record(folder / "decode.dat", ("dout", "vdiff", "env"), optional=("rf",))
    has_rf = "rf" in record
    time = record["time"]

    env = record["env"]
    on = np.nonzero(np.abs(env) > CARRIER_ON_FRACTION * np.max(np.abs(env)))[0]
    if len(on) == 0:
        raise waves.RecordError("the envelope never rises, so the carrier is never on")
    start = time[on[0]]
    shown = time >= start

    centre, average = waves.carrier_average(time, record["vdiff"], 1.0 / params["f_carrier_hz"])
    averaged = centre >= start
    edges, levels = sent_levels(params, start)
    keep = edges >= start - params["bit_s"]
    edges = np.maximum(edges, start)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(10, 7), dpi=100)
    scale = 1e6

    # Carrier and envelope
    if has_rf:
        axes[0].plot(time[shown] * scale, record["rf"][shown], lw=0.3, color="0.6", label="rf")
    axes[0].plot(time[shown] * scale, env[shown], lw=1.0, color="C0", label="env")
    axes[0].set_ylabel("carrier (V)")
    axes[0].legend(loc="upper right", fontsize=8)

    # Comparator input
    axes[1].plot(centre[averaged] * scale, average[averaged] * 1e3, lw=0.8, color="C1")
    axes[1].axhline(0, lw=0.5, color="0.5")
    axes[1].set_ylabel("VO - VAV, averaged (mV)")

    # DOUT and sent bits
    vdd = params["vdd"]
    axes[2].plot(time[shown] * scale, record["dout"][shown], lw=0.8, color="C2", label="DOUT")
    axes[2].step(edges[keep] * scale, levels[keep] * vdd, where="post", lw=0.8,
                 ls="--", color="k", label="sent bits")
    for axis in axes:
        axis.axvline(params["t_first_s"] * scale, lw=0.6, ls=":", color="C3")
    axes[2].set_ylabel("DOUT (V)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right", fontsize=8)

    figure.suptitle(title or "decode %s" % folder)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yelenv.plot_decode")
    parser.add_argument("folder", type=Path, help="run folder holding decode.dat and decode.params")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--title", help="run name for the title")
    args = parser.parse_args(argv)
    try:
        draw(args.folder, args.output, args.title)
    except waves.RecordError as error:
        print("yelenv.plot_decode: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
