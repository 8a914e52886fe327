"""Waveform library tests."""
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.waveform import (MeasurementError, capacitance_dnl, clk1x_levels, crossings,
                                cycle_means,
                                cycle_swings, device_stress, envelope, first_valid_cycle,
                                frequency, harmonics, min_swing, read_wrdata, rejection_db,
                                pulse_widths, require_settled, runt_pulses, settled,
                                steady_segments, supply_current_ma, t90, time_average,
                                transitions, worst)

NS = 1e-9
F0 = 2.2e9


def uneven_time(stop, step=2e-12, seed=1):
    # jitter each step between half and one and a half nominal steps
    generator = numpy.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.append(time[time < stop - 0.1 * step], stop)


def write_text(path, text):
    path.write_text(text)
    return path


# read wrdata files

HEADER = " time            v(tank_p)       v(xdut.x1.n)    i(vdd)          \n"
ROWS = (" 0.00000000e+00  1.00000000e+00  2.00000000e+00 -1.00000000e-03 \n"
        " 1.00000000e-12  1.50000000e+00  2.50000000e+00 -2.00000000e-03 \n"
        " 2.00000000e-12  1.25000000e+00  2.25000000e+00 -3.00000000e-03 \n")


def test_read_names_and_values(tmp_path):
    data = read_wrdata(write_text(tmp_path / "run.txt", HEADER + ROWS))
    assert sorted(data) == ["i(vdd)", "tank_p", "time", "xdut.x1.n"]
    assert data["time"][1] == pytest.approx(1e-12)
    assert data["tank_p"][1] == pytest.approx(1.5)
    assert data["i(vdd)"][2] == pytest.approx(-3e-3)


def test_read_required_column(tmp_path):
    path = write_text(tmp_path / "run.txt", HEADER + ROWS)
    with pytest.raises(MeasurementError, match="clk2x"):
        read_wrdata(path, required=["tank_p", "clk2x"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (HEADER, "no rows"),
    (HEADER + ROWS.splitlines(keepends=True)[0], "fewer than two rows"),
    (" v(tank_p) time\n 1 0\n 2 1\n", "time"),
    (ROWS, "time"),
    (HEADER + ROWS.replace("1.50000000e+00", "1.5O000000e+00"), "line 3"),
    (HEADER + ROWS.replace("1.50000000e+00", "nan"), "line 3"),
    (HEADER + ROWS + " 3.00000000e-12  1.0\n", "line 5"),
    (HEADER + ROWS.replace(" 2.00000000e-12", " 0.50000000e-12"), "line 4: time goes backward"),
    (HEADER + ROWS.replace(" 1.00000000e-12", " 0.00000000e+00")
     .replace(" 2.00000000e-12", " 0.00000000e+00"), "distinct times"),
])
def test_read_rejects_bad_files(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(write_text(tmp_path / "run.txt", text))


def test_read_repeated_columns(tmp_path):
    header = " time            v(a)            a               time            vdd#branch\n"
    rows = (" 0.0e+00  1.0e+00  1.0e+00  0.0e+00 -1.0e-03\n"
            " 1.0e-12  2.0e+00  2.0e+00  1.0e-12 -2.0e-03\n")
    data = read_wrdata(write_text(tmp_path / "run.txt", header + rows))
    assert sorted(data) == ["a", "i(vdd)", "time"]
    assert data["i(vdd)"][1] == pytest.approx(-2e-3)
    with pytest.raises(MeasurementError, match="two different columns"):
        read_wrdata(write_text(tmp_path / "run.txt", header + rows.replace("2.0e+00  1.0e-12", "2.5e+00  1.0e-12")))


def test_read_merges_repeated_times(tmp_path):
    repeated = ROWS.replace(" 2.00000000e-12", " 1.00000000e-12")
    data = read_wrdata(write_text(tmp_path / "run.txt", HEADER + repeated))
    assert list(data["time"]) == pytest.approx([0.0, 1e-12])
    assert list(data["tank_p"]) == pytest.approx([1.0, 1.25])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


# find crossings and frequency

def test_crossings_edges_and_interpolation():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = numpy.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, 0.25, "fall") == pytest.approx([1.75, 3.75])
    with pytest.raises(MeasurementError):
        crossings(time, signal, 0.25, "both")


