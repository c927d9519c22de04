"""Offset budget of the comparator: each matched device's threshold moved by its own sigma."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("yelenv_schmitt.spice", "yelenv_trimdac.spice")
DECK = os.path.join("benches", "comparator.sp")
FIGURES = ("centre_rx_mv", "centre_cal_mv", "lsb_mv", "lsb_rx_mv", "hyst_mv", "delay_ns",
           "delay_10mv_ns")

# Threshold matching constants of the kit's continuous models (V um), one device's sigma
# being the constant over sqrt(W L).
MATCHING = {"sky130_fd_pr__nfet_01v8": 3.356e-3, "sky130_fd_pr__pfet_01v8": 5.856e-3}

# Devices whose mismatch cannot move a trip point: the tail (common to both sides), the
# logic inverters and the switches, which carry no current at a trip point.
SKIPPED = re.compile(r"^XM(T\d|I|GL|GR|S)")


class BudgetError(Exception):
    pass


def parse_devices(text):
    """Transistor lines of a cell file: name, nodes, model, W and L (um)."""
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        if len(fields) < 6 or fields[5] not in MATCHING:
            raise BudgetError("unparsed transistor line: %s" % line)
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise BudgetError("no W or L on the line: %s" % line)
        devices.append({"name": fields[0], "nodes": fields[1:5], "model": fields[5],
                        "w": float(sizes["w"]), "l": float(sizes["l"])})
    return devices


def group_name(name):
    """Units of one group share a name up to their index: XMDL0 and XMDL3, XMU4_0A and XMU4_15A."""
    return re.sub(r"\d+([AB]?)$", r"\1", re.sub(r"_\d+([AB])$", r"_\1", name))


def groups(devices):
    """Matched groups in file order: representative device and count."""
    found = {}
    for device in devices:
        if SKIPPED.match(device["name"]):
            continue
        key = group_name(device["name"])
        if key in found:
            found[key]["count"] += 1
        else:
            found[key] = {"device": device, "count": 1}
    return found


def sigma_vt(device):
    return MATCHING[device["model"]] / math.sqrt(device["w"] * device["l"])


def shifted_text(text, device, shift):
    """The cell with one device's threshold raised by shift (V), as a source in its gate."""
    gate = device["nodes"][1]
    inner = "%s_DVT" % device["name"]
    sign = -1 if "nfet" in device["model"] else 1
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == device["name"]:
            fields[2] = inner
            lines.append(" ".join(fields))
            lines.append("V%s_DVT %s %s %.6g" % (device["name"], inner, gate, sign * shift))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def header(corner):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A")
    models = os.path.join(kit, "libs.tech", "combined")
    cells = os.path.join(kit, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not os.path.isdir(models) or not os.path.isfile(cells):
        raise BudgetError("the kit's models or standard cells are not under PDK_ROOT")
    process, vdd, temp = corner
    parts = ["parameters_fet_%s.spice" % process, "parameters_res_nom.spice",
             "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice",
             "models_bjt.spice", "models_diodes.spice", "models_resistors.spice",
             "models_capacitors.spice"]
    lines = ["* offset budget run",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [".include %s" % os.path.join(models, "continuous", part) for part in parts]
    lines += [".include %s" % os.path.join(models, "corners", "%s.spice" % process),
              ".include %s" % os.path.join(models, "corners", process, "specialized_cells.spice"),
              ".include %s" % os.path.join(models, "rescap", "res_typical__cap_typical.spice"),
              ".include %s" % os.path.join(models, "rescap", "res_typical__cap_typical__lin.spice"),
              ".option method=gear klu", ".temp %g" % temp, ".param vdd=%g" % vdd,
              ".include %s" % cells]
    return "\n".join(lines) + "\n"


def read_figures(log_text):
    figures = {}
    for name in FIGURES:
        match = re.search(r"^%s = (\S+)$" % name, log_text, re.M)
        if not match:
            raise BudgetError("the run printed no %s" % name)
        figures[name] = float(match.group(1))
    return figures


def run_case(folder, cell_texts, corner, deck_path=os.path.join(ROOT, DECK)):
    """One block bench run with the given cell texts; its figures."""
    os.makedirs(os.path.join(folder, "spice"), exist_ok=True)
    os.makedirs(os.path.join(folder, "benches"), exist_ok=True)
    for name, text in cell_texts.items():
        with open(os.path.join(folder, "spice", name), "w") as handle:
            handle.write(text)
    with open(deck_path) as handle:
        deck = handle.read().split("\n", 1)[1]
    with open(os.path.join(folder, "benches", "run.sp"), "w") as handle:
        handle.write(header(corner) + deck)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=os.path.join(folder, "benches"),
                       stdout=log, stderr=subprocess.STDOUT, check=False)
    with open(log_path) as handle:
        return read_figures(handle.read())


def budget(out, workers, corner, cells=os.path.join(ROOT, "spice"), only=None,
           deck_path=os.path.join(ROOT, DECK)):
    texts = {}
    for name in CELLS:
        with open(os.path.join(cells, name)) as handle:
            texts[name] = handle.read()
    cases = {"nominal": dict(texts)}
    rows = []
    for name in CELLS:
        for key, entry in groups(parse_devices(texts[name])).items():
            if only and not re.match(only, key):
                continue
            device = entry["device"]
            sigma = sigma_vt(device)
            case = dict(texts)
            case[name] = shifted_text(texts[name], device, sigma)
            cases[key] = case
            rows.append((key, entry["count"], device["w"], device["l"], sigma))

    if os.path.isdir(out):
        shutil.rmtree(out)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_case, os.path.join(out, key), case, corner, deck_path): key
                   for key, case in cases.items()}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return rows, results


