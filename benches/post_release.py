#!/usr/bin/env python3
"""Release runt figures."""
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.report import NANOSECOND, Report, load, run_folder, supply_voltage
from clockmeas.waveform import (MeasurementError, crossings, find_runts, first_crossing,
                                frequency, transitions)

BENCH = "post_release"
SOURCE = "release.txt"
ARRIVALS = 21
RUNNING_WINDOW = 0.5 * NANOSECOND

# clk2x must start this soon after each release rises and stop this soon
# after it falls. The retiming took up to 2.5 and 3.2 ns at ss_cold.
START_LIMIT = 3.5 * NANOSECOND
STOP_LIMIT = 4.0 * NANOSECOND


def check_arrival(time, clock, vdd, period, arrival, fall, next_arrival):
    rises = crossings(time, clock, vdd / 2, "rise")
    started = rises[(rises > arrival) & (rises < fall)]
    if not len(started) or started[0] - arrival > START_LIMIT:
        raise MeasurementError(f"clk2x does not start within {START_LIMIT / NANOSECOND:g} ns")
    running = len(rises[(rises > fall - RUNNING_WINDOW) & (rises < fall)])
    expected = int(RUNNING_WINDOW / period)
    if running < expected - 1:
        raise MeasurementError(f"{running} clk2x cycles in the last {RUNNING_WINDOW / NANOSECOND:g} ns "
                               f"of the release against {expected}")
    falls = crossings(time, clock, vdd / 2, "fall")
    stopped = falls[(falls > fall) & (falls < next_arrival)]
    if not len(stopped):
        raise MeasurementError("clk2x does not stop after the release falls")
    late = transitions(time, clock, vdd / 2, fall + STOP_LIMIT, next_arrival)
    if late:
        raise MeasurementError(f"{late} clk2x edges more than {STOP_LIMIT / NANOSECOND:g} ns "
                               "after the release falls")
    return started[0] - arrival, stopped[-1] - fall


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    # read the run
    try:
        data = load(report, folder, SOURCE, ["en", "release", "dbl", "clk2x"])
        time, clock = data["time"], data["clk2x"]
        enable = first_crossing(time, data["en"], vdd / 2)
        arrivals = crossings(time, data["release"], vdd / 2, "rise")
        release_falls = crossings(time, data["release"], vdd / 2, "fall")
        period = 1 / frequency(time, data["dbl"], vdd, enable, time[-1])
        if len(arrivals) < ARRIVALS or len(release_falls) < ARRIVALS:
            raise MeasurementError(f"{len(arrivals)} release pulses against {ARRIVALS}")
    except MeasurementError as error:
        report.error(f"{SOURCE}: {error}")
        report.figure("release_runts", 999)
        report.figure("release_failed_arrivals", ARRIVALS)
        return report.finish()
    report.progress(f"enable at {enable / NANOSECOND:.3f} ns, dbl period {period * 1e12:.1f} ps")

    # check that clk2x stays low until the first release
    early = transitions(time, clock, vdd / 2, enable, arrivals[0])
    if early:
        report.error(f"{SOURCE}: {early} clk2x edges before the first release")

    # check every release and stop
    failed, starts, stops = 0, [], []
    ends = list(arrivals[1:ARRIVALS + 1])
    if len(ends) < ARRIVALS:
        ends.append(time[-1])
    for index in range(ARRIVALS):
        arrival, fall = arrivals[index], release_falls[index]
        phase = (arrival - arrivals[0]) % period
        try:
            start, stop = check_arrival(time, clock, vdd, period, arrival, fall, ends[index])
            starts.append(start)
            stops.append(stop)
            report.progress(f"release {index} at {arrival / NANOSECOND:.3f} ns "
                            f"(phase {phase * 1e12:.0f} ps): clk2x starts "
                            f"{start / NANOSECOND:.3f} ns later, stops {stop / NANOSECOND:.3f} ns "
                            "after the release falls")
        except MeasurementError as error:
            report.error(f"release {index} at {arrival / NANOSECOND:.3f} ns: {error}")
            failed += 1

    # count runts from enable
    found = find_runts(time, clock, vdd, period, enable)
    for runt in found:
        report.progress(f"runt, {runt.describe()}")
    report.progress(f"{len(found)} runts over {ARRIVALS} releases")

    report.figure("release_failed_arrivals", failed)
    report.figure("release_runts", 999 if failed or early else len(found))
    if starts:
        report.figure("release_latency_max_ns", max(starts) / NANOSECOND)
        report.figure("release_stop_latency_max_ns", max(stops) / NANOSECOND)
    else:
        report.fail("release_latency_max_ns", 999.0, "no release started clk2x")
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
