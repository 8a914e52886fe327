#!/usr/bin/env python3
"""Stop runt figures."""
import pathlib
import sys

import numpy

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.report import NANOSECOND, Report, load, run_folder, supply_voltage
from clockmeas.waveform import MeasurementError, crossings, find_runts, frequency, transitions

BENCH = "post_stop"
SOURCE = "stop.txt"
FALLS = 21
RUNNING_WINDOW = 1.0 * NANOSECOND

# clk2x must be still this long after en falls, and stay still until en rises
# again. The stop passes the retiming, about 2.5 ns at ss_cold.
STOP_LIMIT = 3.5 * NANOSECOND


def check_fall(time, clock, vdd, period, enable, fall, end):
    # check that clk2x runs before en falls
    rises = crossings(time, clock, vdd / 2, "rise")
    running = len(rises[(rises > fall - RUNNING_WINDOW) & (rises < fall)])
    expected = int(RUNNING_WINDOW / period)
    if running < expected - 1:
        raise MeasurementError(f"{running} clk2x cycles in the ns before en falls "
                               f"against {expected}")

    # check that clk2x stops and stays low until en rises again
    if end < fall + 2 * STOP_LIMIT:
        raise MeasurementError(f"en stays low only {(end - fall) / NANOSECOND:.3g} ns")
    late = transitions(time, clock, vdd / 2, fall + STOP_LIMIT, end)
    level = float(numpy.interp(end, time, clock))
    if late or level > 0.1 * vdd:
        raise MeasurementError(f"clk2x still moves {STOP_LIMIT / NANOSECOND:g} ns after en falls "
                               f"({late} edges, {level:.3f} V when en rises)")
    falls = crossings(time, clock, vdd / 2, "fall")
    stopped = falls[(falls > fall) & (falls < end)]
    if not len(stopped):
        raise MeasurementError("clk2x does not fall after en falls")
    latency = stopped[-1] - fall

    # count runts from this enable to the next
    keep = (time >= enable) & (time <= end)
    found = find_runts(time[keep], clock[keep], vdd, period, enable)
    return found, latency


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    # read the run
    try:
        data = load(report, folder, SOURCE, ["en", "dbl", "clk2x"])
        time, clock = data["time"], data["clk2x"]
        enables = crossings(time, data["en"], vdd / 2, "rise")
        en_falls = crossings(time, data["en"], vdd / 2, "fall")
        if len(enables) < FALLS or len(en_falls) < FALLS:
            raise MeasurementError(f"en rises {len(enables)} and falls {len(en_falls)} times "
                                   f"against {FALLS}")
        if not numpy.all(enables[:FALLS] < en_falls[:FALLS]):
            raise MeasurementError("en edges do not alternate")
        period = 1 / frequency(time, data["dbl"], vdd, enables[0], time[-1])
    except MeasurementError as error:
        report.error(f"{SOURCE}: {error}")
        report.figure("stop_failed_falls", FALLS)
        report.figure("stop_runts", 999)
        report.fail("stop_latency_max_ns", 999.0, "no run stopped clk2x")
        return report.finish()
    report.progress(f"{FALLS} falls of en, dbl period {period * 1e12:.1f} ps")

    # check every stop
    total, failed, latencies = 0, 0, []
    for index in range(FALLS):
        enable, fall = enables[index], en_falls[index]
        end = enables[index + 1] if index + 1 < len(enables) else time[-1]
        phase = (fall - en_falls[0]) % period
        try:
            found, latency = check_fall(time, clock, vdd, period, enable, fall, end)
        except MeasurementError as error:
            report.error(f"stop {index} at {fall / NANOSECOND:.3f} ns: {error}")
            failed += 1
            continue
        for runt in found:
            report.progress(f"stop {index}: runt, {runt.describe()}")
        report.progress(f"stop {index}: en falls at {fall / NANOSECOND:.3f} ns "
                        f"(phase {phase * 1e12:.0f} ps), last clk2x fall "
                        f"{latency / NANOSECOND:.3f} ns later, {len(found)} runts")
        total += len(found)
        latencies.append(latency)

    report.figure("stop_failed_falls", failed)
    report.figure("stop_runts", 999 if failed else total)
    if latencies:
        report.figure("stop_latency_max_ns", max(latencies) / NANOSECOND)
    else:
        report.fail("stop_latency_max_ns", 999.0, "no run stopped clk2x")
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
