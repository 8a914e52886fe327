#!/usr/bin/env python3
"""Idle clock buffer figures."""
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.report import NANOSECOND, Report, load, run_folder, supply_voltage
from clockmeas.waveform import MeasurementError, first_crossing, time_average, transitions

BENCH = "post_idle"
SOURCE = "idle.txt"

# Leave the enable transient and the Schmitt trigger's reset out of the noise window.
NOISE_START = 10.0 * NANOSECOND


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    try:
        data = load(report, folder, SOURCE, ["en", "clk2x", "xdut.xbuffer.first"])
        time = data["time"]
        enable = first_crossing(time, data["en"], vdd / 2)
    except MeasurementError as error:
        report.error(f"{SOURCE}: {error}")
        report.figure("idle_transitions", 999)
        report.figure("idle_clk2x_peak_v", 999.0)
        report.figure("first_noise_mv", 0.0)
        return report.finish()
    report.progress(f"enable at {enable / NANOSECOND:.3f} ns")

    # count clk2x edges and its highest point after enable
    clock = data["clk2x"]
    after = time >= enable
    count = transitions(time, clock, vdd / 2, start=enable)
    report.progress(f"{count} clk2x transitions in {(time[-1] - enable) / NANOSECOND:.4g} ns")
    report.figure("idle_transitions", count)
    report.figure("idle_clk2x_peak_v", float(clock[after].max()))

    # measure the noise that reaches the front output
    try:
        first = data["xdut.xbuffer.first"]
        if time[-1] - NOISE_START < 10 * NANOSECOND:
            raise MeasurementError(f"the run ends at {time[-1] / NANOSECOND:.4g} ns, "
                                   "too short for a 10 ns noise window")
        mean = time_average(time, first, NOISE_START, time[-1])
        power = time_average(time, (first - mean) ** 2, NOISE_START, time[-1])
        report.figure("first_noise_mv", 1e3 * power ** 0.5)
    except MeasurementError as error:
        report.fail("first_noise_mv", 0.0, str(error))
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
