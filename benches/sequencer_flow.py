#!/usr/bin/env python3
import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
LOGS = Path("logs/sky130hd/drocal_seq/base")
REPORTS = Path("reports/sky130hd/drocal_seq/base")
FLOW_TIMEOUT_S = 3000
JEMALLOC = Path("/usr/lib/x86_64-linux-gnu/libjemalloc.so.2")
AGREEMENT_NS = 1e-3  # metrics carry about six digits


class FlowFailed(Exception):
    pass


# METRICS
# The flow writes some keys more than once (power and area at each corner, the
# antenna count after each repair pass), so every value of a key is kept.

def keep_all(pairs):
    values = {}
    for key, value in pairs:
        values.setdefault(key, []).append(value)
    return values


def reject_constant(name):
    raise FlowFailed(f"metric value {name} is not a number")


def read_metrics(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowFailed(f"cannot read {path}: {error.strerror}") from None
    try:
        metrics = json.loads(text, object_pairs_hook=keep_all, parse_constant=reject_constant)
    except ValueError as error:
        raise FlowFailed(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowFailed(f"{path} holds no metrics object")
    return metrics


def checked(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowFailed(f"metric {key} = {value!r} is not a number")
    return float(value)


def number(metrics, key):
    """The one value of key, which may be written again only unchanged."""
    if key not in metrics:
        raise FlowFailed(f"metric {key} is missing")
    values = [checked(key, value) for value in metrics[key]]
    if len(set(values)) != 1:
        raise FlowFailed(f"metric {key} appears {len(values)} times with different values")
    return values[0]


def last_number(metrics, key):
    """The last value of a key that the flow updates as it goes."""
    if key not in metrics:
        raise FlowFailed(f"metric {key} is missing")
    return checked(key, metrics[key][-1])


def count(metrics, key, pick=number):
    value = pick(metrics, key)
    if value < 0 or value != int(value):
        raise FlowFailed(f"metric {key} = {value!r} is not a count")
    return int(value)


# FIGURES

def corner_slacks(metrics, check):
    """Worst slack of each corner, for check 'setup' or 'hold', in ns."""
    return {corner: number(metrics, f"finish__timing__{check}__ws__corner:{corner}") for corner in CORNERS}


def worst_slack(metrics, check):
    """The lower of the two corners' worst slacks, held against the flow's own worst over both."""
    worst = min(corner_slacks(metrics, check).values())
    overall = number(metrics, f"finish__timing__{check}__ws")
    if abs(overall - worst) > AGREEMENT_NS:
        raise FlowFailed(f"{check} slack {overall} over both corners disagrees with {worst} from each corner")
    return worst


def drc_report_count(text):
    """Violations listed in the detailed router's DRC report."""
    return sum(1 for line in text.splitlines() if line.lstrip().startswith("violation type:"))


def route_violations(route_metrics, drc_report):
    """Detailed-route DRC violations plus nets that break the antenna rule."""
    errors = count(route_metrics, "detailedroute__route__drc_errors")
    listed = drc_report_count(drc_report)
    if listed != errors:
        raise FlowFailed(f"DRC report lists {listed} violations, metrics say {errors}")
    # The router checks antennas after each repair pass and once more at the end.
    return errors + count(route_metrics, "detailedroute__antenna__violating__nets", last_number)


def figures(work):
    """Every printed figure of a finished flow in folder work."""
    final = read_metrics(work / LOGS / "6_report.json")
    route = read_metrics(work / LOGS / "5_2_route.json")
    drc_path = work / REPORTS / "5_route_drc.rpt"
    try:
        drc_report = drc_path.read_text()
    except OSError as error:
        raise FlowFailed(f"cannot read {drc_path}: {error.strerror}") from None

    values = {
        "setup_slack_ns": worst_slack(final, "setup"),
        "hold_slack_ns": worst_slack(final, "hold"),
        "route_violations": route_violations(route, drc_report),
    }
    for check in ("setup", "hold"):
        for corner, slack in corner_slacks(final, check).items():
            values[f"{check}_slack_{corner}_ns"] = slack
    values["cells"] = count(final, "finish__design__instance__count__stdcell")
    values["core_area_um2"] = number(final, "finish__design__core__area")
    return values


# FLOW

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowFailed("FLOW_HOME does not hold the flow's Makefile")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # A make above this script would hand its flags and job server down.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    # Pin access spends about 40 % of its time in glibc's allocator, and runs
    # twice, so jemalloc is preloaded where the system has it.
    if JEMALLOC.is_file():
        environment["LD_PRELOAD"] = " ".join(filter(None, [environment.get("LD_PRELOAD"), str(JEMALLOC)]))
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowFailed(f"flow not finished after {FLOW_TIMEOUT_S} s, see {log_path}") from None
    if done.returncode != 0:
        raise FlowFailed(f"flow exit code {done.returncode}, see {log_path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--parse-only", action="store_true", help="read a finished flow without running it")
    arguments = parser.parse_args()
    folder = arguments.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print("sequencer flow: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = folder.resolve() / "orfs"

    try:
        if not arguments.parse_only:
            run_flow(work)
        values = figures(work)
    except FlowFailed as error:
        print(f"sequencer flow failed: {error}", file=sys.stderr)
        return 1

    if not arguments.parse_only:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        values["flow_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
