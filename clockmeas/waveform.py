"""Waveform measurements."""
import math
import pathlib
import warnings

import numpy


class MeasurementError(ValueError):
    pass


def _ns(seconds):
    return f"{seconds * 1e9:.4g} ns"


def _pair(time, signal):
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    if len(time) < 2:
        raise MeasurementError("fewer than two samples")
    return time, signal


def _column_name(label):
    if label.startswith("v(") and label.endswith(")"):
        return label[2:-1]
    if label.endswith("#branch"):
        return f"i({label[:-len('#branch')]})"
    return label


def _data_lines(path, header_index):
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if number > header_index + 1 and line.strip():
                yield number, line.split()


def _find_bad_line(path, header_index, width):
    for number, fields in _data_lines(path, header_index):
        if len(fields) != width:
            return f"line {number}: {len(fields)} fields, header has {width}"
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                return f"line {number}: bad number {field!r}"
    return "unreadable numbers"


def _line_of_row(path, header_index, row):
    for index, (number, _) in enumerate(_data_lines(path, header_index)):
        if index == row:
            return number
    return None


def read_wrdata(path, required=()):
    path = pathlib.Path(path)

    # find the header line
    header_index, labels = None, []
    try:
        with open(path) as handle:
            for index, line in enumerate(handle):
                if line.strip():
                    header_index, labels = index, line.split()
                    break
    except OSError as error:
        raise MeasurementError(f"{path.name}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path.name}: not a text file") from error
    if header_index is None:
        raise MeasurementError(f"{path.name}: empty file")
    names = [_column_name(label) for label in labels]
    if names[0] != "time":
        raise MeasurementError(f"{path.name}: header does not begin with time")

    # parse the rows, then rescan the file to name a bad line
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = numpy.loadtxt(path, skiprows=header_index + 1, comments=None, ndmin=2)
    except (ValueError, UnicodeDecodeError):
        data = None
    if data is None or data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        if data is not None and len(data) == 0:
            raise MeasurementError(f"{path.name}: no rows of data")
        raise MeasurementError(f"{path.name} {_find_bad_line(path, header_index, len(names))}")
    if len(data) < 2:
        raise MeasurementError(f"{path.name}: fewer than two rows of data")

    # check the time axis
    steps = numpy.diff(data[:, 0])
    backward = numpy.nonzero(steps < 0)[0]
    if len(backward):
        number = _line_of_row(path, header_index, backward[0] + 1)
        raise MeasurementError(f"{path.name} line {number}: time goes backward")

    # Keep only the last row of a repeated time. ngspice repeats rows at
    # breakpoints, and numdgt=8 rounds close time points to the same value.
    data = data[numpy.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasurementError(f"{path.name}: fewer than two distinct times")

    # Drop repeated columns when they match, because wrdata repeats a vector
    # that is both named and covered by "all".
    waveforms = {}
    for column, name in enumerate(names):
        if name in waveforms:
            if not numpy.array_equal(waveforms[name], data[:, column]):
                raise MeasurementError(f"{path.name}: two different columns named {name}")
            continue
        waveforms[name] = data[:, column].copy()
    missing = [name for name in required if name not in waveforms]
    if missing:
        raise MeasurementError(f"{path.name}: no column for {', '.join(missing)}")
    return waveforms


def _rising_indices(offset):
    return numpy.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]


def _falling_indices(offset):
    return numpy.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]


def _interpolate(time, offset, index):
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, signal, level, edge="rise"):
    time, signal = _pair(time, signal)
    offset = signal - level
    if edge == "rise":
        index = _rising_indices(offset)
    elif edge == "fall":
        index = _falling_indices(offset)
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    return _interpolate(time, offset, index)


def first_crossing(time, signal, level, edge="rise"):
    found = crossings(time, signal, level, edge)
    if not len(found):
        raise MeasurementError(f"signal never crosses {level:.3g} V ({edge})")
    return found[0]