def test_frequency_of_differential_sine():
    time = uneven_time(10 * NS)
    tank_p = 1.2 + 0.4 * numpy.sin(2 * math.pi * F0 * time)
    tank_n = 1.2 - 0.4 * numpy.sin(2 * math.pi * F0 * time)
    measured = frequency(time, tank_p - tank_n, 0.0, 2 * NS, 9 * NS)
    assert measured == pytest.approx(F0, rel=1e-3)


def test_frequency_needs_cycles():
    time = uneven_time(3 * NS)
    signal = numpy.sin(2 * math.pi * F0 * time)
    with pytest.raises(MeasurementError, match="whole cycles"):
        frequency(time, signal, 0.0, 0.0, 1.2 * NS)
    with pytest.raises(MeasurementError):
        frequency(time, numpy.zeros_like(time), 0.0)


def test_square_wave_duty():
    time = uneven_time(5 * NS, step=1e-12)
    period = 1 / 4.4e9
    phase = (time / period) % 1.0
    clock = numpy.where(phase < 0.3, 1.8, 0.0)
    rises = crossings(time, clock, 0.9, "rise")
    falls = crossings(time, clock, 0.9, "fall")
    high = falls[falls > rises[0]][:10] - rises[:10]
    assert numpy.mean(high) / period == pytest.approx(0.3, abs=0.01)
    assert frequency(time, clock, 0.9) == pytest.approx(4.4e9, rel=1e-3)


# follow the envelope and settling

def test_envelope_of_constant_sine():
    time = uneven_time(6 * NS)
    signal = 0.6 * numpy.sin(2 * math.pi * F0 * time)
    centres, amplitudes = envelope(time, signal)
    assert amplitudes == pytest.approx(0.6, rel=2e-3)
    assert numpy.diff(centres) == pytest.approx(1 / F0, rel=2e-3)


def test_envelope_needs_oscillation():
    time = uneven_time(2 * NS)
    with pytest.raises(MeasurementError, match="no oscillation"):
        envelope(time, numpy.ones_like(time))


def test_settled_drift_sign_and_size():
    times = numpy.linspace(0, 4 * NS, 20)
    flat = numpy.full(20, 0.5)
    rising = 0.5 * (1 + 0.02 * times / (4 * NS))
    final, drift = settled(times, flat, 0, 4 * NS)
    assert final == pytest.approx(0.5)
    assert drift == pytest.approx(0.0, abs=1e-12)
    final, drift = settled(times, rising, 0, 4 * NS)
    assert drift == pytest.approx(0.02, rel=0.02)
    _, drift = settled(times, rising[::-1], 0, 4 * NS)
    assert drift == pytest.approx(-0.02, rel=0.02)
    assert require_settled(times, flat, 0, 4 * NS) == pytest.approx(0.5)
    with pytest.raises(MeasurementError, match="drifts"):
        require_settled(times, rising, 0, 4 * NS)
    with pytest.raises(MeasurementError, match="need 3"):
        settled(times, flat, 0, 0.3 * NS)


def growing_sine(time, enable, tau, final, kick=1e-3):
    amplitude = numpy.where(time < enable, 0.0,
                            numpy.minimum(kick * numpy.exp((time - enable) / tau), final))
    return amplitude * numpy.sin(2 * math.pi * F0 * time)


def test_t90_of_exponential_growth():
    time = uneven_time(30 * NS)
    for tau in (2 * NS, 3 * NS):
        signal = growing_sine(time, 1 * NS, tau, 0.5)
        centres, amplitudes = envelope(time, signal)
        expected = tau * math.log(0.9 * 0.5 / 1e-3)
        assert t90(centres, amplitudes, 0.5, 1 * NS) == pytest.approx(expected, rel=0.02)


def test_t90_takes_last_upward_crossing():
    times = numpy.arange(10) * NS
    amplitudes = numpy.array([0.0, 0.5, 0.95, 0.8, 0.85, 0.95, 1.0, 1.0, 1.0, 1.0])
    assert t90(times, amplitudes, 1.0, 0.0) == pytest.approx(4.5 * NS)
    with pytest.raises(MeasurementError):
        t90(times, amplitudes * 0.8, 1.0, 0.0)
    with pytest.raises(MeasurementError):
        t90(times, numpy.full(10, 1.0), 1.0, 0.0)


# measure clock cycles

def stepped_clock(time, frequency_hz, swings, vdd=1.8):
    cycle = numpy.floor(time * frequency_hz).astype(int)
    swing = numpy.asarray(swings)[numpy.minimum(cycle, len(swings) - 1)]
    return vdd / 2 + swing / 2 * numpy.tanh(6 * numpy.sin(2 * math.pi * frequency_hz * time)) \
        / math.tanh(6)


