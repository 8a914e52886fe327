"""Frequency drift tests."""
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from clockmeas.waveform import MeasurementError, frequency_drift, require_steady_frequency

NS = 1e-9
F0 = 2.2e9
START = 10 * NS
STOP = 13 * NS


def chirp(relative_drift, step=2e-12, stop=20 * NS):
    # Ramp the frequency so that it moves by relative_drift of F0 across the window.
    print(f"chirp: {relative_drift * 100:+.2f}% across the window", flush=True)
    time = numpy.arange(0.0, stop, step)
    rate = relative_drift * F0 / (STOP - START)
    middle = 0.5 * (START + STOP)
    phase = 2 * numpy.pi * (F0 * time + 0.5 * rate * ((time - middle) ** 2 - middle ** 2))
    return time, numpy.sin(phase)


# measure a known ramp

@pytest.mark.parametrize("drift", [0.003, -0.003, 0.01])
def test_drift_of_known_ramp(drift):
    time, signal = chirp(drift)
    mean, measured = frequency_drift(time, signal, 0.0, START, STOP)
    assert measured == pytest.approx(drift, rel=0.1)
    assert mean == pytest.approx(F0, rel=1e-3)


def test_steady_signal_passes():
    time, signal = chirp(0.0)
    mean = require_steady_frequency(time, signal, 0.0, START, STOP, 0.001)
    assert mean == pytest.approx(F0, rel=1e-5)


def test_ramp_fails():
    time, signal = chirp(0.004)
    with pytest.raises(MeasurementError, match="drifts"):
        require_steady_frequency(time, signal, 0.0, START, STOP, 0.002)


@pytest.mark.parametrize("drift", [0.003, -0.003])
def test_factor_of_two_in_the_limit_changes_the_answer(drift):
    time, signal = chirp(drift)
    with pytest.raises(MeasurementError, match="drifts"):
        require_steady_frequency(time, signal, 0.0, START, STOP, 0.002)
    assert require_steady_frequency(time, signal, 0.0, START, STOP, 0.004) == pytest.approx(
        F0, rel=1e-3)


# refuse missing or garbled input

def test_missing_input_fails():
    with pytest.raises(MeasurementError):
        frequency_drift([], [], 0.0, START, STOP)
    time, signal = chirp(0.0)
    with pytest.raises(MeasurementError, match="shape"):
        frequency_drift(time, signal[:-5], 0.0, START, STOP)


def test_garbled_input_fails():
    time, signal = chirp(0.0)
    signal[len(signal) // 2] = numpy.nan
    with pytest.raises(MeasurementError, match="not a number"):
        frequency_drift(time, signal, 0.0, START, STOP)


def test_too_few_cycles_fail():
    time, signal = chirp(0.0)
    with pytest.raises(MeasurementError, match="whole cycles"):
        frequency_drift(time, signal, 0.0, START, START + 1 * NS)
    with pytest.raises(MeasurementError, match="whole cycles"):
        frequency_drift(time, numpy.zeros_like(time), 0.0, START, STOP)


def test_bad_window_or_limit_fails():
    time, signal = chirp(0.0)
    with pytest.raises(MeasurementError, match="empty window"):
        frequency_drift(time, signal, 0.0, STOP, START)
    with pytest.raises(MeasurementError, match="not positive"):
        require_steady_frequency(time, signal, 0.0, START, STOP, 0.0)
