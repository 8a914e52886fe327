"""Model equations against known answers."""
import math

import numpy
import pytest

from model import clock_model
from model.clock_model import ModelError


def test_ideal_lc_resonance():
    # 1 nH and 1 pF resonate at 5.0329 GHz
    assert clock_model.resonance_hz(1e-9, 1e-12) == pytest.approx(5.0329e9, rel=1e-4)


def test_coil_loss_lowers_resonance():
    # Q 10 takes w0 down by sqrt(1 - 1/Q^2)
    lossless = clock_model.resonance_hz(2.7e-9, 2e-12)
    q = 10.0
    resistance = 2 * math.pi * lossless * 2.7e-9 / q
    lossy = clock_model.resonance_hz(2.7e-9, 2e-12, resistance)
    assert lossy / lossless == pytest.approx(math.sqrt(1 - 1 / q ** 2), rel=1e-9)


def drive(frequency=2.2e9, amplitude=0.6, offset=0.9, periods=6, points=4000):
    time = numpy.linspace(0, periods / frequency, points * periods + 1)
    voltage = offset + amplitude * numpy.sin(2 * math.pi * frequency * time)
    slope = amplitude * 2 * math.pi * frequency * numpy.cos(2 * math.pi * frequency * time)
    return time, voltage, slope


def test_linear_capacitor_is_its_value():
    time, voltage, slope = drive()
    current = 1.3e-12 * slope
    found = clock_model.effective_capacitance_f(time, voltage, current, 2.2e9)
    assert found == pytest.approx(1.3e-12, rel=1e-4)


def test_resistor_has_no_capacitance():
    time, voltage, _ = drive()
    current = (voltage - 0.9) / 500.0
    found = clock_model.effective_capacitance_f(time, voltage, current, 2.2e9)
    assert abs(found) < 1e-16


def test_capacitance_linear_in_voltage_takes_the_bias_value():
    # C(v) = C0 + C1 v gives C0 + C1 Vcm
    time, voltage, slope = drive(offset=0.9)
    current = (1e-12 + 0.4e-12 * voltage) * slope
    found = clock_model.effective_capacitance_f(time, voltage, current, 2.2e9)
    assert found == pytest.approx(1e-12 + 0.4e-12 * 0.9, rel=1e-4)


def test_capacitance_quadratic_in_swing():
    # C(v) = C0 + C2 (v - Vcm)^2 gives C0 + C2 a^2 / 4
    time, voltage, slope = drive(amplitude=0.6)
    current = (1e-12 + 2e-12 * (voltage - 0.9) ** 2) * slope
    found = clock_model.effective_capacitance_f(time, voltage, current, 2.2e9)
    assert found == pytest.approx(1e-12 + 2e-12 * 0.36 / 4, rel=1e-4)


def test_short_record_fails():
    time = numpy.linspace(0, 0.2e-9, 100)
    with pytest.raises(ModelError):
        clock_model.effective_capacitance_f(time, time, time, 2.2e9)


def test_leeson_hand_worked():
    # F 2, 300 K, 1 mW: 2FkT/P = 1.6568e-17 (-167.81 dB)
    # f0 2 GHz, Q 10, 1 MHz: 1 + 100^2 (+40.00 dB), corner 1 MHz: +3.01 dB
    found = clock_model.leeson_dbc_hz(1e6, 2e9, 10, 1e-3, 2, 1e6, 300 - 273.15)
    assert found == pytest.approx(-124.797, abs=0.01)
    assert clock_model.doubled_dbc_hz(found) == pytest.approx(-118.776, abs=0.01)


def test_noise_factor_of_a_quiet_core_is_one():
    assert clock_model.noise_factor(0.0, 400.0, 27) == 1.0
    tank = 4 * clock_model.BOLTZMANN * 300.15 / 400.0
    assert clock_model.noise_factor(3 * tank, 400.0, 27) == pytest.approx(4.0)


def test_flicker_corner_of_a_known_density():
    frequency = numpy.logspace(3, 9, 61)
    density = 1e-22 * (1 + 2e5 / frequency)
    # twice the white level where 2e5 / f = 1
    assert clock_model.flicker_corner_hz(frequency, density) == pytest.approx(2e5, rel=0.02)


def test_flicker_corner_with_falling_frequencies_fails():
    with pytest.raises(ModelError):
        clock_model.flicker_corner_hz([1e6, 1e3], [1.0, 2.0])


def test_fixed_tables_fall_with_code():
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold"):
        parameters = clock_model.load_parameters(f"tests/cases/model/{corner}.json")
        table = clock_model.band_table(parameters, parameters.vdd / 2)
        assert all(upper > lower for upper, lower in zip(table, table[1:]))


def test_calibration_error_in_local_steps():
    table = [2.30e9, 2.25e9, 2.21e9, 2.18e9]
    # 2.21 GHz is 0.01 GHz above 2.2 GHz, with the step below it 0.03 GHz
    assert clock_model.calibration_error_steps(table, 2, 2.2e9) == pytest.approx(1 / 3)
    # 2.18 GHz is below, with the step above it 0.03 GHz
    assert clock_model.calibration_error_steps(table, 3, 2.2e9) == pytest.approx(2 / 3)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text("{\"corner\": \"tt\"")
    with pytest.raises(ModelError):
        clock_model.load_parameters(path)
    path.write_text("{\"corner\": \"tt\"}")
    with pytest.raises(ModelError):
        clock_model.load_parameters(path)