def test_cycle_swings_and_min_swing():
    frequency_hz = 4.4e9
    swings = [1.8] * 30
    swings[25] = 1.3
    time = uneven_time(30 / frequency_hz, step=1e-12)
    clock = stepped_clock(time, frequency_hz, swings)
    begins, ends, measured = cycle_swings(time, clock, 0.9)
    # the crossing at time zero has no sample before it, so it is not counted
    assert len(measured) == 28
    assert measured[24] == pytest.approx(1.3, rel=2e-3)
    assert min_swing(time, clock, 0.9, cycles=10) == pytest.approx(1.3, rel=2e-3)
    assert min_swing(time, clock, 0.9, cycles=3) == pytest.approx(1.8, rel=2e-3)
    with pytest.raises(MeasurementError):
        min_swing(time, clock, 0.9, cycles=40)


def test_first_valid_cycle():
    frequency_hz = 4.4e9
    swings = [0.5] * 5 + [1.4] * 3 + [0.8] + [1.6] * 20
    time = uneven_time(len(swings) / frequency_hz, step=1e-12)
    clock = stepped_clock(time, frequency_hz, swings)
    period = 1 / frequency_hz
    assert first_valid_cycle(time, clock, 0.9, 1.0) == pytest.approx(5 * period, rel=1e-3)
    sustained = first_valid_cycle(time, clock, 0.9, 1.0, sustained=True)
    assert sustained == pytest.approx(9 * period, rel=1e-3)
    assert first_valid_cycle(time, clock, 0.9, 1.7) is None


def test_first_valid_cycle_needs_the_expected_period():
    frequency_hz = 4.4e9
    time = uneven_time(40 / frequency_hz, step=1e-12)
    clock = stepped_clock(time, frequency_hz, [1.6] * 40)
    period = 1 / frequency_hz
    assert first_valid_cycle(time, clock, 0.9, 1.0, sustained=True, period=period) <= \
        1.01 * period

    # half or twice the period is not the clock
    assert first_valid_cycle(time, clock, 0.9, 1.0, sustained=True, period=2 * period) is None
    assert first_valid_cycle(time, clock, 0.9, 1.0, sustained=True, period=period / 2) is None


def test_first_valid_cycle_rejects_stopped_clock():
    frequency_hz = 4.4e9
    time = uneven_time(40 / frequency_hz, step=1e-12)
    clock = stepped_clock(time, frequency_hz, [1.6] * 40)
    clock[time > 20 / frequency_hz] = 0.0
    assert first_valid_cycle(time, clock, 0.9, 1.0, sustained=True) is None
    assert first_valid_cycle(time, clock, 0.9, 1.0) == pytest.approx(1 / frequency_hz, rel=1e-3)


# compare harmonics

@pytest.mark.parametrize("fundamental, second, expected", [
    (0.008, 0.8, 40.0), (0.8, 0.008, -40.0), (0.08, 0.8, 20.0)])
def test_rejection_on_uneven_grid(fundamental, second, expected):
    time = uneven_time(12 * NS, step=3e-12)
    phase = 2 * math.pi * F0 * time
    signal = 0.9 + fundamental * numpy.sin(phase + 0.3) + second * numpy.sin(2 * phase + 1.1)
    periods = math.floor(8.5 * NS * F0)
    start = time[-1] - periods / F0
    assert rejection_db(time, signal, F0, start, periods) == pytest.approx(expected, abs=0.05)


def test_rejection_of_square_wave_at_double_frequency():
    time = uneven_time(10 * NS, step=1e-12)
    clock = numpy.where(numpy.sin(2 * math.pi * 2 * F0 * time) >= 0, 1.8, 0.0)
    first, second = harmonics(time, clock, F0, 1 * NS, 17)
    assert second == pytest.approx(4 / math.pi * 0.9, rel=0.02)
    assert first < 1e-2 * second


def test_rejection_window_and_amplitude_checks():
    time = uneven_time(5 * NS)
    signal = numpy.sin(2 * math.pi * 2 * F0 * time) + 0.01 * numpy.sin(2 * math.pi * F0 * time)
    with pytest.raises(MeasurementError, match="exceeds"):
        rejection_db(time, signal, F0, 1 * NS, 20)
    with pytest.raises(MeasurementError, match="second harmonic"):
        rejection_db(time, 0.001 * signal, F0, 1 * NS, 5, minimum_amplitude=0.1)


# average and pick