def table(rows, results):
    """Contribution of each group (its shift times the square root of its count)."""
    nominal = results["nominal"]
    lines = ["group count W L sigma_vt_mv centre_rx_mv centre_cal_mv shift_mv lsb_cal_pct lsb_rx_pct"]
    totals = [0.0, 0.0, 0.0, 0.0, 0.0]
    for key, count, width, length, sigma in rows:
        figures = results[key]
        scale = math.sqrt(count)
        rx = (figures["centre_rx_mv"] - nominal["centre_rx_mv"]) * scale
        cal = (figures["centre_cal_mv"] - nominal["centre_cal_mv"]) * scale
        lsb_cal = 100 * (figures["lsb_mv"] / nominal["lsb_mv"] - 1) * scale
        lsb_rx = 100 * (figures["lsb_rx_mv"] / nominal["lsb_rx_mv"] - 1) * scale
        values = [rx, cal, rx - cal, lsb_cal, lsb_rx]
        totals = [total + value * value for total, value in zip(totals, values)]
        lines.append("%s %d %g %g %.3f %s" % (key, count, width, length, sigma * 1e3,
                                             " ".join("%.3f" % value for value in values)))
    lines.append("rss - - - - %s" % " ".join("%.3f" % math.sqrt(total) for total in totals))
    lines.append("nominal - - - - %.3f %.3f %.3f %.4f %.4f" % (
        nominal["centre_rx_mv"], nominal["centre_cal_mv"],
        nominal["centre_rx_mv"] - nominal["centre_cal_mv"], nominal["lsb_mv"], nominal["lsb_rx_mv"]))
    lines.append("nominal hyst_mv %.2f delay_ns %.1f delay_10mv_ns %.1f" % (
        nominal["hyst_mv"], nominal["delay_ns"], nominal["delay_10mv_ns"]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "offset_budget"))
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--cells", default=os.path.join(ROOT, "spice"),
                        help="folder of the comparator and DAC cells to run")
    parser.add_argument("--only", help="groups to shift, as a regular expression")
    parser.add_argument("--deck", default=os.path.join(ROOT, DECK), help="block bench to run")
    parser.add_argument("--corner", nargs=3, default=("tt", "1.8", "27"),
                        metavar=("PROCESS", "VDD", "TEMP"))
    arguments = parser.parse_args(argv)
    corner = (arguments.corner[0], float(arguments.corner[1]), float(arguments.corner[2]))
    try:
        rows, results = budget(arguments.out, arguments.workers, corner, arguments.cells,
                               arguments.only, arguments.deck)
        text = table(rows, results)
    except BudgetError as error:
        sys.exit("offset budget: %s" % error)
    with open(os.path.join(arguments.out, "budget.txt"), "w") as handle:
        handle.write(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
