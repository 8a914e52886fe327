#!/usr/bin/env python3
"""Restart figures."""
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy

from clockmeas.report import NANOSECOND, Report, load, run_folder, supply_voltage
from clockmeas.waveform import (MeasurementError, count_runts, crossings, envelope, frequency,
                                require_settled, settled, t90, worst)

BENCH = "post_restart"
SOURCE = "restart.txt"
BAND_PINS = ("band0", "band1", "band2", "band3")
DISABLES_NS = (5, 30, 100)
DISABLE_TOLERANCE = 2.0 * NANOSECOND
FINAL_WINDOW = 5.0 * NANOSECOND
DRIFT_LIMIT = 0.01

# The amplitude from 15 to 10 ns before a window's end must not lie more than
# 1% below its final amplitude, so a window cut while the tank still rises
# gives no final amplitude.
EARLY_WINDOW = (15.0 * NANOSECOND, 10.0 * NANOSECOND)

# The run starts from a 1 mV kick, so a dead circuit still shows a small
# envelope. Below this amplitude the window counts as not oscillating.
MINIMUM_AMPLITUDE_V = 0.1


def count_window_runts(time, clk2x, vdd, period, start, stop):
    keep = time <= stop
    return count_runts(time[keep], clk2x[keep], vdd, period, start)


def enable_windows(time, en, vdd):
    rises = crossings(time, en, vdd / 2, "rise")
    falls = crossings(time, en, vdd / 2, "fall")
    if len(rises) != len(DISABLES_NS) + 1 or len(falls) != len(DISABLES_NS):
        raise MeasurementError(f"en rises {len(rises)} and falls {len(falls)} times, "
                               f"expected {len(DISABLES_NS) + 1} and {len(DISABLES_NS)}")
    if not numpy.all(rises[:-1] < falls) or not numpy.all(falls < rises[1:]):
        raise MeasurementError("en edges do not alternate")

    # pair each re-enable with the disable before it
    windows = []
    for index, nominal in enumerate(DISABLES_NS):
        length = rises[index + 1] - falls[index]
        if abs(length - nominal * NANOSECOND) > DISABLE_TOLERANCE:
            raise MeasurementError(f"disable {index + 1} lasts {length / NANOSECOND:.2f} ns, "
                                   f"expected {nominal} ns")
        stop = falls[index + 1] if index + 1 < len(falls) else time[-1]
        windows.append((nominal, rises[index + 1], stop))
    return (rises[0], falls[0]), windows


def window_amplitude(time, tank, start, stop):
    keep = (time >= start) & (time <= stop)
    centres, amplitudes = envelope(time[keep], tank[keep])
    final = require_settled(centres, amplitudes, stop - FINAL_WINDOW, stop, DRIFT_LIMIT)
    early, _ = settled(centres, amplitudes, stop - EARLY_WINDOW[0], stop - EARLY_WINDOW[1])
    if early < (1 - DRIFT_LIMIT) * final:
        raise MeasurementError(f"amplitude {early:.4f} V 15 ns before the window's end against "
                               f"{final:.4f} V at its end, still rising")
    if final < MINIMUM_AMPLITUDE_V:
        raise MeasurementError(f"final amplitude {final:.4f} V, no oscillation")
    return centres, amplitudes, final


def measure_restart(report, data, vdd, code, nominal, enable, stop):
    time = data["time"]
    tank = data["tank_p"] - data["tank_n"]
    label = f"code {code}, {nominal} ns off"

    # measure the start-up from the re-enable
    rise = None
    try:
        centres, amplitudes, final = window_amplitude(time, tank, enable, stop)
        rise = t90(centres, amplitudes, final, enable)
        report.progress(f"{label}: final amplitude {final:.4f} V, "
                        f"t90 {rise / NANOSECOND:.2f} ns")
    except MeasurementError as error:
        report.error(f"restart_code{code}_off{nominal}_t90_ns: {label}: {error}")

    # count clk2x runts from the re-enable to the end of the window
    runts = None
    try:
        tank_frequency = frequency(time, tank, 0.0, stop - FINAL_WINDOW, stop)
        runts = count_window_runts(time, data["clk2x"], vdd, 1 / (2 * tank_frequency),
                                   enable, stop)
        report.progress(f"{label}: {runts} runt clk2x pulses")
    except MeasurementError as error:
        report.error(f"restart_code{code}_off{nominal}_runts: {label}: {error}")
    return rise, runts


def read_code(data, vdd):
    """The band code from the band pins, each held at a rail for the whole run."""
    code = 0
    for bit, pin in enumerate(BAND_PINS):
        level = data[pin]
        if numpy.ptp(level) > 0.1 * vdd:
            raise MeasurementError(f"{pin} moves by {numpy.ptp(level):.3f} V during the run")
        mean = float(numpy.mean(level))
        if 0.1 * vdd < mean < 0.9 * vdd:
            raise MeasurementError(f"{pin} sits at {mean:.3f} V, between the rails")
        code += (mean > vdd / 2) << bit
    return code


def measure_code(report, data, code, vdd):
    time = data["time"]
    (first_on, first_off), windows = enable_windows(time, data["en"], vdd)
    report.progress(f"{SOURCE}: code {code}, first enable at {first_on / NANOSECOND:.3f} ns, "
                    f"first disable at {first_off / NANOSECOND:.3f} ns")

    # check that the first enable settled before the first disable
    try:
        _, _, final = window_amplitude(time, data["tank_p"] - data["tank_n"], first_on,
                                       first_off)
        report.progress(f"{SOURCE}: settled at {final:.4f} V before the first disable")
    except MeasurementError as error:
        report.error(f"{SOURCE}: not settled before the first disable: {error}")

    results = {}
    for nominal, enable, stop in windows:
        results[nominal] = measure_restart(report, data, vdd, code, nominal, enable, stop)
    return results


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    # read the run and its code
    results = {}
    try:
        data = load(report, folder, SOURCE, ["en", "tank_p", "tank_n", "clk2x", *BAND_PINS])
        code = read_code(data, vdd)
        results = measure_code(report, data, code, vdd)
    except MeasurementError as error:
        report.error(f"{SOURCE}: {error}")

    # measure each re-enable
    rises, runt_counts = [], []
    for nominal in DISABLES_NS:
        rise, runts = results.get(nominal, (None, None))
        rise = 999.0 if rise is None else rise / NANOSECOND
        runts = 999 if runts is None else runts
        if results:
            report.figure(f"restart_code{code}_off{nominal}_t90_ns", rise)
            report.figure(f"restart_code{code}_off{nominal}_runts", runts)
        rises.append(rise)
        runt_counts.append(runts)

    report.figure("restart_startup_ns", worst(rises, "max"))
    report.figure("restart_runts", int(worst(runt_counts, "max")))
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