def test_supply_current_sign_and_average():
    time = uneven_time(10 * NS)
    running = -8e-3 * (1 + 0.2 * numpy.sin(2 * math.pi * F0 * time))
    current = numpy.where(time < 3 * NS, -2e-6, running)
    assert supply_current_ma(time, current, 5 * NS, 10 * NS) == pytest.approx(8.0, rel=2e-3)
    assert supply_current_ma(time, current, 1 * NS, 2.8 * NS) == pytest.approx(2e-3, rel=1e-6)
    assert supply_current_ma(time, -current, 5 * NS, 10 * NS) == pytest.approx(-8.0, rel=2e-3)
    with pytest.raises(MeasurementError):
        supply_current_ma(time, current, 5 * NS, 11 * NS)


def test_time_average_of_step():
    time = numpy.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
    signal = numpy.array([0.0, 0.0, 1.0, 1.0])
    assert time_average(time, signal, 0.0, 4.0) == pytest.approx(0.75, rel=1e-6)
    assert time_average(time, signal, 2.0, 3.0) == pytest.approx(1.0)


def test_worst_in_both_orders():
    assert worst([12.0, 18.0], "max") == 18.0
    assert worst([18.0, 12.0], "max") == 18.0
    assert worst([1.2, 0.9], "min") == 0.9
    assert worst([0.9, 1.2], "min") == 0.9
    with pytest.raises(MeasurementError):
        worst([], "max")
    with pytest.raises(MeasurementError):
        worst([1.0], "largest")


# judge bank steps in tank capacitance

def bank_frequencies(steps, top=2.45e9):
    # capacitance grows by the given steps, in units of 4 % of the code 0 value
    capacitance = numpy.concatenate(([1.0], 1.0 + 0.04 * numpy.cumsum(steps)))
    return top / numpy.sqrt(capacitance)


def test_dnl_of_a_known_table():
    steps = numpy.ones(15)
    steps[7], steps[8] = 0.55, 1.45
    dnl = capacitance_dnl(bank_frequencies(steps))
    expected = numpy.zeros(15)
    expected[7], expected[8] = -0.45, 0.45
    assert dnl == pytest.approx(expected, abs=1e-9)


def test_dnl_of_equal_frequency_steps():
    # equal frequency steps give capacitance steps that grow as 1/f^3
    frequencies = numpy.linspace(2.45e9, 1.95e9, 16)
    dnl = capacitance_dnl(frequencies)
    assert (1 + dnl[-1]) / (1 + dnl[0]) == pytest.approx((2.4333 / 1.9667) ** 3, rel=0.01)
    assert numpy.all(numpy.diff(dnl) > 0)


def test_dnl_sign_follows_the_step():
    steps = numpy.ones(15)
    steps[3], steps[11] = 0.7, 1.3
    dnl = capacitance_dnl(bank_frequencies(steps))
    assert dnl[3] == pytest.approx(-0.3, abs=1e-9)
    assert dnl[11] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("frequencies, message", [
    ([2.4e9, 2.3e9, 0.0, 2.1e9], "code 2"),
    ([2.4e9, None, 2.2e9, 2.1e9], "code 1"),
    ([2.4e9, 2.3e9, math.nan, 2.1e9], "code 2"),
    ([2.4e9, 2.3e9], "three codes"),
    ([2.1e9, 2.2e9, 2.3e9, 2.4e9], "does not grow")])
def test_dnl_refuses_missing_or_wrong_tables(frequencies, message):
    frequencies = [math.nan if value is None else value for value in frequencies]
    with pytest.raises(MeasurementError, match=message):
        capacitance_dnl(frequencies)


def test_clk1x_levels():
    time = uneven_time(5 * NS)
    wave = numpy.tanh(4 * numpy.sin(2 * math.pi * F0 * time)) / math.tanh(4)
    positive = 1.3 + 0.25 * wave
    negative = 1.1 - 0.25 * wave
    swing, common = clk1x_levels(time, positive, negative, 1 * NS, 4 * NS)
    assert swing == pytest.approx(1.0, rel=2e-3)
    assert common == pytest.approx(1.2, rel=1e-3)
    with pytest.raises(MeasurementError):
        clk1x_levels(time, numpy.full_like(time, 1.2), numpy.full_like(time, 1.2), 1 * NS, 4 * NS)


