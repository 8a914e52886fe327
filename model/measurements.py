"""Model bench measurements."""
import ast
import dataclasses
import math
import operator
import pathlib
import re

import numpy

from clockmeas.waveform import (MeasurementError, envelope, frequency, frequency_drift,
                                read_wrdata, settled, time_average)
from model.clock_model import effective_capacitance_f

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?([a-z]*)$")
HARMONICS = 5



def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    value, suffix, _ = match.groups()
    return float(value) * SUFFIXES.get(suffix, 1.0)


# Coil

def read_coil(path, name="tank_coil"):
    """Inductance and series resistance of one coil subcircuit.

    The subcircuit must hold exactly one inductor and one resistor.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path.name}: cannot read ({error})") from error

    # collect the body of the subcircuit
    body, inside, found = [], False, False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if found:
                raise MeasurementError(f"{path.name} line {number}: {name} defined twice")
            inside = found = True
            continue
        if inside and keyword == ".ends":
            inside = False
            continue
        if inside:
            body.append((number, fields))
    if not found:
        raise MeasurementError(f"{path.name}: no subcircuit {name}")
    if inside:
        raise MeasurementError(f"{path.name}: {name} has no .ends")

    # read the one inductor and the one resistor
    values = {"l": [], "r": []}
    for number, fields in body:
        kind = fields[0][0].lower()
        if kind not in values or len(fields) != 4:
            raise MeasurementError(
                f"{path.name} line {number}: {name} may hold only an inductor and a resistor")
        try:
            values[kind].append(spice_number(fields[3]))
        except MeasurementError as error:
            raise MeasurementError(f"{path.name} line {number}: {error}") from error
    if len(values["l"]) != 1 or len(values["r"]) != 1:
        raise MeasurementError(f"{path.name}: {name} needs one inductor and one resistor")
    inductance, resistance = values["l"][0], values["r"][0]
    if not inductance > 0 or resistance < 0:
        raise MeasurementError(f"{path.name}: {name} values out of range")
    return inductance, resistance


# Transistor reference

@dataclasses.dataclass
class Hold:
    """Running state of one code, over whole periods at the end of its hold."""

    code: int
    frequency_hz: float
    amplitude_v: float
    peak_v: float
    common_mode_v: float
    tail_v: float
    gate_amplitude_v: float
    envelope_drift: float
    frequency_drift: float
    harmonics: dict


def phasors(time, signal, fundamental, start, periods, count=HARMONICS):
    """Mean and complex amplitudes of harmonics 1 to COUNT over whole periods."""
    length = periods / fundamental
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise MeasurementError("harmonic window exceeds the data")
    points = 200 * count * periods
    grid = start + length * numpy.arange(points) / points
    samples = numpy.interp(grid, time, signal)
    phase = 2 * math.pi * fundamental * (grid - start)
    values = [2 * numpy.mean(samples * numpy.exp(-1j * k * phase)) for k in range(1, count + 1)]
    return float(samples.mean()), values


def measure_hold(data, code, start, stop):
    time = data["time"]
    if time[-1] < stop - 1e-12:
        raise MeasurementError(
            f"code {code}: the record ends at {time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    positive, negative = data["tank_p"], data["tank_n"]
    differential = positive - negative

    # find whole periods of the differential tank voltage
    fundamental = frequency(time, differential, 0.0, start, stop)
    periods = int(math.floor((stop - start) * fundamental * (1 + 1e-9)))
    first = stop - periods / fundamental

    # measure the envelope's and the frequency's drift across the window
    # An unsettled hold is not an error here: the bench prints each drift as a
    # figure with its limit, so that a drifting circuit fails its rows and the
    # model's other figures are still printed.
    centres, amplitudes = envelope(time, differential)
    try:
        peak, envelope_drift = settled(centres, amplitudes, first, stop)
        _, f_drift = frequency_drift(time, differential, 0.0, start, stop,
                                     minimum_cycles=3)
    except MeasurementError as error:
        raise MeasurementError(f"code {code}: {error}") from error

    # take the harmonics of each node and the averages
    harmonics = {}
    for node in ("tank_p", "tank_n"):
        harmonics[node] = phasors(time, data[node], fundamental, first, periods)
    _, differential_phasors = phasors(time, differential, fundamental, first, periods, 1)
    _, gate_phasors = phasors(time, 0.5 * (data["xdut.xdoubler.gp"] - data["xdut.xdoubler.gn"]),
                              fundamental, first, periods, 1)
    common = time_average(time, 0.5 * (positive + negative), first, stop)
    tail = time_average(time, data["xdut.xcore.tail"], first, stop)
    return Hold(code=code, frequency_hz=fundamental, amplitude_v=abs(differential_phasors[0]),
                peak_v=peak, common_mode_v=common, tail_v=tail,
                gate_amplitude_v=abs(gate_phasors[0]), envelope_drift=envelope_drift,
                frequency_drift=f_drift, harmonics=harmonics)


TRANSISTOR_COLUMNS = ["tank_p", "tank_n", "xdut.xcore.tail", "xdut.xdoubler.gp", "xdut.xdoubler.gn"]


def read_transistor_run(path, holds, window):
    """Hold figures for each (code, end of hold) from the transistor run."""
    data = read_wrdata(path, required=TRANSISTOR_COLUMNS)
    return [measure_hold(data, code, end - window, end) for code, end in holds]


def drive_lines(hold, frequency_hz=None):
    """Series sine sources that replay a hold's harmonics on drive_p and drive_n.

    The first source of each chain carries the node's mean, so its current is
    the node's current.
    """
    fundamental = hold.frequency_hz if frequency_hz is None else frequency_hz
    lines = []
    for node, side in (("tank_p", "p"), ("tank_n", "n")):
        mean, values = hold.harmonics[node]
        previous = f"drive_{side}"
        for k, value in enumerate(values, start=1):
            following = f"drive_{side}{k}" if k < len(values) else "0"
            offset = mean if k == 1 else 0.0
            # a phasor a e^(j phi) is a sin(w t + phi + 90 deg)
            phase = math.degrees(numpy.angle(value)) + 90.0
            lines.append(f"vdrive_{side}{k} {previous} {following} "
                         f"sin({offset:.9g} {abs(value):.9g} {k * fundamental:.9g} 0 0 {phase:.6g})")
            previous = following
    return lines


def read_load_run(path, frequency_hz, stop, window, tolerance):
    """Effective differential capacitance over two successive windows at the end."""
    data = read_wrdata(path, required=["tank_p", "tank_n", "i(vdrive_p1)", "i(vdrive_n1)"])
    time = data["time"]
    if time[-1] < stop - 1e-12:
        raise MeasurementError(f"{pathlib.Path(path).name}: the record ends at "
                               f"{time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    voltage = data["tank_p"] - data["tank_n"]

    # The sources' currents flow out of the circuit, so the current into each
    # tank node is minus the source current.
    current = 0.5 * (data["i(vdrive_n1)"] - data["i(vdrive_p1)"])
    values = []
    for begin in (stop - 2 * window, stop - window):
        keep = (time >= begin) & (time <= begin + window)
        values.append(effective_capacitance_f(time[keep], voltage[keep], current[keep],
                                              frequency_hz))
    earlier, later = values
    if not later > 0:
        raise MeasurementError(f"{pathlib.Path(path).name}: capacitance {later:.4g} F is not positive")
    if abs(later - earlier) > tolerance * later:
        raise MeasurementError(
            f"{pathlib.Path(path).name}: windows differ by {100 * (later / earlier - 1):+.3f}%, "
            f"more than {100 * tolerance:g}%")
    return later


def frequency_errors_pct(model_hz, transistor_hz):
    """Error of each model frequency against its transistor frequency, in percent."""
    if len(model_hz) != len(transistor_hz) or not len(model_hz):
        raise MeasurementError("one model frequency for each transistor frequency")
    return [100 * abs(model - reference) / reference
            for model, reference in zip(model_hz, transistor_hz)]


# Interpolation over the measured codes

def over_codes(codes, values, count):
    """Values at every code, linear between measured codes, held beyond them."""
    return [float(value) for value in numpy.interp(numpy.arange(count), codes, values)]


def codes_by_capacitance(codes, frequencies, count):
    """Frequency of every code, linear in 1/f^2 between measured codes."""
    inverse = numpy.interp(numpy.arange(count), codes, 1.0 / numpy.asarray(frequencies) ** 2)
    return [float(value) for value in 1.0 / numpy.sqrt(inverse)]


# Linear runs

def read_columns(path, names):
    """A wrdata table whose header is NAMES, as a dict of arrays."""
    path = pathlib.Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path.name}: cannot read ({error})") from error
    if not lines or [name.lower() for name in lines[0]] != [name.lower() for name in names]:
        raise MeasurementError(f"{path.name}: header is not {' '.join(names)}")
    try:
        table = numpy.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path.name}: {error}") from error
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path.name}: fewer than two full rows")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path.name}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_echoes(text, tag, count):
    """Values printed by the deck as 'TAG INDEX VALUE', one for each index."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == tag:
            try:
                index, value = int(fields[1]), float(fields[2])
            except ValueError as error:
                raise MeasurementError(f"{tag}: unreadable line {line!r}") from error
            if index in found:
                raise MeasurementError(f"{tag} {index} printed twice")
            if not math.isfinite(value):
                raise MeasurementError(f"{tag} {index} is not finite")
            found[index] = value
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise MeasurementError(f"{tag}: no value for {', '.join(map(str, missing))}")
    return [found[index] for index in range(count)]


