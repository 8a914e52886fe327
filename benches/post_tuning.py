#!/usr/bin/env python3
"""Tuning range and device stress figures."""
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy

from clockmeas.report import (NANOSECOND, STRESS_LIMIT_V, Report, bench_file, load, read_table,
                              run_folder, supply_voltage)
from clockmeas.waveform import (MeasurementError, crossings, cycle_means, device_stress, envelope,
                                first_crossing, frequency, node_voltage, require_settled,
                                require_steady_frequency, steady_segments, time_average)

BENCH = "post_tuning"
SOURCES = {"top": "tuning_top.txt", "bottom": "tuning_bottom.txt"}
COLUMNS = ["en", "vtune_src", "vtune", "tank_p", "tank_n", "clk2x"]
STRESS_PAIRS = "stress_pairs.txt"
TAIL_NODES = "tail_nodes.txt"
DOUBLER_TAIL = "xdut.doubler_tail"
LOAD_COIL = "i(l.xdut.xload.lload)"
TANK_COIL = "i(l.xdut.xtank.ltank)"
TAIL_METER = "i(vtail_meter)"
FREQUENCY_DRIFT_LIMIT = 0.0001
SEGMENT_TOLERANCE_V = 0.02
SEGMENT_MINIMUM = 4.0 * NANOSECOND
WINDOW = 2.5 * NANOSECOND
GATE_PREFIXES = ("bank", "var")


class Run:
    def __init__(self, label):
        self.label = label
        self.source = SOURCES[label]
        self.data = None
        self.windows = {}
        self.levels = {}
        self.f2x = {}
        self.settled = {}


def find_windows(run, vdd):
    time = run.data["time"]
    enable = first_crossing(time, run.data["en"], vdd / 2)
    targets = {"vt0": 0.0, "vtmid": vdd / 2, "vtvdd": vdd}

    # Take the segments from the tuning source, not the pin. The pin lags the
    # source through 1 kohm and the varactors' 4 pF and carries tank ripple, so
    # each window sits at the end of its segment and the pin level is printed.
    source = run.data["vtune_src"]
    for _, end in steady_segments(time, source, SEGMENT_TOLERANCE_V, SEGMENT_MINIMUM):
        start = end - WINDOW
        if start < enable:
            continue
        level = float(numpy.median(source[(time >= start) & (time <= end)]))
        target = min(targets, key=lambda name: abs(targets[name] - level))
        if abs(targets[target] - level) > SEGMENT_TOLERANCE_V:
            continue
        run.windows[target] = (start, end)
        run.levels[target] = time_average(time, run.data["vtune"], start, end)


def measure_run(report, folder, run, vdd):
    try:
        run.data = load(report, folder, run.source, COLUMNS)
        find_windows(run, vdd)
        centres, amplitudes = envelope(run.data["time"],
                                       run.data["tank_p"] - run.data["tank_n"])
    except MeasurementError as error:
        report.error(f"{run.source}: {error}")
        run.data = None
        return
    time = run.data["time"]

    # measure frequency and drift per segment
    for target in ("vt0", "vtmid", "vtvdd"):
        name = f"{run.label}_f2x_{target}_ghz"
        if target not in run.windows:
            report.fail(name, 0.0, f"{run.source}: no steady vtune segment at {target}")
            continue
        start, stop = run.windows[target]
        try:
            run.f2x[target] = frequency(time, run.data["clk2x"], vdd / 2, start, stop)
        except MeasurementError as error:
            report.fail(name, 0.0, f"{run.source}: {error}")
            continue
        report.figure(name, run.f2x[target] / 1e9)
        report.figure(f"{run.label}_vtune_pin_{target}_v", run.levels[target])
        try:
            amplitude = require_settled(centres, amplitudes, start, stop)
            require_steady_frequency(time, run.data["tank_p"] - run.data["tank_n"], 0.0,
                                     start, stop, FREQUENCY_DRIFT_LIMIT, minimum_cycles=3)
            run.settled[target] = True
            report.progress(f"{run.source} {target}: vtune {run.levels[target]:.3f} V, "
                            f"amplitude {amplitude:.3f} V, amplitude and frequency settled")
        except MeasurementError as error:
            run.settled[target] = False
            report.progress(f"{run.source} {target}: {error}")


def print_failed_run(report, run):
    for target in ("vt0", "vtmid", "vtvdd"):
        report.figure(f"{run.label}_f2x_{target}_ghz", 0.0)


def is_gate_device(name):
    return any(part.removeprefix("x").startswith(GATE_PREFIXES) for part in name.split("."))


def measure_stress(report, folder, runs):
    devices = read_table(bench_file(report, folder, STRESS_PAIRS), 5)
    for run in runs:
        if run.data is None:
            raise MeasurementError(f"{run.source} could not be read")

    # Measure from the first segment window on, so start-up is excluded.
    worst = (0.0, "", "")
    gate_worst = None
    for name, drain, gate, source, _ in devices:
        gated = is_gate_device(name)
        found = False
        for run in runs:
            time = run.data["time"]
            start = min((window[0] for window in run.windows.values()), default=time[0])
            stress = device_stress(run.data, drain, gate, source, start)
            if stress is None:
                continue
            found = True
            for kind, value in stress.items():
                if value > worst[0]:
                    worst = (value, name, f"{kind} in {run.source}")
                if gated and kind != "vds":
                    gate_worst = value if gate_worst is None else max(gate_worst, value)
        if not found:
            raise MeasurementError(f"{STRESS_PAIRS}: nodes of {name} are in no tuning file")
    return worst, gate_worst


