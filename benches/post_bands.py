#!/usr/bin/env python3
"""Band sweep figures."""
import pathlib
import sys

# Put the project root on the path because signoff runs this file by its path.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy

from clockmeas.report import NANOSECOND, Report, load, run_folder, supply_voltage
from clockmeas.waveform import (MeasurementError, capacitance_dnl, clk1x_levels, envelope,
                                first_crossing, frequency, frequency_drift, min_swing,
                                require_settled)

BENCH = "post_bands"
SOURCE = "bands.txt"
CODES = 16
CODE_WINDOW = 3.0 * NANOSECOND
DRIFT_WINDOW = 4.0 * NANOSECOND
GLITCH = 0.5 * NANOSECOND
RATIO_LIMIT = 0.002
FREQUENCY_DRIFT_LIMIT = 0.0005
CLK2X_SWING_MIN_V = 1.0
CLK1X_SWING_MIN_V = 0.4
CLK1X_CM_LOW_V = 0.8
CLK1X_CM_HEADROOM_V = 0.1
BITS = [f"band{bit}" for bit in range(4)]
COLUMNS = ["en", *BITS, "tank_p", "tank_n", "clk2x", "clk1x_p", "clk1x_n"]


def code_segments(time, data, vdd):
    code = numpy.zeros(len(time), dtype=int)
    for bit, name in enumerate(BITS):
        code += (data[name] > vdd / 2).astype(int) << bit

    # Drop short runs, which are skew between the band inputs at a code step.
    changes = numpy.nonzero(numpy.diff(code))[0] + 1
    starts = numpy.concatenate(([0], changes))
    ends = numpy.concatenate((changes - 1, [len(time) - 1]))
    segments = {}
    for first, last in zip(starts, ends):
        if time[last] - time[first] < GLITCH:
            continue
        value = int(code[first])
        if value in segments:
            raise MeasurementError(f"code {value} is applied more than once")
        segments[value] = (time[first], time[last])
    return segments


def measure_code(report, data, vdd, code, start, stop):
    time = data["time"]
    result = {"ftank": None, "drift": None, "f2x": None, "swing": None, "clk1x": None}
    try:
        result["ftank"] = frequency(time, data["tank_p"] - data["tank_n"], 0.0, start, stop)
        _, result["drift"] = frequency_drift(time, data["tank_p"] - data["tank_n"], 0.0,
                                             start, stop)
    except MeasurementError as error:
        report.error(f"code {code} tank frequency: {error}")
    try:
        result["f2x"] = frequency(time, data["clk2x"], vdd / 2, start, stop)
    except MeasurementError as error:
        report.error(f"code {code} clk2x frequency: {error}")
    try:
        result["swing"] = min_swing(time, data["clk2x"], vdd / 2, start, stop)
    except MeasurementError as error:
        report.error(f"code {code} clk2x swing: {error}")
    try:
        result["clk1x"] = clk1x_levels(time, data["clk1x_p"], data["clk1x_n"], start, stop)
    except MeasurementError as error:
        report.error(f"code {code} clk1x levels: {error}")
    return result


def judge(result, vdd):
    if None in result.values():
        return "not measurable"
    ratio = result["f2x"] / (2 * result["ftank"])
    swing, common = result["clk1x"]
    if abs(result["drift"]) > FREQUENCY_DRIFT_LIMIT:
        return f"tank frequency drifts {result['drift'] * 100:+.3f}% across the window"
    if abs(ratio - 1) > RATIO_LIMIT:
        return f"f2x is {ratio:.5f} times twice the tank frequency"
    if result["swing"] < CLK2X_SWING_MIN_V:
        return f"clk2x swing {result['swing']:.3f} V"
    if swing < CLK1X_SWING_MIN_V:
        return f"clk1x differential swing {swing:.3f} V"
    if not CLK1X_CM_LOW_V <= common <= vdd - CLK1X_CM_HEADROOM_V:
        return f"clk1x common mode {common:.3f} V"
    return None


