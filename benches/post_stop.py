#!/usr/bin/env python3
"""Stop runt figures."""
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.report import NANOSECOND, Report, load, run_folder, supply_voltage
from clockmeas.waveform import (MeasurementError, crossings, find_runts, first_crossing,
                                frequency, transitions)

BENCH = "post_stop"
FALLS = 21
RUNNING_WINDOW = 1.0 * NANOSECOND

# clk2x must be still this long after en falls, and stay still to the end.
# The stop passes the retiming, about 2.5 ns at ss_cold.
STOP_LIMIT = 3.5 * NANOSECOND


def measure_fall(report, folder, step, vdd):
    source = f"stop_{step}.txt"
    data = load(report, folder, source, ["en", "dbl", "clk2x"])
    time, clock = data["time"], data["clk2x"]
    enable = first_crossing(time, data["en"], vdd / 2, "rise")
    fall = first_crossing(time, data["en"], vdd / 2, "fall")
    period = 1 / frequency(time, data["dbl"], vdd, enable, time[-1])

    # check that clk2x runs before en falls
    rises = crossings(time, clock, vdd / 2, "rise")
    running = len(rises[(rises > fall - RUNNING_WINDOW) & (rises < fall)])
    expected = int(RUNNING_WINDOW / period)
    if running < expected - 1:
        raise MeasurementError(f"{running} clk2x cycles in the ns before en falls "
                               f"against {expected}")

    # check that clk2x stops and stays low
    if time[-1] < fall + 2 * STOP_LIMIT:
        raise MeasurementError(f"the run ends {(time[-1] - fall) / NANOSECOND:.3g} ns after en falls")
    late = transitions(time, clock, vdd / 2, fall + STOP_LIMIT, time[-1])
    if late or clock[-1] > 0.1 * vdd:
        raise MeasurementError(f"clk2x still moves {STOP_LIMIT / NANOSECOND:g} ns after en falls "
                               f"({late} edges, {clock[-1]:.3f} V at the end)")
    falls = crossings(time, clock, vdd / 2, "fall")
    latency = falls[-1] - fall

    # count runts from enable
    found = find_runts(time, clock, vdd, period, enable)
    for runt in found:
        report.progress(f"{source}: runt, {runt.describe()}")
    report.progress(f"{source}: en falls at {fall / NANOSECOND:.3f} ns, last clk2x fall "
                    f"{latency / NANOSECOND:.3f} ns later, {len(found)} runts")
    return len(found), latency


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    total, failed, latencies = 0, 0, []
    for step in range(FALLS):
        try:
            runts, latency = measure_fall(report, folder, step, vdd)
            total += runts
            latencies.append(latency)
        except MeasurementError as error:
            report.error(f"stop_{step}.txt: {error}")
            failed += 1

    report.figure("stop_failed_falls", failed)
    report.figure("stop_runts", 999 if failed else total)
    if latencies:
        report.figure("stop_latency_max_ns", max(latencies) / NANOSECOND)
    else:
        report.fail("stop_latency_max_ns", 999.0, "no run stopped clk2x")
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
