"""Clock source model."""
import dataclasses
import json
import math
import pathlib

import numpy

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15
CODES = 16
TARGET_DOUBLED_HZ = 4.4e9


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    """Tank parameters of one corner, from the model bench's block runs."""

    corner: str
    source: str
    vdd: float
    temperature_c: float
    inductance_h: float
    coil_resistance_ohm: float
    vtune_v: list
    amplitude_v: list
    load_capacitance_f: list
    code_amplitude_v: list
    bank_capacitance_f: list

    def check(self):
        if self.inductance_h <= 0 or self.coil_resistance_ohm < 0:
            raise ModelError(f"{self.corner}: coil values out of range")
        if len(self.vtune_v) < 2 or list(self.vtune_v) != sorted(self.vtune_v):
            raise ModelError(f"{self.corner}: vtune points must rise")
        if len(self.amplitude_v) not in (1, 2):
            raise ModelError(f"{self.corner}: one or two drive amplitudes")
        if len(self.amplitude_v) == 2 and self.amplitude_v[0] == self.amplitude_v[1]:
            raise ModelError(f"{self.corner}: the two drive amplitudes must differ")
        if len(self.load_capacitance_f) != len(self.amplitude_v):
            raise ModelError(f"{self.corner}: one load row per amplitude")
        for row in self.load_capacitance_f:
            if len(row) != len(self.vtune_v):
                raise ModelError(f"{self.corner}: one load capacitance per vtune point")
        if len(self.code_amplitude_v) != CODES or len(self.bank_capacitance_f) != CODES:
            raise ModelError(f"{self.corner}: {CODES} codes of amplitude and bank capacitance")
        if self.bank_capacitance_f[0] != 0:
            raise ModelError(f"{self.corner}: bank capacitance counts from code 0")
        values = [v for row in self.load_capacitance_f for v in row]
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise ModelError(f"{self.corner}: load capacitance must be finite and positive")
        return self


def load_parameters(path):
    path = pathlib.Path(path)
    try:
        fields = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from error
    try:
        return Parameters(**fields).check()
    except TypeError as error:
        raise ModelError(f"{path}: {error}") from error


def save_parameters(parameters, path):
    pathlib.Path(path).write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")


# Tank

def resonance_hz(inductance_h, capacitance_f, series_resistance_ohm=0.0):
    """Natural frequency of a coil with series loss across a capacitor.

    The admittance of R + jwL in parallel with C has no imaginary part at
    w^2 = 1 / (L C) - (R / L)^2.
    """
    omega_squared = 1.0 / (inductance_h * capacitance_f) - (series_resistance_ohm / inductance_h) ** 2
    if omega_squared <= 0:
        raise ModelError("the coil's loss leaves no resonance")
    return math.sqrt(omega_squared) / (2 * math.pi)


def parallel_resistance_ohm(inductance_h, series_resistance_ohm, frequency_hz):
    omega = 2 * math.pi * frequency_hz
    return (series_resistance_ohm ** 2 + (omega * inductance_h) ** 2) / series_resistance_ohm


def tank_q(inductance_h, series_resistance_ohm, frequency_hz):
    return 2 * math.pi * frequency_hz * inductance_h / series_resistance_ohm


# Tank capacitance per code and vtune

def load_capacitance_f(parameters, vtune, amplitude):
    """Nonlinear loads at code 0, linear in vtune and in drive amplitude."""
    rows = [numpy.interp(vtune, parameters.vtune_v, row) for row in parameters.load_capacitance_f]
    if len(rows) == 1:
        return float(rows[0])
    low, high = parameters.amplitude_v
    share = (amplitude - low) / (high - low)
    return float(rows[0] + share * (rows[1] - rows[0]))


def tank_capacitance_f(parameters, code, vtune):
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} out of range")
    amplitude = parameters.code_amplitude_v[code]
    return load_capacitance_f(parameters, vtune, amplitude) + parameters.bank_capacitance_f[code]


def frequency_hz(parameters, code, vtune):
    """Tank frequency f = 1 / (2 pi sqrt(L C)), less the coil's loss."""
    capacitance = tank_capacitance_f(parameters, code, vtune)
    return resonance_hz(parameters.inductance_h, capacitance, parameters.coil_resistance_ohm)


def band_table(parameters, vtune):
    return [frequency_hz(parameters, code, vtune) for code in range(CODES)]


# Bands

def overlap_percent(parameters):
    """Smallest overlap of adjacent bands, over the local band step.

    Band c + 1 at vtune VDD must reach above band c at vtune 0.
    """
    vdd = parameters.vdd
    worst = math.inf
    for code in range(CODES - 1):
        upper_low_end = frequency_hz(parameters, code, 0.0)
        lower_high_end = frequency_hz(parameters, code + 1, vdd)
        step = frequency_hz(parameters, code, vdd / 2) - frequency_hz(parameters, code + 1, vdd / 2)
        if step <= 0:
            raise ModelError(f"{parameters.corner}: code {code + 1} is not below code {code}")
        worst = min(worst, 100.0 * (lower_high_end - upper_low_end) / step)
    return worst


