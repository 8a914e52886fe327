#!/usr/bin/env python3
"""Fundamental rejection figures."""
import math
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy

from clockmeas.report import NANOSECOND, Report, load, run_folder, supply_voltage
from clockmeas.waveform import (MeasurementError, envelope, first_crossing, frequency,
                                rejection_db, require_settled, require_steady_frequency)

BENCH = "post_suppression"
SOURCE = "suppression.txt"
DOUBLER = "xdut.dbl"
BITS = [f"band{bit}" for bit in range(4)]
COLUMNS = ["tank_p", "tank_n", "clk2x", DOUBLER, "en", *BITS]
FREQUENCY_WINDOW = 9.0 * NANOSECOND
DFT_WINDOW = 8.5 * NANOSECOND
SEARCH_WINDOW = 3.0 * NANOSECOND
GLITCH = 0.5 * NANOSECOND

# The precharge ends up to 54 ns after enable (ss_hot). The first code is
# measured once it has ended, with the tuning run's drift limit. Every later
# window, the DFT window among them, follows a code step and takes the bands
# run's limit.
PRECHARGE_END = 54.0 * NANOSECOND
FIRST_DRIFT_LIMIT = 0.0001
STEP_DRIFT_LIMIT = 0.0005

# A dead output must not pass on numerical noise, so the second harmonic has
# to reach these amplitudes before a ratio is taken.
CLK2X_MINIMUM_V = 0.1
DOUBLER_MINIMUM_V = 0.001


def code_changes(time, data, vdd):
    code = numpy.zeros(len(time), dtype=int)
    for bit, name in enumerate(BITS):
        code += (data[name] > vdd / 2).astype(int) << bit

    # Drop short runs, which are skew between the band inputs at a code step.
    changes = numpy.nonzero(numpy.diff(code))[0] + 1
    starts = numpy.concatenate(([0], changes))
    ends = numpy.concatenate((changes, [len(time) - 1]))
    keep = (time[ends] - time[starts] >= GLITCH) | (ends == len(time) - 1)
    segments = []
    for start, end in zip(starts[keep], ends[keep]):
        if segments and segments[-1][0] == code[start]:
            continue
        segments.append((int(code[start]), time[start]))
    return segments


def check_search(report, time, tank, enable, segments):
    centres, amplitudes = envelope(time, tank)
    for index, (code, _) in enumerate(segments[:-1]):
        stop = segments[index + 1][1]
        start = stop - SEARCH_WINDOW
        first = index == 0
        if first and start < enable + PRECHARGE_END:
            raise MeasurementError(
                f"code {code}: the search window begins {(start - enable) / NANOSECOND:.2f} ns "
                f"after enable, inside the precharge")
        limit = FIRST_DRIFT_LIMIT if first else STEP_DRIFT_LIMIT
        try:
            amplitude = require_settled(centres, amplitudes, start, stop)
            require_steady_frequency(time, tank, 0.0, start, stop, limit, minimum_cycles=3)
        except MeasurementError as error:
            raise MeasurementError(f"code {code}: {error}") from error
        report.progress(f"code {code} from {start / NANOSECOND:.2f} to {stop / NANOSECOND:.2f} ns: "
                        f"amplitude {amplitude:.3f} V, amplitude and frequency settled")


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    # measure the tank
    try:
        data = load(report, folder, SOURCE, COLUMNS)
        time = data["time"]
        start = time[-1] - FREQUENCY_WINDOW
        tank = data["tank_p"] - data["tank_n"]
        fundamental = frequency(time, tank, 0.0, start, time[-1])
    except MeasurementError as error:
        report.error(f"{SOURCE}: {error}")
        for name, value in (("f2x_ghz", 0.0), ("rejection_db", -999.0),
                            ("rejection_dbl_db", -999.0)):
            report.figure(name, value)
        return report.finish()
    report.figure("f2x_ghz", 2 * fundamental / 1e9)

    # check every search window and then the DFT window
    periods = math.floor(DFT_WINDOW * fundamental)
    dft_start = time[-1] - periods / fundamental
    try:
        enable = first_crossing(time, data["en"], vdd / 2)
        segments = code_changes(time, data, vdd)
        if len(segments) < 3:
            raise MeasurementError(f"{len(segments)} codes in the run, the search needs 3 at least")
        check_search(report, time, tank, enable, segments)
        if dft_start < segments[-1][1]:
            raise MeasurementError("the DFT window begins before the last code step")
        centres, amplitudes = envelope(time, tank)
        amplitude = require_settled(centres, amplitudes, dft_start, time[-1])
        require_steady_frequency(time, tank, 0.0, dft_start, time[-1], STEP_DRIFT_LIMIT)
        report.progress(f"tank at {fundamental / 1e9:.4f} GHz, {amplitude:.3f} V, settled")
    except MeasurementError as error:
        report.error(f"tank not settled: {error}")
        report.figure("rejection_db", -999.0)
        report.figure("rejection_dbl_db", -999.0)
        return report.finish()

    # take the DFT over whole fundamental periods at the end
    report.progress(f"DFT over {periods} periods from {dft_start / NANOSECOND:.3f} ns")
    for name, column, minimum in (("rejection_db", "clk2x", CLK2X_MINIMUM_V),
                                  ("rejection_dbl_db", DOUBLER, DOUBLER_MINIMUM_V)):
        try:
            value = rejection_db(time, data[column], fundamental, dft_start, periods, minimum)
            report.figure(name, value)
        except MeasurementError as error:
            report.fail(name, -999.0, f"{column}: {error}")
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