def measure_tail(report, folder, runs):
    pairs = read_table(bench_file(report, folder, TAIL_NODES), 2)
    values = []
    for run in runs:
        if run.data is None:
            raise MeasurementError(f"{run.source} could not be read")
        if not run.windows:
            raise MeasurementError(f"{run.source} has no steady segment")
        for source_node, drain_node in pairs:
            source = node_voltage(run.data, source_node)
            drain = node_voltage(run.data, drain_node)
            if source is None or drain is None:
                raise MeasurementError(
                    f"{run.source}: no column for {source_node} or {drain_node}")
            for start, stop in run.windows.values():
                values.append(time_average(run.data["time"], source - drain, start, stop))
    return min(values)


def measure_doubler(runs):
    # The load coil carries the doubler's whole DC current, because the load
    # MIM passes none, so its mean over a window is the tail's current.
    voltages, currents = [], []
    for run in runs:
        if run.data is None:
            raise MeasurementError(f"{run.source} could not be read")
        if not run.windows:
            raise MeasurementError(f"{run.source} has no steady segment")
        for column in (DOUBLER_TAIL, LOAD_COIL):
            if column not in run.data:
                raise MeasurementError(f"{run.source}: no column for {column}")
        for start, stop in run.windows.values():
            time = run.data["time"]
            voltages.append(time_average(time, run.data[DOUBLER_TAIL], start, stop))
            currents.append(time_average(time, run.data[LOAD_COIL], start, stop))
    return min(voltages), min(currents), max(currents)


def measure_currents(report, runs):
    coil, tail = (0.0, ""), (0.0, "")
    for run in runs:
        if run.data is None:
            raise MeasurementError(f"{run.source} could not be read")
        if not run.windows:
            raise MeasurementError(f"{run.source} has no steady segment")
        for column in (TANK_COIL, TAIL_METER):
            if column not in run.data:
                raise MeasurementError(f"{run.source}: no column for {column}")

        # take the coil's rms and the tail's mean over whole tank periods of each window
        time = run.data["time"]
        tank = run.data["tank_p"] - run.data["tank_n"]
        for target, (start, stop) in run.windows.items():
            where = f"{run.source} {target}"
            edges = crossings(time, tank, 0.0, "rise")
            edges = edges[(edges >= start) & (edges <= stop)]
            if len(edges) < 3:
                raise MeasurementError(f"{where}: {len(edges)} tank edges in the window")
            start, stop = edges[0], edges[-1]
            rms = time_average(time, run.data[TANK_COIL] ** 2, start, stop) ** 0.5
            mean = time_average(time, run.data[TAIL_METER], start, stop)
            if not mean > 0:
                raise MeasurementError(f"{where}: the tail replica carries {mean * 1e3:.3f} mA")
            report.progress(f"{where}: tank coil {rms * 1e3:.2f} mA rms, "
                            f"VCO tail {mean * 1e3:.3f} mA")
            coil = max(coil, (rms, where))
            tail = max(tail, (mean, where))
    return coil, tail


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    # measure each tuning file
    runs = [Run("top"), Run("bottom")]
    for run in runs:
        measure_run(report, folder, run, vdd)
        if run.data is None:
            print_failed_run(report, run)

    # check device stress
    try:
        (stress, device, where), gate_stress = measure_stress(report, folder, runs)
        report.figure("stress_max_v", stress)
        print(f"# stress_device = {device} ({where})", file=sys.stderr, flush=True)
        if stress > STRESS_LIMIT_V:
            report.error(f"stress_max_v: {stress:.3f} V on {device} exceeds {STRESS_LIMIT_V} V")
        if gate_stress is None:
            report.fail("gate_stress_max_v", 999.0,
                        f"{STRESS_PAIRS} lists no bank switch or varactor")
        else:
            report.figure("gate_stress_max_v", gate_stress)
    except MeasurementError as error:
        report.error(f"stress_max_v: {error}")
        report.figure("stress_max_v", 999.0)
        report.figure("gate_stress_max_v", 999.0)

    # measure tail headroom
    try:
        report.figure("tail_vds_min_v", measure_tail(report, folder, runs))
    except MeasurementError as error:
        report.fail("tail_vds_min_v", 0.0, str(error))

    # measure the doubler tail
    try:
        vds, low, high = measure_doubler(runs)
        report.figure("doubler_tail_vds_min_v", vds)
        report.figure("doubler_current_min_ma", low * 1e3)
        report.figure("doubler_current_max_ma", high * 1e3)
    except MeasurementError as error:
        report.fail("doubler_tail_vds_min_v", 0.0, str(error))
        report.fail("doubler_current_min_ma", 0.0, str(error))
        report.fail("doubler_current_max_ma", 0.0, str(error))

    # measure the tank coil and VCO tail currents
    try:
        (coil, coil_where), (tail, tail_where) = measure_currents(report, runs)
        report.progress(f"largest coil current in {coil_where}, largest tail current in "
                        f"{tail_where}")
        report.figure("coil_current_rms_ma", coil * 1e3)
        report.figure("vco_tail_current_ma", tail * 1e3)
    except MeasurementError as error:
        report.fail("coil_current_rms_ma", 999.0, str(error))
        report.fail("vco_tail_current_ma", 999.0, str(error))

    # report the locked figures
    for name, run, target, failing in (("f2x_top_ghz", runs[0], "vtvdd", 0.0),
                                       ("f2x_bottom_ghz", runs[1], "vt0", 999.0)):
        if target not in run.f2x:
            report.fail(name, failing, f"{run.source}: no frequency at {target}")
        elif not run.settled[target]:
            report.fail(name, failing, f"{run.source}: not settled at {target}")
        else:
            report.figure(name, run.f2x[target] / 1e9)
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
