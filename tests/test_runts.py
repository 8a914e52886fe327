"""Runt count tests."""
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.waveform import MeasurementError, count_runts, find_runts, read_wrdata

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "runts"
PS = 1e-12
NS = 1e-9
VDD = 1.62
PERIOD = 200 * PS
EDGE = 20 * PS


def uneven_time(stop, step=1 * PS, seed=5):
    # jitter each step between half and one and a half nominal steps
    generator = numpy.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.append(time[time < stop - 0.1 * step], stop)


def clock(time, pulses, low=0.0):
    # pulses are (start, width at half height, top) with 20 ps linear edges
    corners = [(0.0, low)]
    for begin, width, top in pulses:
        corners += [(begin, low), (begin + EDGE, top), (begin + width, top),
                    (begin + width + EDGE, low)]
    corners.append((time[-1], low))
    times, levels = zip(*corners)
    return numpy.interp(time, times, levels)


def clean_pulses(count, start=1 * NS, width=0.5 * PERIOD):
    return [(start + index * PERIOD, width, VDD) for index in range(count)]


def test_clean_clock_has_no_runts():
    time = uneven_time(4 * NS)
    signal = clock(time, clean_pulses(12))
    assert count_runts(time, signal, VDD, PERIOD, 0.5 * NS) == 0


def test_one_partial_pulse_counts_once():
    time = uneven_time(4 * NS)
    pulses = clean_pulses(12)
    pulses[5] = (pulses[5][0], 80 * PS, 0.80)
    signal = clock(time, pulses)
    runts = find_runts(time, signal, VDD, PERIOD, 0.5 * NS)
    assert len(runts) == 1
    assert runts[0].kind == "partial high"
    assert runts[0].value == pytest.approx(0.80, abs=1e-3)
    assert pulses[5][0] < runts[0].time < pulses[5][0] + EDGE
    assert count_runts(time, signal, VDD, PERIOD, 0.5 * NS) == 1


def test_short_full_swing_pulse_counts_once():
    time = uneven_time(4 * NS)
    pulses = clean_pulses(12)
    pulses[3] = (pulses[3][0], 0.3 * PERIOD, VDD)
    signal = clock(time, pulses)
    runts = find_runts(time, signal, VDD, PERIOD, 0.5 * NS)
    assert [runt.kind for runt in runts] == ["short high"]
    assert runts[0].value == pytest.approx(0.3 * PERIOD, abs=2 * PS)


def test_short_low_phase_counts_as_low():
    time = uneven_time(4 * NS)
    pulses = clean_pulses(12)
    pulses[4] = (pulses[4][0], 0.8 * PERIOD, VDD)
    signal = clock(time, pulses)
    runts = find_runts(time, signal, VDD, PERIOD, 0.5 * NS)
    assert [runt.kind for runt in runts] == ["short low"]
    assert runts[0].value == pytest.approx(0.2 * PERIOD, abs=2 * PS)


def test_partial_dip_in_a_high_phase():
    time = uneven_time(4 * NS)
    signal = clock(time, clean_pulses(12))
    dip = (time > 2 * NS + 40 * PS) & (time < 2 * NS + 70 * PS)
    signal[dip] = 0.9
    runts = find_runts(time, signal, VDD, PERIOD, 0.5 * NS)
    assert [runt.kind for runt in runts] == ["partial low"]
    assert runts[0].value == pytest.approx(0.9)


def test_period_error_of_two_changes_the_count():
    time = uneven_time(4 * NS)
    pulses = clean_pulses(12)
    pulses[6] = (pulses[6][0], 0.3 * PERIOD, VDD)
    signal = clock(time, pulses)
    assert count_runts(time, signal, VDD, PERIOD, 0.5 * NS) == 1
    assert count_runts(time, signal, VDD, PERIOD / 2, 0.5 * NS) == 0

    # every high and low phase but the clipped pulse's is 0.5 of the period
    assert count_runts(time, signal, VDD, 2 * PERIOD, 0.5 * NS) == 23


@pytest.mark.parametrize("top, expected", [
    (0.07 * VDD, 0), (0.15 * VDD, 1), (0.45 * VDD, 1), (0.85 * VDD, 1), (0.95 * VDD, 0)])
def test_thresholds_at_ten_and_ninety_percent(top, expected):
    time = uneven_time(2 * NS)
    signal = clock(time, [(1 * NS, 0.5 * PERIOD, top)])
    assert count_runts(time, signal, VDD, PERIOD, 0.5 * NS) == expected


def test_supply_error_of_two_changes_the_count():
    time = uneven_time(4 * NS)
    signal = clock(time, clean_pulses(12))
    assert count_runts(time, signal, VDD, PERIOD, 0.5 * NS) == 0
    assert count_runts(time, signal, 2 * VDD, PERIOD, 0.5 * NS) == 12
    signal = clock(time, [(1 * NS, 100 * PS, 0.80)])
    assert count_runts(time, signal, VDD, PERIOD, 0.5 * NS) == 1
    assert count_runts(time, signal, VDD / 2, PERIOD, 0.5 * NS) == 0


def test_runts_before_the_start_do_not_count():
    time = uneven_time(4 * NS)
    pulses = clean_pulses(12)
    pulses[1] = (pulses[1][0], 80 * PS, 0.80)
    signal = clock(time, pulses)
    assert count_runts(time, signal, VDD, PERIOD, 0.5 * NS) == 1
    assert count_runts(time, signal, VDD, PERIOD, pulses[2][0] - 10 * PS) == 0


def test_held_levels_at_the_ends_are_not_pulses():
    time = uneven_time(4 * NS)
    signal = clock(time, clean_pulses(6))
    assert count_runts(time, signal, VDD, PERIOD, 0.0) == 0
    signal = numpy.full_like(time, VDD)
    assert count_runts(time, signal, VDD, PERIOD, 0.0) == 0


def test_case_file_with_one_partial_pulse():
    data = read_wrdata(CASES / "partial_pulse.txt", ["clk2x"])
    runts = find_runts(data["time"], data["clk2x"], VDD, PERIOD, 0.0)
    assert [(runt.kind, round(runt.value, 3)) for runt in runts] == [("partial high", 0.8)]


def test_missing_and_garbled_files_fail():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "no_such_run.txt", ["clk2x"])
    with pytest.raises(MeasurementError, match="line 10"):
        read_wrdata(CASES / "garbled_row.txt", ["clk2x"])


@pytest.mark.parametrize("vdd, period, start", [
    (VDD, 0.0, 0.0), (VDD, -PERIOD, 0.0), (VDD, float("nan"), 0.0), (0.0, PERIOD, 0.0),
    (VDD, PERIOD, 10 * NS)])
def test_bad_arguments_fail(vdd, period, start):
    time = uneven_time(2 * NS)
    signal = clock(time, clean_pulses(4))
    with pytest.raises(MeasurementError):
        count_runts(time, signal, vdd, period, start)


def test_signal_with_a_gap_fails():
    time = uneven_time(2 * NS)
    signal = clock(time, clean_pulses(4))
    signal[500] = numpy.nan
    with pytest.raises(MeasurementError):
        count_runts(time, signal, VDD, PERIOD, 0.0)