def calibration_error_steps(table_hz, code, target_hz):
    """Distance of a code's frequency from the target, in local band steps."""
    frequency = table_hz[code]
    if frequency >= target_hz:
        neighbour = table_hz[code + 1] if code + 1 < len(table_hz) else None
    else:
        neighbour = table_hz[code - 1] if code > 0 else None
    if neighbour is None:
        step = abs(table_hz[code] - table_hz[code - 1 if code > 0 else code + 1])
    else:
        step = abs(frequency - neighbour)
    if step <= 0:
        raise ModelError(f"no band step at code {code}")
    return abs(frequency - target_hz) / step


# Large-signal capacitance

def effective_capacitance_f(time, voltage, current, frequency):
    """Quadrature part of the fundamental current over omega times the fundamental voltage.

    The fundamentals are taken over the whole periods at the end of the record.
    """
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if not (time.shape == voltage.shape == current.shape) or time.ndim != 1:
        raise ModelError("time, voltage and current differ in shape")
    period = 1.0 / frequency
    periods = math.floor((time[-1] - time[0]) / period)
    if periods < 1:
        raise ModelError("the record holds no whole period")
    start = time[-1] - periods * period
    grid = numpy.linspace(start, time[-1], periods * 400, endpoint=False)
    omega = 2 * math.pi * frequency
    sampled_voltage = numpy.interp(grid, time, voltage)
    sampled_current = numpy.interp(grid, time, current)
    basis = numpy.exp(-1j * omega * grid)
    voltage_phasor = 2 * numpy.mean(sampled_voltage * basis)
    current_phasor = 2 * numpy.mean(sampled_current * basis)
    if abs(voltage_phasor) == 0:
        raise ModelError("no fundamental voltage")
    admittance = current_phasor / voltage_phasor
    return admittance.imag / omega


# Doubler imbalance

def doubler_rejection_db(gate_amplitude_v, threshold_difference_v, selectivity):
    """Second harmonic over fundamental at dbl, in dB.

    A pair whose thresholds differ by dVt, driven with A at its gates, carries a
    fundamental of about 2 dVt / A of its second harmonic current. The load
    passes them in the ratio selectivity = |Z(2 f0)| / |Z(f0)|.
    """
    if not (gate_amplitude_v > 0 and threshold_difference_v > 0 and selectivity > 0):
        raise ModelError("drive, threshold difference and selectivity must be positive")
    return 20 * math.log10(gate_amplitude_v / (2 * threshold_difference_v) * selectivity)


# Phase noise

def leeson_dbc_hz(offset_hz, carrier_hz, q, power_w, noise_factor, flicker_corner_hz, temperature_c):
    """Leeson's L(df) of the tank output."""
    temperature = temperature_c + CELSIUS_ZERO
    white = 2 * noise_factor * BOLTZMANN * temperature / power_w
    shaping = 1 + (carrier_hz / (2 * q * offset_hz)) ** 2
    flicker = 1 + flicker_corner_hz / offset_hz
    return 10 * math.log10(white * shaping * flicker)


def doubled_dbc_hz(fundamental_dbc_hz):
    """Frequency doubling adds 20 log10(2) to the phase noise."""
    return fundamental_dbc_hz + 20 * math.log10(2)


def tank_power_w(differential_amplitude_v, resistance_ohm):
    return differential_amplitude_v ** 2 / (2 * resistance_ohm)


def noise_factor(device_density_a2_hz, tank_resistance_ohm, temperature_c):
    """F = 1 + device noise over the tank loss's own 4kT/R."""
    tank_density = 4 * BOLTZMANN * (temperature_c + CELSIUS_ZERO) / tank_resistance_ohm
    return 1 + device_density_a2_hz / tank_density


def flicker_corner_hz(frequency_hz, density):
    """Offset where the noise density falls to twice its white level.

    The white level is the density at the highest frequency of the sweep.
    """
    frequency_hz = numpy.asarray(frequency_hz, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency_hz.shape != density.shape or len(frequency_hz) < 2:
        raise ModelError("noise sweep too short")
    if not numpy.all(numpy.diff(frequency_hz) > 0):
        raise ModelError("noise sweep frequencies must rise")
    white = density[-1]
    above = density > 2 * white
    if not above[0]:
        return float(frequency_hz[0])
    last = numpy.nonzero(above)[0][-1]
    if last == len(density) - 1:
        raise ModelError("the density never falls to twice its white level")
    low_f, high_f = numpy.log(frequency_hz[last]), numpy.log(frequency_hz[last + 1])
    low_d, high_d = numpy.log(density[last]), numpy.log(density[last + 1])
    share = (numpy.log(2 * white) - low_d) / (high_d - low_d)
    return float(numpy.exp(low_f + share * (high_f - low_f)))
