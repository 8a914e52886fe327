#!/usr/bin/env python3
"""Start-up time figures."""
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.report import NANOSECOND, Report, load, run_folder, supply_voltage
from clockmeas.waveform import (MeasurementError, envelope, find_runts, first_crossing,
                                first_valid_cycle, frequency, require_settled, settled, t90,
                                worst)

BENCH = "post_startup"
CODES = (0, 15)
FINAL_WINDOW = 5.0 * NANOSECOND
CLOCK_SWING_V = 1.0
DRIFT_LIMIT = 0.01
PERIOD_TOLERANCE = 0.05

# The final amplitude comes from the last 5 ns of the same run, and the window
# from 35 to 30 ns before the end must not lie more than 1% below it, so a run
# still rising slowly gives no final amplitude. A run still falling slowly
# is kept, because a final amplitude taken too high only delays t90.
EARLY_WINDOW = (35.0 * NANOSECOND, 30.0 * NANOSECOND)

# The run starts from a 1 mV kick, so a dead circuit still shows a small
# envelope. Below this amplitude the run counts as not oscillating.
MINIMUM_AMPLITUDE_V = 0.1


def final_amplitude(report, source, time, centres, amplitudes):
    final = require_settled(centres, amplitudes, time[-1] - FINAL_WINDOW, time[-1])
    early, _ = settled(centres, amplitudes, time[-1] - EARLY_WINDOW[0],
                       time[-1] - EARLY_WINDOW[1])
    if early < (1 - DRIFT_LIMIT) * final:
        raise MeasurementError(f"amplitude {early:.4f} V 30 ns before the end against "
                               f"{final:.4f} V at the end, still rising")
    if early > (1 + DRIFT_LIMIT) * final:
        report.progress(f"{source}: amplitude {early:.4f} V 30 ns before the end, still falling")
    report.progress(f"{source}: final amplitude {final:.4f} V")
    return final


def startup_times(report, folder, code, vdd):
    source = f"startup_code{code}.txt"
    data = load(report, folder, source, ["en", "tank_p", "tank_n", "clk2x"])
    time = data["time"]
    enable = first_crossing(time, data["en"], vdd / 2)
    report.progress(f"{source}: enable at {enable / NANOSECOND:.3f} ns")

    # take the final amplitude from the end of the run
    final = None
    try:
        centres, amplitudes = envelope(time, data["tank_p"] - data["tank_n"])
        final = final_amplitude(report, source, time, centres, amplitudes)
    except MeasurementError as error:
        report.error(f"final_amplitude_code{code}_v: {source}: {error}")
    report.figure(f"final_amplitude_code{code}_v", 0.0 if final is None else final)

    # find the first of an unbroken run of full-swing cycles at twice the tank frequency
    # A cycle counts only at the doubled tank frequency of the settled run, so
    # a clock buffer that toggles on its own while the tank is still never counts.
    clock_valid = None
    runts = None
    try:
        centres, amplitudes = envelope(time, data["tank_p"] - data["tank_n"])
        own, _ = settled(centres, amplitudes, time[-1] - FINAL_WINDOW, time[-1])
        if own < MINIMUM_AMPLITUDE_V:
            raise MeasurementError(f"the tank does not oscillate ({own:.4f} V at the end)")
        tank = frequency(time, data["tank_p"] - data["tank_n"], 0.0,
                         time[-1] - FINAL_WINDOW, time[-1])

        # count partial and short clk2x pulses since enable
        found = find_runts(time, data["clk2x"], vdd, 1 / (2 * tank), enable)
        for runt in found:
            report.progress(f"{source}: runt, {runt.describe()}")
        runts = len(found)
        report.progress(f"{source}: {runts} runt clk2x pulses")
        cycle = first_valid_cycle(time, data["clk2x"], vdd / 2, CLOCK_SWING_V, enable,
                                  sustained=True, period=1 / (2 * tank),
                                  tolerance=PERIOD_TOLERANCE)
        if cycle is None:
            raise MeasurementError(f"no unbroken run of clk2x cycles of {CLOCK_SWING_V:g} V "
                                   f"at {2 * tank / 1e9:.4g} GHz to the end")
        clock_valid = cycle - enable
    except MeasurementError as error:
        report.error(f"clock_valid_code{code}_ns: {source}: {error}")
        if runts is None:
            report.error(f"runt_pulses_code{code}: {source}: {error}")

    # measure the time to 90% of the final amplitude
    rise = None
    try:
        if final is None:
            raise MeasurementError("no final amplitude")
        if final < MINIMUM_AMPLITUDE_V:
            raise MeasurementError(f"final amplitude {final:.4f} V, no oscillation")
        rise = t90(centres, amplitudes, final, enable)
    except MeasurementError as error:
        report.error(f"t90_code{code}_ns: {source}: {error}")
    return rise, clock_valid, runts


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    rises, clocks, runt_counts = [], [], []
    for code in CODES:
        # measure start-up from enable
        try:
            rise, clock_valid, runts = startup_times(report, folder, code, vdd)
        except MeasurementError as error:
            report.error(f"startup_code{code}.txt: {error}")
            report.figure(f"final_amplitude_code{code}_v", 0.0)
            rise, clock_valid, runts = None, None, None
        rise = 999.0 if rise is None else rise / NANOSECOND
        clock_valid = 999.0 if clock_valid is None else clock_valid / NANOSECOND
        report.figure(f"t90_code{code}_ns", rise)
        report.figure(f"clock_valid_code{code}_ns", clock_valid)
        runts = 999 if runts is None else runts
        report.figure(f"runt_pulses_code{code}", runts)
        rises.append(rise)
        clocks.append(clock_valid)
        runt_counts.append(runts)

    report.figure("t90_ns", worst(rises, "max"))
    report.figure("clock_valid_ns", worst(clocks, "max"))
    report.figure("runt_pulses", int(worst(runt_counts, "max")))
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
