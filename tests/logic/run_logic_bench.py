#!/usr/bin/env python3
"""Logic bench of yelenv_cal: Verilator self-checking testbench and Icarus reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "tests" / "logic"
RTL = ROOT / "rtl" / "yelenv_cal.sv"
WRAPPER = ROOT / "rtl" / "yelenv_cal_cosim.v"
TOOLS = ("verilator", "iverilog", "vvp")

# Lines that the simulations may print besides their figures
VERILATOR_CHATTER = re.compile(
    r"^(FAIL .*"
    r"|- \S+:\d+: Verilog \$finish"
    r"|- S i m u l a t i o n   R e p o r t: .*"
    r"|- Verilator: .*)$"
)
ICARUS_CHATTER = re.compile(r"^(FAIL .*|\S+:\d+: \$finish called at \d+ \(\w+\))$")


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(
        " ".join(str(part) for part in command) + "\n" + result.stdout + result.stderr
    )
    if result.returncode != 0:
        raise BenchError(
            f"{command[0]} exited with {result.returncode}, see {folder / log_name}\n"
            + (result.stdout + result.stderr)[-4000:]
        )
    return result


def parse(result, names, chatter, what):
    """Figures named in names, from a simulation whose every line must be known."""
    if result.stderr.strip():
        raise BenchError(f"{what} wrote to stderr:\n{result.stderr[-4000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        line = line.rstrip()
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if match and match.group(1) in names and match.group(1) not in figures:
            figures[match.group(1)] = int(match.group(2))
        elif line and not chatter.match(line):
            raise BenchError(f"{what} printed an unexpected line: {line!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{what} did not print {', '.join(missing)}")
    return figures


def settle_cycles():
    match = re.search(r"\.SETTLE_CYCLES\((\d+)\)", WRAPPER.read_text())
    if not match:
        raise BenchError(f"no SETTLE_CYCLES in {WRAPPER}")
    return int(match.group(1))


def verilator_bench(folder, cycles):
    sources = [RTL, LOGIC / "yelenv_cal_tb.sv", LOGIC / "yelenv_cal_bench.sv"]
    run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "yelenv_cal", RTL],
        folder,
        "verilator_lint.log",
    )
    run(
        [
            "verilator", "--binary", "--timing",
            "--timescale", "1ns/1ps", "--build-jobs", "1",
            "--top-module", "yelenv_cal_bench", f"-GSETTLE_CYCLES={cycles}",
            "--Mdir", folder / "verilator", "-o", "yelenv_cal_bench",
            *sources,
        ],
        folder,
        "verilator_build.log",
    )
    result = run([folder / "verilator" / "yelenv_cal_bench"], folder, "verilator_run.log")
    figures = parse(result, ("checks", "failures"), VERILATOR_CHATTER, "Verilator bench")
    if figures["checks"] == 0:
        raise BenchError("Verilator bench made no checks")
    return figures["failures"]


def icarus_reset_test(folder):
    image = folder / "yelenv_cal_reset.vvp"
    run(
        ["iverilog", "-g2012", "-o", image, RTL, LOGIC / "yelenv_cal_reset_tb.sv"],
        folder,
        "iverilog_build.log",
    )
    result = run(["vvp", "-n", image], folder, "iverilog_run.log")
    figures = parse(
        result, ("powerup_stuck", "reset_checks", "reset_unknowns"), ICARUS_CHATTER, "Icarus reset test"
    )
    if figures["reset_checks"] == 0:
        raise BenchError("Icarus reset test made no checks")
    if figures["powerup_stuck"] != 0:
        raise BenchError("woken in DONE with en high, the logic kept cal high (see iverilog_run.log)")
    return figures["reset_unknowns"]


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")

    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    folder = base / "logic_bench"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    failures = verilator_bench(folder, settle_cycles())
    reset_unknowns = icarus_reset_test(folder)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
