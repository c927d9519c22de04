"""Bit errors of the Verilog-A model over modulation index and carrier amplitude, and its sweeps."""

import argparse
import csv
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from yelenv import ber, model, waves
from yelenv.prbs import prbs7, source_text

CONFIG = Path("signoff") / "yelenv.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
INDEXES = (0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 0.75, 1.0)
AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5)
PREAMBLE_BITS = 8
DATA_BITS = 2000


class MapError(Exception):
    pass


def signoff_sim(bench, corner, folder):
    if folder.exists():
        shutil.rmtree(folder)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder.parent / (folder.name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MapError("%s failed:\n%s" % (" ".join(command), (result.stdout + result.stderr)[-2000:]))


def one_file(folder, name):
    found = sorted(folder.rglob(name))
    if len(found) != 1:
        raise MapError("expected one %s under %s, found %d" % (name, folder, len(found)))
    return found[0]


def figure(values_path, row, corner):
    with open(values_path, newline="") as handle:
        rows = [line for line in csv.DictReader(handle) if line["row"] == row and line["where"] == corner]
    if len(rows) != 1:
        raise MapError("%s holds %d values of %s at %s" % (values_path, len(rows), row, corner))
    return float(rows[0]["value"])


def corner_inputs(corner, folder):
    """The model card and the noise estimate, from this corner's model and noise benches."""
    signoff_sim("model", corner, folder / "model")
    signoff_sim("noise", corner, folder / "noise")
    values = one_file(folder / "noise", "values.csv")
    return (one_file(folder / "model", "model_card.spice"),
            figure(values, "noise_reception", corner) * 1e-3,
            figure(values, "noise_bandwidth", corner) * 1e6)


def run_point(card, folder, amp, index, sigma, bandwidth, seed, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(card, folder / "model_card.spice")
    shutil.copyfile(model.DECKS / "ber.sp", folder / "ber.sp")
    (folder / ".spiceinit").write_text("osdi %s\n" % model.OSDI)
    (folder / "ber_source.inc").write_text(source_text(PREAMBLE_BITS, DATA_BITS))
    (folder / "ber_point.spice").write_text(
        ".param amp=%g h=%g sigma=%g tsample=%g vdd_value=%g\n.option seed=%d\n"
        % (amp, index, sigma, 1 / (2 * bandwidth), vdd, seed))
    result = subprocess.run(["ngspice", "-b", "ber.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ber.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise MapError("ngspice failed in %s" % folder)

    try:
        params = waves.read_params(folder / "ber.params", ("bit_s", "t_first_s", "vdd"))
        record = waves.read_record(folder / "ber.dat", ("dout", "vdiff"))
        params["n_preamble"] = PREAMBLE_BITS
        _, errors, _, eye = ber.decode_figures(record["time"], record["dout"], params, prbs7(DATA_BITS))
    except waves.RecordError as error:
        raise MapError("%s: %s" % (folder, error)) from None
    return errors, eye


def card_vdd(card):
    for line in Path(card).read_text().splitlines():
        name, _, value = line.lstrip("+ ").partition("=")
        if name.strip() == "vdd":
            return float(value)
    raise MapError("%s gives no vdd" % card)


def run_sweep(card, folder):
    """Gain and IAV of the model against carrier amplitude for h = 10, 20 and 50 %."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(card, folder / "model_card.spice")
    shutil.copyfile(model.DECKS / "sweep.sp", folder / "sweep.sp")
    (folder / ".spiceinit").write_text("osdi %s\n" % model.OSDI)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise MapError("ngspice failed in %s" % folder)
    return np.loadtxt(folder / "sweep.txt", comments="*", ndmin=2)


def plot_map(results, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        grid = np.array([[results[corner][(amp, index)][0] for amp in AMPLITUDES] for index in INDEXES])
        image = axis.imshow(np.log10(grid + 1), origin="lower", cmap="magma_r", vmin=0,
                            vmax=np.log10(DATA_BITS + 1), aspect="auto")
        for row, index in enumerate(INDEXES):
            for column, amp in enumerate(AMPLITUDES):
                count = grid[row, column]
                axis.text(column, row, "%d" % count, ha="center", va="center", fontsize=6,
                          color="white" if count > 30 else "black")
        axis.set_xticks(range(len(AMPLITUDES)), ["%d" % (amp * 1e3) for amp in AMPLITUDES], fontsize=7)
        axis.set_yticks(range(len(INDEXES)), ["%d" % (index * 100) for index in INDEXES])
        axis.set_xlabel("carrier peak (mV)")
        axis.set_title(corner, fontsize=9)
    axes[0].set_ylabel("modulation index h (%)")
    figure_.colorbar(image, ax=axes, label="log10(errors + 1) of %d bits" % DATA_BITS)
    figure_.suptitle(title, fontsize=9)
    figure_.savefig(path, dpi=100)


def plot_sweeps(sweeps, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, (gain_axis, iav_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, data in sweeps.items():
        for index in sorted(set(data[:, 0])):
            rows = data[data[:, 0] == index]
            label = "%s, h = %d %%" % (corner, index * 100)
            gain = 20 * np.log10(rows[:, 2] / (index * rows[:, 1] / 2))
            gain_axis.plot(rows[:, 1] * 1e3, gain, marker=".", label=label)
            iav_axis.plot(rows[:, 1] * 1e3, rows[:, 3] * 1e6, marker=".", label=label)
    gain_axis.set_xlabel("carrier peak (mV)")
    gain_axis.set_ylabel("conversion gain (dB)")
    iav_axis.set_xlabel("carrier peak (mV)")
    iav_axis.set_ylabel("IAV (uA)")
    iav_axis.legend(fontsize=6, ncol=1)
    for axis in (gain_axis, iav_axis):
        axis.grid(alpha=0.3)
    figure_.suptitle(title, fontsize=9)
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yelenv.ber_map")
    parser.add_argument("--out", type=Path, default=Path("build") / "ber_map")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    parser.add_argument("--run", required=True, help="what made the parameters, for the titles")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        results, noise, sweeps = {}, {}, {}
        for corner in CORNERS:
            card, sigma, bandwidth = corner_inputs(corner, args.out / corner)
            noise[corner] = (sigma, bandwidth)
            vdd = card_vdd(card)
            sweeps[corner] = run_sweep(card, args.out / corner / "sweep")
            points = [(amp, index) for index in INDEXES for amp in AMPLITUDES]
            with ThreadPoolExecutor(args.jobs) as pool:
                counts = pool.map(lambda item: run_point(
                    card, args.out / corner / ("h%g_a%g" % (item[1][1], item[1][0])),
                    item[1][0], item[1][1], sigma, bandwidth, 1 + item[0], vdd), enumerate(points))
                results[corner] = dict(zip(points, counts))
    except MapError as error:
        print("yelenv.ber_map: %s" % error, file=sys.stderr)
        return 1

    # Records
    command = "python3 -m yelenv.ber_map --run \"%s\"" % args.run
    with open(args.doc / "ber_map.csv", "w", newline="") as handle:
        handle.write("# Generated by `%s`: errors in %d bits of PRBS7 at 2 Mb/s, Verilog-A model with "
                     "its parameters from %s\n" % (command, DATA_BITS, args.run))
        writer = csv.writer(handle)
        writer.writerow(["corner", "amp_mv", "h_pct", "errors", "eye_bits", "noise_mv", "noise_mhz"])
        for corner in CORNERS:
            for (amp, index), (errors, eye) in sorted(results[corner].items()):
                writer.writerow([corner, "%g" % (amp * 1e3), "%g" % (index * 100), errors, "%.3f" % eye,
                                 "%.3f" % (noise[corner][0] * 1e3), "%.3f" % (noise[corner][1] / 1e6)])
    with open(args.doc / "model_sweep.csv", "w", newline="") as handle:
        handle.write("# Generated by `%s`: Verilog-A model, h = 10, 20 and 50 %%, 1 MHz square "
                     "modulation, parameters from %s\n" % (command, args.run))
        writer = csv.writer(handle)
        writer.writerow(["corner", "h_pct", "amp_mv", "gain_db", "iav_ua"])
        for corner, data in sweeps.items():
            for index, amp, swing, iav in data:
                writer.writerow([corner, "%g" % (index * 100), "%g" % (amp * 1e3),
                                 "%.2f" % (20 * np.log10(swing / (index * amp / 2))), "%.4f" % (iav * 1e6)])
    plot_map(results, args.doc / "ber_map.png", "Bit errors of the model, %d bits, 2 Mb/s, %s"
             % (DATA_BITS, args.run))
    plot_sweeps(sweeps, args.doc / "model_sweep.png", "Verilog-A model, 1 MHz modulation, %s" % args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
