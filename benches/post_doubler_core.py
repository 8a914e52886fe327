#!/usr/bin/env python3
"""Second harmonic of the doubler core alone."""
import math
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.report import NANOSECOND, Report, load, run_folder
from clockmeas.waveform import MeasurementError, frequency, harmonics, time_average

BENCH = "post_doubler_core"
SOURCE = "doubler_core_alone.txt"
COLUMNS = ["inp", "inn", "dbl", "doubler_tail"]
FREQUENCY_WINDOW = 9.0 * NANOSECOND
DFT_WINDOW = 8.0 * NANOSECOND

# The second harmonic must agree within 1% between the last two windows.
DRIFT_LIMIT = 0.01

# A dead output must not pass on numerical noise, so the second harmonic has
# to reach this amplitude before a ratio is taken.
DOUBLER_MINIMUM_V = 0.001


def fail_all(report, reason):
    report.error(reason)
    for name in ("dbl_h2_v", "dbl_h1_v"):
        report.figure(name, 0.0)
    report.figure("dbl_rejection_db", -999.0)
    return report.finish()


def main():
    folder = run_folder(BENCH)
    report = Report(BENCH)

    # measure the drive
    try:
        data = load(report, folder, SOURCE, COLUMNS)
        time = data["time"]
        drive = data["inp"] - data["inn"]
        fundamental = frequency(time, drive, 0.0, time[-1] - FREQUENCY_WINDOW, time[-1])
    except MeasurementError as error:
        return fail_all(report, f"{SOURCE}: {error}")
    report.progress(f"drive at {fundamental / 1e9:.4f} GHz")

    # take the DFT over whole periods in the last two windows
    periods = math.floor(DFT_WINDOW * fundamental)
    length = periods / fundamental
    try:
        early = harmonics(time, data["dbl"], fundamental, time[-1] - 2 * length, periods)
        late = harmonics(time, data["dbl"], fundamental, time[-1] - length, periods)
        tail_v = time_average(time, data["doubler_tail"], time[-1] - length, time[-1])
    except MeasurementError as error:
        return fail_all(report, f"dbl: {error}")
    first, second = late
    report.progress(f"DFT over {periods} periods, second harmonic {early[1]:.4f} V then {second:.4f} V")

    # fail an output that is still moving or dead
    if not second > DOUBLER_MINIMUM_V:
        return fail_all(report, f"second harmonic of {second:.3g} V is not above {DOUBLER_MINIMUM_V:g} V")
    drift = abs(second - early[1]) / second
    if drift > DRIFT_LIMIT:
        return fail_all(report, f"second harmonic moved {drift * 100:.2f}% between windows, "
                                f"limit {DRIFT_LIMIT * 100:g}%")
    report.figure("dbl_h2_v", second)
    report.figure("dbl_h1_v", first)
    if first > 0:
        report.figure("dbl_rejection_db", 20 * math.log10(second / first))
    else:
        report.fail("dbl_rejection_db", -999.0, "no fundamental content")
    report.figure("doubler_tail_v", tail_v)
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
