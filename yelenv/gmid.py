"""gm/ID and delay tables for the kit's 1.8 V MOSFETs, extracted with ngspice."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}
CORNERS = {"tt": 27.0, "ss": -20.0, "ff": 70.0}
LENGTHS_UM = (0.15, 0.5, 1.0, 2.0, 4.0)
WIDTH_UM = 5.0
VDS = 0.9
VGS_STEP = 0.005
VGS_MAX = 1.8
DIFFUSION_UM = 0.29

COLUMNS = ("l_um", "vgs", "id_w", "gm_id", "gm_gds", "cgg_w", "ft_hz", "tau_s")
QUANTITIES = ("id", "gm", "gds", "cgg")
DEFAULT_DIR = Path("build") / "gmid"


class TableError(RuntimeError):
    pass


def table_path(device, corner, directory=DEFAULT_DIR):
    return Path(directory) / f"{device}_{corner}.csv"


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise TableError(f"kit model library not found: {path}")
    return path


def make_deck(device, corner, data_file):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, expected one of {sorted(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)

    lines = [
        f"* {model} gm/ID sweep, {corner}",
        f".lib {library_path()} {corner}",
        f".temp {CORNERS[corner]}",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
    ]
    saves = []
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(
            f"XM{index} d g 0 0 {model} w={WIDTH_UM} l={length} "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f} nf=1"
        )
        inner = f"m.xm{index}.m{model}"
        saves += [f"@{inner}[{name}]" for name in QUANTITIES]

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        f"wrdata {data_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner):
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        deck = Path(work) / "sweep.sp"
        data = Path(work) / "sweep.txt"
        deck.write_text(make_deck(device, corner, data))
        try:
            result = subprocess.run(
                ["ngspice", "-b", str(deck)],
                cwd=work, capture_output=True, text=True,
            )
        except FileNotFoundError as error:
            raise TableError("ngspice is not on PATH") from error
        if result.returncode != 0 or not data.is_file():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
            raise TableError(f"ngspice sweep failed for {device} {corner}:\n{tail}")
        rows = data.read_text().split("\n")
    header = rows[0].split()
    values = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    expected = 1 + len(LENGTHS_UM) * len(QUANTITIES)
    if len(header) != expected or values.ndim != 2 or values.shape[1] != expected:
        raise TableError(f"unexpected sweep output for {device} {corner}: {header}")
    return values


def build_table(device, corner):
    values = run_sweep(device, corner)
    vgs = np.abs(values[:, 0])
    table = []
    for index, length in enumerate(LENGTHS_UM):
        base = 1 + index * len(QUANTITIES)
        current, gm, gds, cgg = (np.abs(values[:, base + k]) for k in range(len(QUANTITIES)))
        for row in range(len(vgs)):
            if current[row] <= 0 or gds[row] <= 0 or cgg[row] <= 0 or gm[row] <= 0:
                continue
            ft = gm[row] / (2 * math.pi * cgg[row])
            table.append((
                length,
                vgs[row],
                current[row] / WIDTH_UM,
                gm[row] / current[row],
                gm[row] / gds[row],
                cgg[row] / WIDTH_UM,
                ft,
                1 / (2 * math.pi * ft),
            ))
    return table


def write_table(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([f"{row[0]:g}", f"{row[1]:.4f}"] + [f"{x:.6e}" for x in row[2:]])


def read_table(device, corner, directory=DEFAULT_DIR):
    path = table_path(device, corner, directory)
    if not path.is_file():
        raise TableError(f"gm/ID table {path} is missing, run 'make tables' from the project root")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != COLUMNS:
            raise TableError(f"{path} has an unexpected header: {header}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append([float(x) for x in row])
            except ValueError as error:
                raise TableError(f"{path}:{number}: cannot parse {row}") from error
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(COLUMNS):
        raise TableError(f"{path} holds no rows")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def lookup(device, corner, length, gm_id, directory=DEFAULT_DIR):
    table = read_table(device, corner, directory)
    chosen = np.isclose(table["l_um"], length)
    if not chosen.any():
        available = ", ".join(f"{x:g}" for x in sorted(set(table["l_um"])))
        raise TableError(f"L = {length:g} um is not in the {device} {corner} table ({available})")
    columns = {name: values[chosen] for name, values in table.items()}

    # The pfet's gm/ID is not monotonic in weak inversion, so take the crossing nearest
    # strong inversion, which is also the densest (smallest) device for that gm/ID.
    values = columns["gm_id"]
    above = np.nonzero(values >= gm_id)[0]
    if above.size == 0 or above[-1] == values.size - 1:
        raise TableError(
            f"gm/ID {gm_id:g} is outside {values.min():.2f} to {values.max():.2f} "
            f"for {device} {corner} L {length:g}"
        )
    low = above[-1]
    high = low + 1
    fraction = (values[low] - gm_id) / (values[low] - values[high])
    result = {}
    for name in ("vgs", "id_w", "gm_gds", "cgg_w", "ft_hz", "tau_s"):
        first, second = columns[name][low], columns[name][high]
        if name in ("id_w", "ft_hz", "tau_s"):
            result[name] = float(np.exp(np.log(first) + fraction * (np.log(second) - np.log(first))))
        else:
            result[name] = float(first + fraction * (second - first))
    return result


def extract(device, corner, out):
    write_table(build_table(device, corner), out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yelenv.gmid")
    commands = parser.add_subparsers(dest="command", required=True)

    extract_parser = commands.add_parser("extract", help="sweep one device at one corner")
    extract_parser.add_argument("device", choices=sorted(DEVICES))
    extract_parser.add_argument("corner", choices=sorted(CORNERS))
    extract_parser.add_argument("--out", type=Path)

    lookup_parser = commands.add_parser("lookup", help="read a table at one gm/ID")
    lookup_parser.add_argument("device", choices=sorted(DEVICES))
    lookup_parser.add_argument("corner", choices=sorted(CORNERS))
    lookup_parser.add_argument("length", type=float, help="L in um")
    lookup_parser.add_argument("gm_id", type=float, help="gm/ID in 1/V")
    lookup_parser.add_argument("--dir", type=Path, default=DEFAULT_DIR)

    args = parser.parse_args(argv)
    try:
        if args.command == "extract":
            extract(args.device, args.corner, args.out or table_path(args.device, args.corner))
        else:
            point = lookup(args.device, args.corner, args.length, args.gm_id, args.dir)
            print(f"{args.device} {args.corner} L {args.length:g} um gm/ID {args.gm_id:g} /V")
            print(f"id_w = {point['id_w']:.4e} A/um")
            print(f"gm_gds = {point['gm_gds']:.1f}")
            print(f"ft_mhz = {point['ft_hz'] / 1e6:.4g}")
            print(f"vgs = {point['vgs']:.4f} V")
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