def print_failed(report):
    for code in range(CODES):
        report.figure(f"band_{code}_f2x_ghz", 0.0)
        report.figure(f"band_{code}_ftank_ghz", 0.0)
    report.figure("clk1x_swing_min_v", 0.0)
    report.figure("clk1x_cm_min_v", 0.0)
    report.figure("clk1x_cm_max_v", 999.0)
    report.figure("dnl_max_lsb", 999.0)
    report.figure("bands_ok", 0)


def main():
    folder = run_folder(BENCH)
    vdd = supply_voltage(BENCH)
    report = Report(BENCH)

    # load and split into codes
    try:
        data = load(report, folder, SOURCE, COLUMNS)
        time = data["time"]
        enable = first_crossing(time, data["en"], vdd / 2)
        segments = code_segments(time, data, vdd)
        if 0 not in segments:
            raise MeasurementError("code 0 is never applied")
    except MeasurementError as error:
        report.error(f"{SOURCE}: {error}")
        print_failed(report)
        return report.finish()
    report.progress(f"enable at {enable / NANOSECOND:.3f} ns, {len(segments)} codes found")

    # check settling before the sweep
    settle_end = segments[0][1]
    settled_ok = True
    try:
        if settle_end - DRIFT_WINDOW < enable:
            raise MeasurementError("code 0 settles for less than 4 ns after enable")
        centres, amplitudes = envelope(time, data["tank_p"] - data["tank_n"])
        final = require_settled(centres, amplitudes, settle_end - DRIFT_WINDOW, settle_end)
        report.progress(f"tank amplitude {final:.3f} V before the sweep")
    except MeasurementError as error:
        report.error(f"tank not settled before the sweep, every band fails: {error}")
        settled_ok = False

    # measure every code
    good = 0
    tank_frequencies = []
    clk1x_swings, clk1x_commons = [], []
    for code in range(CODES):
        if code not in segments:
            report.error(f"code {code} is never applied")
            result = {"ftank": None, "drift": None, "f2x": None, "swing": None, "clk1x": None}
        else:
            _, stop = segments[code]
            result = measure_code(report, data, vdd, code, stop - CODE_WINDOW, stop)
        report.figure(f"band_{code}_f2x_ghz", (result["f2x"] or 0.0) / 1e9)
        report.figure(f"band_{code}_ftank_ghz", (result["ftank"] or 0.0) / 1e9)
        tank_frequencies.append(result["ftank"])
        if result["clk1x"] is None:
            clk1x_swings.append(0.0)
            clk1x_commons.extend([0.0, 999.0])
        else:
            clk1x_swings.append(result["clk1x"][0])
            clk1x_commons.append(result["clk1x"][1])

        # judge the code
        problem = judge(result, vdd)
        if problem is None and not settled_ok:
            problem = "tank not settled before the sweep"
        if problem is None:
            good += 1
            report.progress(f"code {code} passes at {result['f2x'] / 1e9:.4f} GHz")
        else:
            report.progress(f"code {code} fails: {problem}")

    # judge the bank steps in tank capacitance
    try:
        dnl = capacitance_dnl([tank or 0.0 for tank in tank_frequencies])
        worst_step = int(numpy.argmax(numpy.abs(dnl)))
        report.progress(f"largest DNL {dnl[worst_step]:+.3f} LSB, code {worst_step} to "
                        f"{worst_step + 1}")
        report.figure("dnl_max_lsb", float(numpy.abs(dnl).max()))
    except MeasurementError as error:
        report.fail("dnl_max_lsb", 999.0, f"bank steps: {error}")

    report.figure("clk1x_swing_min_v", min(clk1x_swings))
    report.figure("clk1x_cm_min_v", min(clk1x_commons))
    report.figure("clk1x_cm_max_v", max(clk1x_commons))
    report.figure("bands_ok", good)
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
