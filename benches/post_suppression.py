#!/usr/bin/env python3
"""Fundamental rejection figures."""
import math
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.report import NANOSECOND, Report, load, run_folder
from clockmeas.waveform import (MeasurementError, envelope, frequency, rejection_db,
                                require_settled)

BENCH = "post_suppression"
SOURCE = "suppression.txt"
DOUBLER = "xdut.dbl"
COLUMNS = ["tank_p", "tank_n", "clk2x", DOUBLER]
FREQUENCY_WINDOW = 9.0 * NANOSECOND
DFT_WINDOW = 8.5 * NANOSECOND

# A dead output must not pass on numerical noise, so the second harmonic has
# to reach these amplitudes before a ratio is taken.
CLK2X_MINIMUM_V = 0.1
DOUBLER_MINIMUM_V = 0.001


def main():
    folder = run_folder(BENCH)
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

    # check that the tank settles over the DFT window
    periods = math.floor(DFT_WINDOW * fundamental)
    dft_start = time[-1] - periods / fundamental
    try:
        centres, amplitudes = envelope(time, tank)
        amplitude = require_settled(centres, amplitudes, dft_start, time[-1])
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
