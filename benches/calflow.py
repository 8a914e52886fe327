#!/usr/bin/env python3
"""Routed band_cal figures."""
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "scripts" / "flow.sh"
STAGES = pathlib.PurePath("sky130hd", "band_cal", "base")
CORNERS = ("slow", "fast")

# The corner report keeps four decimals, so it may sit half a picosecond
# from the flow's own metric of the worst slack.
AGREEMENT_NS = 0.001

# OpenSTA gives an unbounded slack, 1e30, where no path is timed.
UNTIMED_NS = 1000.0

CORNER_LINE = re.compile(r"(\S+) setup (-?\d+\.\d+) hold (-?\d+\.\d+)")
DRC_ENTRY = "violation type:"
DRC_DETAIL = ("srcs:", "bbox =", "comment:")


class FlowError(Exception):
    pass


def progress(message):
    print(f"calflow: {message}", file=sys.stderr, flush=True)


def stage_of(line):
    words = line.split()
    if len(words) >= 2 and words[0].endswith("/scripts/flow.sh"):
        return words[1]
    if len(words) >= 3 and words[0].endswith("/scripts/synth.sh"):
        return pathlib.PurePath(words[-1]).stem
    return None


def run_flow(folder):
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "flow.log"
    progress(f"stock flow into {folder}, log in {log_path.name}")

    # keep the whole flow output in the log, and name each stage as it starts
    with open(log_path, "w") as log:
        flow = subprocess.Popen(["sh", str(FLOW_SCRIPT), str(folder)], cwd=ROOT,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in flow.stdout:
            log.write(line)
            stage = stage_of(line)
            if stage:
                progress(f"stage {stage}")
        status = flow.wait()
    if status != 0:
        raise FlowError(f"flow stopped with status {status}, see {log_path}")


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number for {name}")
    return value


def corner_slacks(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: cannot read {line!r}")
        corner, setup, hold = match.group(1), float(match.group(2)), float(match.group(3))
        if corner not in CORNERS:
            raise FlowError(f"{path}:{number}: unknown corner {corner}")
        if max(abs(setup), abs(hold)) >= UNTIMED_NS:
            raise FlowError(f"{path}:{number}: no timed path at the {corner} corner")
        if corner in slacks:
            raise FlowError(f"{path}:{number}: corner {corner} given twice")
        slacks[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"{path} has no slack for {', '.join(missing)}")
    return slacks


def drc_count(path):
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith(DRC_ENTRY):
            count += 1
        elif not text.startswith(DRC_DETAIL):
            raise FlowError(f"{path}:{number}: cannot read {line!r}")
    return count


def read_figures(folder):
    folder = pathlib.Path(folder)
    results = folder / "results" / STAGES
    reports = folder / "reports" / STAGES
    logs = folder / "logs" / STAGES

    final = results / "6_final.odb"
    if not final.is_file():
        raise FlowError(f"no routed design at {final}")

    # worst slack over both corners, checked against the flow's own metric
    slack_path = reports / "6_corner_slack.rpt"
    slacks = corner_slacks(slack_path)
    for corner in CORNERS:
        progress(f"{corner} corner: setup {slacks[corner][0]:.4f} ns, "
                 f"hold {slacks[corner][1]:.4f} ns")
    setup = min(setup for setup, hold in slacks.values())
    hold = min(hold for setup, hold in slacks.values())
    final_path = logs / "6_report.json"
    final_metrics = read_metrics(final_path)
    errors = metric(final_metrics, "finish__flow__errors__count", final_path)
    if errors != 0:
        raise FlowError(f"the flow logged {errors} errors, see {final_path}")
    for name, worst in (("setup", setup), ("hold", hold)):
        flow_worst = metric(final_metrics, f"finish__timing__{name}__ws", final_path)
        if abs(flow_worst - worst) > AGREEMENT_NS:
            raise FlowError(f"worst {name} slack {worst:.4f} ns in {slack_path.name} "
                            f"against {flow_worst:.4f} ns in {final_path.name}")

    # routing DRC from the detailed router's report, checked against its metric
    drc_path = reports / "5_route_drc.rpt"
    drc = drc_count(drc_path)
    route_path = logs / "5_2_route.json"
    route_metrics = read_metrics(route_path)
    router_drc = metric(route_metrics, "detailedroute__route__drc_errors", route_path)
    if router_drc != drc:
        raise FlowError(f"{drc} violations in {drc_path.name} against "
                        f"{router_drc} in {route_path.name}")

    # antenna check after routing
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets", route_path)
    if antenna < 0 or antenna != int(antenna):
        raise FlowError(f"{route_path} gives {antenna} antenna violations")
    progress(f"{drc} routing violations, {int(antenna)} antenna violations")

    cells = final_metrics.get("finish__design__instance__count__stdcell")
    area = final_metrics.get("finish__design__instance__area__stdcell")
    if cells is not None and area is not None:
        progress(f"{cells} cells, {area:.0f} um2 of cell area")

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + int(antenna)}


def main(arguments):
    read_only = "--read" in arguments
    arguments = [argument for argument in arguments if argument != "--read"]
    if len(arguments) > 1:
        progress("usage: calflow.py [--read] [FOLDER]")
        return 2
    if arguments:
        folder = pathlib.Path(arguments[0]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        progress("no folder given and SIGNOFF_DIR unset")
        return 2

    try:
        if not read_only:
            run_flow(folder)
        figures = read_figures(folder)
    except FlowError as error:
        progress(f"error: {error}")
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
