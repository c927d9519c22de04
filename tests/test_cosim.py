"""yelenv_cal in ngspice through d_cosim, around an ideal comparator."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_search.sp"
WRAPPER = ROOT / "rtl" / "yelenv_cal_cosim.v"

CLOCK_PERIOD = 1e-6
CLOCK_FIRST_RISE = 0.5005e-6
EDGE_TOLERANCE = 20e-9
SYNC_EDGES = 3
TRIAL_CLOCKS = 3
BITS = 5
MID_SCALE = 16
# Hand-over after the last decision (or the settle wait with cal_en low): trim
# forced to full scale for one clock with cal high and one with cal low, then the
# final code for one clock before ready rises.
FORCED_CODE = 31
CAL_FALL_CLOCKS = 1
READY_CLOCKS = 3

FIGURES = (
    "t_en",
    "t_cal_rise",
    "t_cal_fall",
    "t_ready",
    "code_start",
    "code_reset",
    "code_end",
    "code_min_done",
    "code_max_done",
)
FIGURE_LINE = re.compile(r"^figure (\w+) = (\S+)\s*$")
INCLUDE_LINE = re.compile(r'^(\.include\s+)"([^"]+)"\s*$', re.IGNORECASE)


def settle_cycles():
    match = re.search(r"\.SETTLE_CYCLES\((\d+)\)", WRAPPER.read_text())
    assert match, "SETTLE_CYCLES not found in the cosimulation wrapper"
    return int(match.group(1))


def reference_search(threshold):
    """Trial codes and final code of the search for comp = (code > threshold)."""
    code = 0
    trials = []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        trials.append(trial)
        if not trial > threshold:
            code = trial
    return trials, code


def stage(source, folder, params=None):
    """Copy a deck into folder with $ROOT resolved, staging its project includes too."""
    lines = []
    found = set()
    for line in source.read_text().replace("$ROOT", str(ROOT)).splitlines():
        include = INCLUDE_LINE.match(line)
        if include and Path(include.group(2)).is_relative_to(ROOT):
            staged = stage(Path(include.group(2)), folder)
            line = f'{include.group(1)}"{staged}"'
        for name, value in (params or {}).items():
            if re.match(rf"^\.param\s+{name}\s*=", line, re.IGNORECASE):
                line = f".param {name}={value}"
                found.add(name)
        lines.append(line)
    missing = set(params or {}) - found
    assert not missing, f"{source.name} has no .param line for {sorted(missing)}"
    target = folder / source.name
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.fixture(scope="module")
def cosim_library():
    build = subprocess.run(
        ["make", "-f", "mk/logic.mk", "cosim"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    library = ROOT / "build" / "cosim" / "yelenv_cal_cosim.so"
    assert library.is_file()
    return library


def run_deck(folder, params):
    folder.mkdir()
    deck = stage(DECK, folder, params)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, log

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    assert not missing, f"figures missing {missing}\n{log}"

    waves_file = folder / "waves.txt"
    assert waves_file.is_file(), log
    waves = np.loadtxt(waves_file, skiprows=1)
    assert waves.ndim == 2 and waves.shape[1] == 5, "unexpected wrdata layout"
    return figures, waves


def clock_edge(t_en, count):
    """Time of the count-th rising clock edge after en rises."""
    first = math.ceil((t_en - CLOCK_FIRST_RISE) / CLOCK_PERIOD)
    return CLOCK_FIRST_RISE + (first + count - 1) * CLOCK_PERIOD


def handover_runs(code_clocks, final_code):
    """Expected (code, clocks) runs: code_clocks, then the hand-over to final_code."""
    codes = [code for code, clocks in code_clocks for _ in range(clocks)]
    codes += [FORCED_CODE] * (READY_CLOCKS - 1) + [final_code]
    runs = []
    for code in codes:
        if runs and runs[-1][0] == code:
            runs[-1][1] += 1
        else:
            runs.append([code, 1])
    return [tuple(run) for run in runs]


def code_runs(waves, start, stop):
    """Trim codes sampled between clock edges from start to stop, as (code, clocks) runs."""
    times = np.arange(start + CLOCK_PERIOD / 2, stop, CLOCK_PERIOD)
    codes = np.interp(times, waves[:, 0], waves[:, 4])
    runs = []
    for value in codes:
        code = int(round(value))
        assert abs(value - code) < 0.05, f"trim code {value} between levels"
        if runs and runs[-1][0] == code:
            runs[-1][1] += 1
        else:
            runs.append([code, 1])
    return [tuple(run) for run in runs]


def check_reset_and_hold(figures, final_code):
    assert figures["code_start"] == pytest.approx(MID_SCALE, abs=0.01)
    assert figures["code_reset"] == pytest.approx(MID_SCALE, abs=0.01)
    assert figures["code_end"] == pytest.approx(final_code, abs=0.01)
    assert figures["code_min_done"] == pytest.approx(final_code, abs=0.01)
    assert figures["code_max_done"] == pytest.approx(final_code, abs=0.01)


@pytest.mark.parametrize(
    "threshold", [-0.5, 0.5, 7.9, 8.1, 15.9, 16.1, 21.5, 30.5, 31.5]
)
def test_search(cosim_library, tmp_path, threshold):
    figures, waves = run_deck(
        tmp_path / "search", {"threshold": threshold, "cal_enable": 1}
    )
    trials, final_code = reference_search(threshold)
    settle = settle_cycles()

    cal_rise = clock_edge(figures["t_en"], SYNC_EDGES)
    done = SYNC_EDGES + settle + BITS * TRIAL_CLOCKS
    ready = clock_edge(figures["t_en"], done + READY_CLOCKS)
    assert figures["t_cal_rise"] == pytest.approx(cal_rise, abs=EDGE_TOLERANCE)
    assert figures["t_cal_fall"] == pytest.approx(
        clock_edge(figures["t_en"], done + CAL_FALL_CLOCKS), abs=EDGE_TOLERANCE
    )
    assert figures["t_ready"] == pytest.approx(ready, abs=EDGE_TOLERANCE)
    check_reset_and_hold(figures, final_code)

    expected = [(trials[0], settle + TRIAL_CLOCKS)]
    expected += [(trial, TRIAL_CLOCKS) for trial in trials[1:]]
    assert code_runs(waves, cal_rise, ready) == handover_runs(expected, final_code)


@pytest.mark.parametrize("threshold", [5.5, 25.5])
def test_calibration_disabled(cosim_library, tmp_path, threshold):
    figures, waves = run_deck(
        tmp_path / "disabled", {"threshold": threshold, "cal_enable": 0}
    )
    settle = settle_cycles()

    cal_rise = clock_edge(figures["t_en"], SYNC_EDGES)
    done = SYNC_EDGES + settle
    ready = clock_edge(figures["t_en"], done + READY_CLOCKS)
    assert figures["t_cal_rise"] == pytest.approx(cal_rise, abs=EDGE_TOLERANCE)
    assert figures["t_cal_fall"] == pytest.approx(
        clock_edge(figures["t_en"], done + CAL_FALL_CLOCKS), abs=EDGE_TOLERANCE
    )
    assert figures["t_ready"] == pytest.approx(ready, abs=EDGE_TOLERANCE)
    check_reset_and_hold(figures, MID_SCALE)
    assert code_runs(waves, cal_rise, ready) == handover_runs([(MID_SCALE, settle)], MID_SCALE)