def _within(times, start, stop):
    keep = numpy.ones(len(times), dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return keep


def _window_text(start, stop):
    begin = "the start" if start is None else _ns(start)
    end = "the end" if stop is None else _ns(stop)
    return f"between {begin} and {end}"


def rising_edges(time, signal, level, start, stop, minimum_cycles):
    """Rising crossings of level inside the window, which must span minimum_cycles whole cycles."""
    edges = crossings(time, signal, level, "rise")
    edges = edges[_within(edges, start, stop)]
    periods = len(edges) - 1
    if periods < minimum_cycles:
        raise MeasurementError(
            f"{max(periods, 0)} whole cycles {_window_text(start, stop)}, "
            f"need {minimum_cycles}")
    return edges


def frequency(time, signal, level, start=None, stop=None, minimum_cycles=3):
    edges = rising_edges(time, signal, level, start, stop, minimum_cycles)
    periods = len(edges) - 1
    return periods / (edges[-1] - edges[0])


def time_average(time, signal, start, stop):
    time, signal = _pair(time, signal)
    slack = 1e-9 * (time[-1] - time[0])
    if not stop > start:
        raise MeasurementError(f"empty window {_window_text(start, stop)}")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {_window_text(start, stop)} exceeds the data "
            f"({_ns(time[0])} to {_ns(time[-1])})")

    # integrate over the samples and interpolated ends
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(grid, time, signal)
    return numpy.trapezoid(values, grid) / (stop - start)


def envelope(time, signal):
    time, signal = _pair(time, signal)
    offset = signal - time_average(time, signal, time[0], time[-1])
    index = _rising_indices(offset)
    if len(index) < 2:
        raise MeasurementError("fewer than two rising zero crossings, no oscillation")
    edges = _interpolate(time, offset, index)

    # take the extremes inside each period
    highs = numpy.maximum.reduceat(offset, index + 1)[:-1]
    lows = numpy.minimum.reduceat(offset, index + 1)[:-1]
    centres = 0.5 * (edges[:-1] + edges[1:])
    return centres, 0.5 * (highs - lows)


def settled(times, amplitudes, start, stop):
    times = numpy.asarray(times, dtype=float)
    amplitudes = numpy.asarray(amplitudes, dtype=float)
    inside = _within(times, start, stop)
    if inside.sum() < 3:
        raise MeasurementError(
            f"{inside.sum()} envelope points {_window_text(start, stop)}, need 3")
    window_times = times[inside]
    window_amplitudes = amplitudes[inside]
    final = window_amplitudes.mean()
    if not final > 0:
        raise MeasurementError(f"no amplitude {_window_text(start, stop)}")

    # fit the change across the window, relative to the final amplitude
    slope = numpy.polyfit(window_times - window_times.mean(), window_amplitudes, 1)[0]
    return final, slope * (stop - start) / final


def require_settled(times, amplitudes, start, stop, drift_limit=0.01):
    final, drift = settled(times, amplitudes, start, stop)
    if abs(drift) > drift_limit:
        raise MeasurementError(
            f"envelope drifts {drift * 100:+.2f}% {_window_text(start, stop)}, "
            f"limit {drift_limit * 100:g}%")
    return final


