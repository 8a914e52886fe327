#!/usr/bin/env python3
"""Supply current figures."""
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.report import NANOSECOND, Report, load, run_folder, supply_voltage
from clockmeas.waveform import (MeasurementError, envelope, first_crossing, require_settled,
                                require_steady_frequency, supply_current_ma)

BENCH = "post_current"
SOURCE = "current.txt"
RUNNING_WINDOW = 5.0 * NANOSECOND

# The precharge ends up to 54 ns after enable (ss_hot), and the running
# window must begin after it.
PRECHARGE_END = 54.0 * NANOSECOND
FREQUENCY_DRIFT_LIMIT = 0.0001
DISABLED_START = 1.0 * NANOSECOND
DISABLED_STOP = 2.8 * NANOSECOND
IREF_UA = 100.0


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    try:
        data = load(report, folder, SOURCE, ["en", "i(vdd)", "tank_p", "tank_n"])
        time = data["time"]
        enable = first_crossing(time, data["en"], vdd / 2)
    except MeasurementError as error:
        report.error(f"{SOURCE}: {error}")
        report.figure("idd_ma", 999.0)
        report.figure("idd_disabled_ua", 999.0)
        report.figure("idle_ua", 999.0)
        return report.finish()
    report.progress(f"enable at {enable / NANOSECOND:.3f} ns")

    # average the running draw over the last 5 ns
    try:
        start = time[-1] - RUNNING_WINDOW
        if start < enable + PRECHARGE_END:
            raise MeasurementError(f"the last 5 ns begin {(start - enable) / NANOSECOND:.3f} ns "
                                   f"after enable, before the precharge ends at "
                                   f"{PRECHARGE_END / NANOSECOND:g} ns at the latest")

        # check that the tank has settled in amplitude and frequency
        tank = data["tank_p"] - data["tank_n"]
        centres, amplitudes = envelope(time, tank)
        amplitude = require_settled(centres, amplitudes, start, time[-1])
        require_steady_frequency(time, tank, 0.0, start, time[-1], FREQUENCY_DRIFT_LIMIT,
                                 minimum_cycles=3)
        report.progress(f"tank amplitude {amplitude:.3f} V, amplitude and frequency settled")

        draw = supply_current_ma(time, data["i(vdd)"], start, time[-1])

        # A negative draw means the source is reversed, which would pass any limit.
        if draw <= 0:
            raise MeasurementError(f"supply sinks {-draw:.4g} mA, check the source orientation")
        report.figure("idd_ma", draw)
    except MeasurementError as error:
        report.fail("idd_ma", 999.0, str(error))

    # average the draw while disabled
    try:
        if enable < DISABLED_STOP:
            raise MeasurementError(f"enable at {enable / NANOSECOND:.3f} ns falls inside "
                                   "the disabled window")
        draw = supply_current_ma(time, data["i(vdd)"], DISABLED_START, DISABLED_STOP)
        report.figure("idd_disabled_ua", draw * 1e3)

        # take off the reference current, which the bench sinks through the bias diode
        report.figure("idle_ua", draw * 1e3 - IREF_UA)
    except MeasurementError as error:
        report.fail("idd_disabled_ua", 999.0, str(error))
        report.figure("idle_ua", 999.0)
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