# Kit mismatch

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}


def _evaluate(node, names):
    if isinstance(node, ast.Expression):
        return _evaluate(node.body, names)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in names:
        return names[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left, names), _evaluate(node.right, names))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_evaluate(node.operand, names)
    raise MeasurementError(f"unexpected term in a kit expression: {ast.dump(node)}")


def arithmetic(expression, names):
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise MeasurementError(f"unreadable kit expression {expression!r}") from error
    return _evaluate(tree, names)


def threshold_sigma_v(models, device, width, length):
    """One device's threshold mismatch sigma from the kit's continuous models.

    The kit draws swx_vth = sw_mm_vth0 AGAUSS(0, 1) / sqrt(l w mult) and scales
    it by the device's delvto expression.
    """
    models = pathlib.Path(models)
    try:
        global_text = (models / "models_global.spice").read_text()
        fet_text = (models / "models_fet.spice").read_text()
    except OSError as error:
        raise MeasurementError(f"kit models: cannot read ({error})") from error

    # read the mismatch coefficient
    match = re.search(rf"sw_mm_vth0_{re.escape(device)}\s*=\s*(\S+)", global_text)
    if not match:
        raise MeasurementError(f"models_global.spice: no sw_mm_vth0_{device}")
    coefficient = spice_number(match.group(1).rstrip(";"))

    # find the device's subcircuit and its two lines
    start = re.search(rf"^\.subckt\s+{re.escape(device)}\s", fet_text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise MeasurementError(f"models_fet.spice: no subcircuit {device}")
    end = fet_text.find(".model", start.end())
    body = fet_text[start.end():end if end > 0 else None]
    draw = re.search(r"^\+\s*swx_vth\s*=\s*\{(.*)\}", body, re.MULTILINE)
    scale = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}", body, re.MULTILINE)
    if not draw or not scale:
        raise MeasurementError(f"models_fet.spice: {device} has no swx_vth or delvto line")
    expected = f"sw_mm_vth0_{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if expected not in draw.group(1).replace(" ", ""):
        raise MeasurementError(f"models_fet.spice: {device} draws its threshold in another form")
    factor = arithmetic(scale.group(1).replace(" ", ""), {"swx_vth": 1.0, "l": length, "w": width})
    return coefficient / math.sqrt(length * width) * factor