def t90(times, amplitudes, final, enable_time):
    times = numpy.asarray(times, dtype=float)
    amplitudes = numpy.asarray(amplitudes, dtype=float)
    threshold = 0.9 * final
    if not len(amplitudes) or amplitudes[-1] < threshold:
        raise MeasurementError(f"envelope ends below 90% of {final:.4g} V")
    above = amplitudes >= threshold
    upward = numpy.nonzero(~above[:-1] & above[1:])[0]
    if not len(upward):
        raise MeasurementError(f"envelope never rises through 90% of {final:.4g} V")

    # interpolate the last upward crossing
    last = upward[-1]
    fraction = (threshold - amplitudes[last]) / (amplitudes[last + 1] - amplitudes[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return crossing - enable_time


def cycle_swings(time, signal, level, start=None, stop=None):
    time, signal = _pair(time, signal)
    index = _rising_indices(signal - level)
    empty = numpy.array([])
    if len(index) < 2:
        return empty, empty, empty
    edges = _interpolate(time, signal - level, index)
    highs = numpy.maximum.reduceat(signal, index + 1)[:-1]
    lows = numpy.minimum.reduceat(signal, index + 1)[:-1]
    begins, ends = edges[:-1], edges[1:]
    keep = _within(begins, start, None) & _within(ends, None, stop)
    return begins[keep], ends[keep], (highs - lows)[keep]


def min_swing(time, signal, level, start=None, stop=None, cycles=None):
    _, _, swings = cycle_swings(time, signal, level, start, stop)
    needed = 1 if cycles is None else cycles
    if len(swings) < needed or not len(swings):
        raise MeasurementError(
            f"{len(swings)} whole cycles {_window_text(start, stop)}, need {needed}")
    if cycles is not None:
        swings = swings[-cycles:]
    return swings.min()


def first_valid_cycle(time, signal, level, swing=1.0, start=None, sustained=False,
                      period=None, tolerance=0.05):
    begins, ends, swings = cycle_swings(time, signal, level, start)
    if not len(swings):
        return None
    valid = swings >= swing

    # A cycle far from the expected period is no cycle of the clock, however
    # large its swing.
    if period is not None:
        valid &= numpy.abs((ends - begins) / period - 1) <= tolerance
    if not sustained:
        good = numpy.nonzero(valid)[0]
        return begins[good[0]] if len(good) else None

    # Long cycles count as invalid because a skipped edge or a clock at the
    # fundamental would otherwise pass on its swing alone.
    periods = ends - begins
    reference = numpy.median(periods[-10:])
    valid &= periods <= 1.5 * reference
    if time[-1] - ends[-1] > 1.5 * reference:
        return None
    bad = numpy.nonzero(~valid)[0]
    first = bad[-1] + 1 if len(bad) else 0
    return begins[first] if first < len(begins) else None


def harmonics(time, signal, fundamental, start, periods):
    time, signal = _pair(time, signal)
    if periods < 1 or not fundamental > 0:
        raise MeasurementError("the DFT needs a positive frequency and at least one period")
    length = periods / fundamental
    stop = start + length
    slack = 1e-6 / fundamental
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"DFT window {_window_text(start, stop)} exceeds the data "
            f"({_ns(time[0])} to {_ns(time[-1])})")

    # resample uniformly over whole periods, endpoint excluded
    inside = int(numpy.count_nonzero((time >= start) & (time <= stop)))
    count = max(64 * periods, 2 * inside)
    grid = start + length * numpy.arange(count) / count
    samples = numpy.interp(grid, time, signal)
    samples -= samples.mean()

    # take single-bin DFTs at f0 and 2 f0
    phase = 2 * numpy.pi * periods * numpy.arange(count) / count
    first = 2 * abs(numpy.dot(samples, numpy.exp(-1j * phase))) / count
    second = 2 * abs(numpy.dot(samples, numpy.exp(-2j * phase))) / count
    return first, second


def rejection_db(time, signal, fundamental, start, periods, minimum_amplitude=0.0):
    first, second = harmonics(time, signal, fundamental, start, periods)
    if not second > minimum_amplitude:
        raise MeasurementError(
            f"second harmonic of {second:.3g} V is not above {minimum_amplitude:.3g} V")
    if not first > 0:
        raise MeasurementError("no fundamental content")
    return 20 * math.log10(second / first)


def supply_current_ma(time, current, start, stop):
    return -1e3 * time_average(time, current, start, stop)


def capacitance_dnl(frequencies):
    # C is proportional to 1/f^2 at a fixed coil, so the steps are taken in 1/f^2
    values = numpy.asarray(frequencies, dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise MeasurementError("need the frequencies of at least three codes")
    bad = [code for code, value in enumerate(values) if not (math.isfinite(value) and value > 0)]
    if bad:
        raise MeasurementError(f"no frequency for code {bad[0]}")
    steps = numpy.diff(1.0 / values ** 2)
    mean = steps.mean()
    if not mean > 0:
        raise MeasurementError("the tank capacitance does not grow with the code")
    return steps / mean - 1.0


def worst(values, sense):
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to compare")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasurementError(f"unknown sense {sense!r}")


def clk1x_levels(time, positive, negative, start, stop):
    time, positive = _pair(time, positive)
    time, negative = _pair(time, negative)
    difference = positive - negative
    middle = time_average(time, difference, start, stop)
    _, _, swings = cycle_swings(time, difference, middle, start, stop)
    if len(swings) < 3:
        raise MeasurementError(
            f"{len(swings)} whole clk1x cycles {_window_text(start, stop)}, need 3")
    common = time_average(time, 0.5 * (positive + negative), start, stop)
    return swings.min(), common


def cycle_means(time, signal, reference):
    time, signal = _pair(time, signal)
    time, reference = _pair(time, reference)
    offset = reference - time_average(time, reference, time[0], time[-1])
    edges = _interpolate(time, offset, _rising_indices(offset))
    if len(edges) < 2:
        raise MeasurementError("fewer than two reference cycles")

    # difference the running integral at the cycle edges
    integral = numpy.concatenate(
        ([0.0], numpy.cumsum(0.5 * (signal[1:] + signal[:-1]) * numpy.diff(time))))
    at_edges = numpy.interp(edges, time, integral)
    return edges[1:], numpy.diff(at_edges) / numpy.diff(edges)


def steady_segments(time, signal, tolerance, minimum):
    time, signal = _pair(time, signal)
    segments = []
    first = 0
    low = high = signal[0]

    # grow each run while it stays inside a band of twice the tolerance
    for index in range(1, len(signal) + 1):
        if index < len(signal):
            value = signal[index]
            if max(high, value) - min(low, value) <= 2 * tolerance:
                low, high = min(low, value), max(high, value)
                continue
        if time[index - 1] - time[first] >= minimum:
            segments.append((time[first], time[index - 1]))
        if index < len(signal):
            first = index
            low = high = signal[index]
    return segments


def node_voltage(data, node):
    if node in ("0", "gnd"):
        return numpy.zeros_like(data["time"])
    return data.get(node)


def device_stress(data, drain, gate, source, start=None, stop=None):
    voltages = [node_voltage(data, node) for node in (drain, gate, source)]
    if any(voltage is None for voltage in voltages):
        return None
    keep = _within(data["time"], start, stop)
    if not keep.any():
        raise MeasurementError(f"no samples {_window_text(start, stop)}")
    drain_v, gate_v, source_v = (voltage[keep] for voltage in voltages)
    return {
        "vgs": float(numpy.abs(gate_v - source_v).max()),
        "vgd": float(numpy.abs(gate_v - drain_v).max()),
        "vds": float(numpy.abs(drain_v - source_v).max()),
    }


def transitions(time, signal, level, start=None, stop=None):
    edges = numpy.concatenate((crossings(time, signal, level, "rise"),
                               crossings(time, signal, level, "fall")))
    return int(numpy.count_nonzero(_within(edges, start, stop)))


def pulse_widths(time, signal, level, start=None):
    time, signal = _pair(time, signal)
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    edges = numpy.sort(numpy.concatenate((rises, falls)))
    edges = edges[_within(edges, start, None)]

    # A pulse lies between two successive crossings. The stretch before the
    # first crossing and after the last is the held level, not a pulse.
    return numpy.diff(edges)


def runt_pulses(time, signal, level, period, start=None, fraction=0.4):
    if not period > 0:
        raise MeasurementError(f"period {period!r} is not positive")
    widths = pulse_widths(time, signal, level, start)
    return int(numpy.count_nonzero(widths < fraction * period))


def frequency_drift(time, signal, level, start, stop, minimum_cycles=4):
    time, signal = _pair(time, signal)
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(signal)):
        raise MeasurementError("time or signal holds a value that is not a number")
    if not stop > start:
        raise MeasurementError(f"empty window {_window_text(start, stop)}")
    edges = rising_edges(time, signal, level, start, stop, minimum_cycles)
    periods = len(edges) - 1

    # fit the cycle frequency against time, relative to the mean frequency
    mean = periods / (edges[-1] - edges[0])
    middles = 0.5 * (edges[:-1] + edges[1:])
    cycle_frequencies = 1.0 / numpy.diff(edges)
    slope = numpy.polyfit(middles - middles.mean(), cycle_frequencies, 1)[0]
    return mean, slope * (stop - start) / mean


def require_steady_frequency(time, signal, level, start, stop, drift_limit, minimum_cycles=4):
    if not drift_limit > 0:
        raise MeasurementError(f"drift limit {drift_limit!r} is not positive")
    mean, drift = frequency_drift(time, signal, level, start, stop, minimum_cycles)
    if abs(drift) > drift_limit:
        raise MeasurementError(
            f"frequency drifts {drift * 100:+.3f}% {_window_text(start, stop)}, "
            f"limit {drift_limit * 100:g}%")
    return mean


class Runt:
    def __init__(self, time, kind, value):
        self.time = time
        self.kind = kind
        self.value = value

    def describe(self):
        if self.kind.startswith("partial"):
            return f"{self.kind} pulse at {_ns(self.time)}, reaching {self.value:.3f} V"
        return f"{self.kind} pulse at {_ns(self.time)}, {self.value * 1e12:.1f} ps wide"


def find_runts(time, signal, vdd, period, start=None, fraction=0.4):
    time, signal = _pair(time, signal)
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"supply {vdd!r} is not a positive voltage")
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"period {period!r} is not positive")
    if not numpy.all(numpy.isfinite(signal)):
        raise MeasurementError("signal holds a value that is not a number")
    if start is not None:
        keep = time >= start
        if numpy.count_nonzero(keep) < 2:
            raise MeasurementError(f"fewer than two samples after {_ns(start)}")
        time, signal = time[keep], signal[keep]

    # sort samples into low, middle and high bands
    low, high = 0.1 * vdd, 0.9 * vdd
    band = numpy.zeros(len(signal), dtype=int)
    band[signal <= low] = -1
    band[signal >= high] = 1
    settled_index = numpy.nonzero(band)[0]

    # Walk from one low or high sample to the next. A middle stretch that
    # returns to the band it left is a partial pulse, one that crosses is an
    # edge. Stretches cut by the window's ends are not judged.
    runts, edges = [], []
    for left, right in zip(settled_index[:-1], settled_index[1:]):
        if band[left] == band[right]:
            if right == left + 1:
                continue
            middle = signal[left + 1:right]
            if band[left] < 0:
                runts.append(Runt(time[left + 1], "partial high", float(middle.max())))
            else:
                runts.append(Runt(time[left + 1], "partial low", float(middle.min())))
            continue
        stretch = slice(left, right + 1)
        edge = "rise" if band[left] < 0 else "fall"
        found = crossings(time[stretch], signal[stretch], vdd / 2, edge)
        edges.append((found[0], edge))

    # check the width of every pulse between two full edges
    shortest = fraction * period
    for (begin, edge), (end, _) in zip(edges[:-1], edges[1:]):
        if end - begin < shortest:
            kind = "short high" if edge == "rise" else "short low"
            runts.append(Runt(begin, kind, end - begin))
    return sorted(runts, key=lambda runt: runt.time)


def count_runts(time, signal, vdd, period, start):
    return len(find_runts(time, signal, vdd, period, start))
