"""Stock OpenROAD flow for yelenv_cal on sky130hd."""

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "flow" / "config.mk"
WORK = PROJECT / "build" / "flow"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
THREADS = 2


class FlowError(Exception):
    pass


def read_metrics(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, source):
    value = metric(metrics, key, source)
    if value != int(value) or value < 0:
        raise FlowError(f"{source}: {key} is {value!r}, not a count")
    return int(value)


def slack(metrics, key, source):
    # OpenSTA reports 1e30 when nothing is timed, which would read as a pass.
    value = metric(metrics, key, source)
    if abs(value) >= 1e29:
        raise FlowError(f"{source}: {key} is {value!r}, so no path was timed")
    return value


def check_corners(log_path):
    try:
        lines = Path(log_path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {log_path}: {error.strerror}") from None
    for corner in CORNERS:
        if not any(line.startswith(f"read_liberty -corner {corner} ") for line in lines):
            raise FlowError(f"{log_path} shows no Liberty read for corner {corner}")


def read_figures(route_metrics_path, final_metrics_path, final_log_path):
    route = read_metrics(route_metrics_path)
    final = read_metrics(final_metrics_path)
    check_corners(final_log_path)

    violations = (count(route, "detailedroute__route__drc_errors", route_metrics_path)
                  + count(route, "detailedroute__antenna__violating__nets", route_metrics_path))
    return {
        "route_violations": violations,
        "setup_slack_ns": slack(final, "finish__timing__setup__ws", final_metrics_path),
        "hold_slack_ns": slack(final, "finish__timing__hold__ws", final_metrics_path),
    }


def flow_environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no Makefile in FLOW_HOME ({flow_home})")

    # KLayout and Qt write settings under HOME, so the run gets one of its own.
    environment = dict(os.environ)
    environment["HOME"] = str(WORK / "home")
    environment["XDG_RUNTIME_DIR"] = str(WORK / "runtime")
    return flow_home, environment


def run_stages(flow_home, environment):
    shutil.rmtree(WORK, ignore_errors=True)
    for folder in (WORK, WORK / "home", WORK / "runtime"):
        folder.mkdir(parents=True, exist_ok=True)
    (WORK / "runtime").chmod(0o700)

    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "FLOW_VARIANT=base",
               f"NUM_CORES={THREADS}"]
    for stage in STAGES:
        log = WORK / f"make_{stage}.log"
        print(f"flow: {stage}", file=sys.stderr, flush=True)
        with open(log, "w") as output:
            completed = subprocess.run(command + [stage], cwd=WORK, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=output,
                                       stderr=subprocess.STDOUT)
        if completed.returncode != 0:
            tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
            raise FlowError(f"stage {stage} failed with status {completed.returncode} "
                            f"(log: {log}):\n{tail}")


def main():
    start = time.monotonic()
    try:
        flow_home, environment = flow_environment()
        run_stages(flow_home, environment)
        logs = WORK / "logs" / "sky130hd" / "yelenv_cal" / "base"
        figures = read_figures(logs / "5_2_route.json", logs / "6_report.json",
                               logs / "6_report.log")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: done in {time.monotonic() - start:.0f} s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