def test_cycle_means_remove_ripple():
    time = uneven_time(6 * NS)
    reference = numpy.sin(2 * math.pi * F0 * time)
    level = 0.9 + 0.065 * numpy.sin(4 * math.pi * F0 * time) + 0.05 * reference
    ends, means = cycle_means(time, level, reference)
    assert len(means) >= 10
    assert means == pytest.approx(0.9, abs=1e-3)
    assert numpy.diff(ends) == pytest.approx(1 / F0, rel=1e-3)


def test_steady_segments():
    time = numpy.linspace(0, 20 * NS, 20001)
    level = numpy.interp(time, [0, 8 * NS, 8.1 * NS, 14 * NS, 14.1 * NS, 20 * NS],
                         [0.9, 0.9, 0.0, 0.0, 1.8, 1.8])
    level += 0.005 * numpy.sin(2 * math.pi * F0 * time)
    segments = steady_segments(time, level, 0.02, 4 * NS)
    assert len(segments) == 3
    assert segments[0][1] == pytest.approx(8 * NS, abs=0.05 * NS)
    assert segments[1][1] == pytest.approx(14 * NS, abs=0.05 * NS)
    assert segments[2][1] == pytest.approx(20 * NS)


def test_device_stress():
    time = numpy.linspace(0, 1 * NS, 101)
    data = {"time": time, "d": numpy.full(101, 1.5), "g": numpy.linspace(0, 1.9, 101)}
    stress = device_stress(data, "d", "g", "0")
    assert stress == pytest.approx({"vgs": 1.9, "vgd": 1.5, "vds": 1.5})
    assert device_stress(data, "d", "g", "absent") is None


# count transitions and runt pulses

PERIOD = 1 / 4.4e9
VDD_CLOCK = 1.8


def clock_with_pulses(time, highs, lows, start=1 * NS, level=VDD_CLOCK):
    # alternate high and low pulses of the given widths from start, low before
    edges = [start]
    for high, low in zip(highs, lows):
        edges += [edges[-1] + high, edges[-1] + high + low]
    clock = numpy.zeros_like(time)
    for index in range(0, len(edges) - 1, 2):
        clock[(time >= edges[index]) & (time < edges[index + 1])] = level
    return clock


def test_transitions_counts_both_edges():
    time = uneven_time(6 * NS, step=1e-12)
    clock = clock_with_pulses(time, [0.5 * PERIOD] * 10, [0.5 * PERIOD] * 10)
    assert transitions(time, clock, 0.9) == 20
    assert transitions(time, clock, 0.9, start=1 * NS + 2.1 * PERIOD) == 15
    assert transitions(time, numpy.zeros_like(time), 0.9) == 0


def test_pulse_widths_known_answer():
    time = uneven_time(4 * NS, step=1e-12)
    clock = clock_with_pulses(time, [60e-12, 110e-12], [90e-12, 120e-12])
    widths = pulse_widths(time, clock, 0.9)
    assert widths == pytest.approx([60e-12, 90e-12, 110e-12], abs=2e-12)


@pytest.mark.parametrize("highs, lows", [
    ([0.5 * PERIOD, 0.3 * PERIOD, 0.5 * PERIOD, 0.5 * PERIOD],
     [0.5 * PERIOD, 0.5 * PERIOD, 0.5 * PERIOD, 0.5 * PERIOD]),
    ([0.5 * PERIOD, 0.5 * PERIOD, 0.5 * PERIOD, 0.5 * PERIOD],
     [0.5 * PERIOD, 0.3 * PERIOD, 0.5 * PERIOD, 0.5 * PERIOD]),
])
def test_runt_in_either_phase(highs, lows):
    time = uneven_time(5 * NS, step=1e-12)
    clock = clock_with_pulses(time, highs, lows)
    assert runt_pulses(time, clock, 0.9, PERIOD) == 1


def test_runt_threshold_and_period():
    time = uneven_time(5 * NS, step=1e-12)
    highs = [0.45 * PERIOD, 0.35 * PERIOD, 0.2 * PERIOD, 0.5 * PERIOD]
    lows = [0.5 * PERIOD] * 4
    clock = clock_with_pulses(time, highs, lows)
    assert runt_pulses(time, clock, 0.9, PERIOD) == 2

    # a period read twice too long makes every pulse short
    assert runt_pulses(time, clock, 0.9, 2 * PERIOD) == 7

    # pulses before the start do not count
    assert runt_pulses(time, clock, 0.9, PERIOD, start=1 * NS + 1.2 * PERIOD) == 1
    with pytest.raises(MeasurementError):
        runt_pulses(time, clock, 0.9, 0.0)
