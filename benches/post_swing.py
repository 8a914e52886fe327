#!/usr/bin/env python3
"""Doubled output swing figures."""
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.report import (NANOSECOND, STRESS_LIMIT_V, Report, bench_file, load, read_table,
                              run_folder, supply_voltage)
from clockmeas.waveform import (MeasurementError, cycle_swings, device_stress, envelope,
                                require_settled, require_steady_frequency)

BENCH = "post_swing"
SOURCE = "swing.txt"
COLUMNS = ["clk2x", "tank_p", "tank_n"]
STRESS_PAIRS = "stress_pairs.txt"
CYCLES = 10
SETTLE_WINDOW = 4.0 * NANOSECOND
FREQUENCY_DRIFT_LIMIT = 0.0001


def measure_stress(report, folder, data, start):
    worst = (0.0, "", "")
    pairs = bench_file(report, folder, STRESS_PAIRS)
    for name, drain, gate, source, _ in read_table(pairs, 5):
        stress = device_stress(data, drain, gate, source, start)
        if stress is None:
            raise MeasurementError(f"{STRESS_PAIRS}: nodes of {name} are not in {SOURCE}")
        for kind, value in stress.items():
            if value > worst[0]:
                worst = (value, name, kind)
    return worst


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    try:
        data = load(report, folder, SOURCE, COLUMNS)
    except MeasurementError as error:
        report.error(f"{SOURCE}: {error}")
        for name, value in (("swing_v", 0.0), ("swing_f2x_ghz", 0.0),
                            ("swing_stress_max_v", 999.0)):
            report.figure(name, value)
        return report.finish()
    time = data["time"]
    settle_start = time[-1] - SETTLE_WINDOW

    # measure the last ten cycles
    swing = None
    begins, ends, swings = cycle_swings(time, data["clk2x"], vdd / 2)
    if len(swings) < CYCLES:
        report.error(f"swing_v: {len(swings)} whole clk2x cycles, need {CYCLES}")
        report.figure("swing_f2x_ghz", 0.0)
    else:
        swing = swings[-CYCLES:].min()
        report.figure("swing_f2x_ghz", CYCLES / (ends[-1] - begins[-CYCLES]) / 1e9)
        report.progress(f"smallest clk2x swing {swing:.3f} V over the last {CYCLES} cycles")

    # check that the tank settles in amplitude and frequency
    try:
        tank = data["tank_p"] - data["tank_n"]
        centres, amplitudes = envelope(time, tank)
        amplitude = require_settled(centres, amplitudes, settle_start, time[-1])
        require_steady_frequency(time, tank, 0.0, settle_start, time[-1], FREQUENCY_DRIFT_LIMIT)
        report.progress(f"tank amplitude {amplitude:.3f} V, amplitude and frequency settled")
    except MeasurementError as error:
        report.error(f"swing_v: tank not settled: {error}")
        swing = None

    # check device stress over the settled window
    try:
        stress, device, kind = measure_stress(report, folder, data, settle_start)
        report.figure("swing_stress_max_v", stress)
        print(f"# stress_device = {device} ({kind})", file=sys.stderr, flush=True)
        if stress > STRESS_LIMIT_V:
            report.error(f"swing_stress_max_v: {stress:.3f} V on {device} exceeds "
                         f"{STRESS_LIMIT_V} V")
    except MeasurementError as error:
        report.fail("swing_stress_max_v", 999.0, str(error))

    report.figure("swing_v", 0.0 if swing is None else swing)
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
