"""Model bench measurements on known inputs."""
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

from clockmeas.waveform import MeasurementError, worst
from model import clock_model, measurements
from model.clock_model import ModelError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NS = 1e-9
PDK_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" \
    / "combined" / "continuous"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def write_wrdata(path, time, columns):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    header = " " + "".join(f"{name:<15} " for name in ["time", *columns])
    table = numpy.column_stack([time, *columns.values()])
    numpy.savetxt(path, table, fmt="% .10e", delimiter=" ", header=header, comments="")


# Coil

def test_coil_of_the_project():
    print("reading cells/coils.spice")
    inductance, resistance = measurements.read_coil(ROOT / "cells" / "coils.spice")
    assert inductance == pytest.approx(2.65e-9)
    assert resistance == pytest.approx(3.663)
    inductance, resistance = measurements.read_coil(ROOT / "cells" / "coils.spice", "load_coil")
    assert inductance == pytest.approx(3.0e-9)
    assert resistance == pytest.approx(10.367)


def test_coil_of_a_known_file():
    inductance, resistance = measurements.read_coil(CASES / "model_coils.spice")
    assert inductance == pytest.approx(1.5e-9)
    assert resistance == pytest.approx(2.07)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit"),
    (".subckt tank_coil a b\nltank a mid 2.7n\nrtank mid b 3.7\n", "no .ends"),
    (".subckt tank_coil a b\nltank a mid two\nrtank mid b 3.7\n.ends\n", "not a SPICE number"),
    (".subckt tank_coil a b\nltank a mid 2.7n\n.ends\n", "one inductor and one resistor"),
    (".subckt tank_coil a b\nltank a mid 2.7n\nrtank mid b 3.7\nctank a b 1p\n.ends\n",
     "only an inductor and a resistor"),
    (".subckt tank_coil a b\nltank a mid 2.7n\nrtank mid b 3.7\n.ends\n"
     ".subckt tank_coil a b\nltank a mid 2.7n\nrtank mid b 3.7\n.ends\n", "defined twice"),
    (".subckt tank_coil a b\nltank a mid -2.7n\nrtank mid b 3.7\n.ends\n", "out of range"),
])
def test_garbled_coil_fails(tmp_path, text, message):
    path = tmp_path / "coils.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measurements.read_coil(path)


# Transistor run

HOLDS = [(0, 34 * NS, 2.41e9, 1.34, 0.56), (5, 42 * NS, 2.23e9, 1.22, 0.54),
         (7, 50 * NS, 2.16e9, 1.18, 0.53), (15, 58 * NS, 1.94e9, 1.05, 0.51)]


def transistor_record(path, stop=58 * NS, drop=None, third=0.05):
    time = numpy.arange(0, stop + 1e-15, 2e-12)
    frequency = numpy.full_like(time, HOLDS[0][2])
    amplitude = numpy.full_like(time, HOLDS[0][3])
    common = numpy.full_like(time, HOLDS[0][4])
    for (_, end, *_), (_, _, following, level, middle) in zip(HOLDS, HOLDS[1:]):
        frequency[time > end] = following
        amplitude[time > end] = level
        common[time > end] = middle

    # keep the phase continuous across each frequency step
    phase = 2 * math.pi * numpy.concatenate(([0.0], numpy.cumsum(frequency[1:] * numpy.diff(time))))
    half = 0.5 * amplitude * numpy.sin(phase) + third * numpy.sin(3 * phase)
    columns = {"tank_p": common + half, "tank_n": common - half,
               "xdut.xcore.tail": 1.1 + 0.01 * numpy.sin(2 * phase),
               "xdut.xdoubler.gp": 1.2 + 0.25 * numpy.sin(phase),
               "xdut.xdoubler.gn": 1.2 - 0.25 * numpy.sin(phase)}
    if drop:
        del columns[drop]
    write_wrdata(path, time, columns)


def test_transistor_run_of_known_waveforms(tmp_path):
    path = tmp_path / "model_transistors.txt"
    transistor_record(path)
    print("reading a synthetic transistor run")
    holds = measurements.read_transistor_run(path, [(code, end) for code, end, *_ in HOLDS], 4 * NS)
    for hold, (code, _, frequency, amplitude, common) in zip(holds, HOLDS):
        assert hold.code == code
        assert hold.frequency_hz == pytest.approx(frequency, rel=1e-5)
        assert hold.amplitude_v == pytest.approx(amplitude, rel=1e-3)
        assert hold.common_mode_v == pytest.approx(common, abs=1e-3)
        assert hold.tail_v == pytest.approx(1.1, abs=1e-3)
        assert hold.gate_amplitude_v == pytest.approx(0.25, rel=1e-3)
        assert abs(hold.envelope_drift) < 1e-3
        assert abs(hold.frequency_drift) < 1e-5

        # the third harmonic lowers the peak below the fundamental
        assert hold.peak_v == pytest.approx(amplitude - 0.1, abs=0.01)
        _, positive = hold.harmonics["tank_p"]
        assert abs(positive[2]) == pytest.approx(0.05, rel=1e-2)


def test_transistor_run_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "model_transistors.txt"
    transistor_record(path, drop="xdut.xdoubler.gn")
    with pytest.raises(MeasurementError, match="no column"):
        measurements.read_transistor_run(path, [(0, 34 * NS)], 4 * NS)


def test_short_transistor_run_fails(tmp_path):
    path = tmp_path / "model_transistors.txt"
    transistor_record(path, stop=48 * NS)
    with pytest.raises(MeasurementError, match="ends at"):
        measurements.read_transistor_run(path, [(code, end) for code, end, *_ in HOLDS], 4 * NS)


def test_drifting_envelope_is_measured(tmp_path):
    # The amplitude grows 0.006 V a ns. The envelope is read over the eight
    # whole periods before 10 ns, 3.64 ns, whose mean amplitude is 0.649 V:
    # a drift of +3.4%.
    time = numpy.arange(0, 10 * NS + 1e-15, 2e-12)
    half = 0.6 * (1 + 0.01 * time / NS) * numpy.sin(2 * math.pi * 2.2e9 * time)
    columns = {"tank_p": 0.5 + half, "tank_n": 0.5 - half, "xdut.xcore.tail": 1.1 + 0 * time,
               "xdut.xdoubler.gp": 1.2 + half / 3, "xdut.xdoubler.gn": 1.2 - half / 3}
    path = tmp_path / "model_transistors.txt"
    write_wrdata(path, time, columns)
    hold = measurements.read_transistor_run(path, [(0, 10 * NS)], 4 * NS)[0]
    window = 8 / 2.2e9
    mean = 0.6 * (1 + 0.01 * (10 * NS - window / 2) / NS)
    assert hold.envelope_drift == pytest.approx(0.006 * window / NS / mean, rel=0.02)
    assert abs(hold.frequency_drift) < 1e-5


# A chirp of CHIRP across each 4 ns window reads as a frequency drift of CHIRP,
# with its sign.
@pytest.mark.parametrize("chirp", [3e-4, -3e-4])
def test_drifting_frequency_is_measured(tmp_path, chirp):
    time = numpy.arange(0, 20 * NS + 1e-15, 2e-12)
    ramp = numpy.clip((time - 6 * NS) / (4 * NS), 0, None)
    frequency = 2.2e9 * (1 + chirp * (ramp - numpy.clip(ramp - 1, 0, None)))
    frequency[time > 10 * NS] = 2.1e9 * (1 + chirp * (time[time > 10 * NS] - 16 * NS) / (4 * NS))
    phase = 2 * math.pi * numpy.concatenate(([0.0], numpy.cumsum(frequency[1:] * numpy.diff(time))))
    half = 0.6 * numpy.sin(phase)
    columns = {"tank_p": 0.5 + half, "tank_n": 0.5 - half, "xdut.xcore.tail": 1.1 + 0 * time,
               "xdut.xdoubler.gp": 1.2 + half / 3, "xdut.xdoubler.gn": 1.2 - half / 3}
    path = tmp_path / "model_transistors.txt"
    write_wrdata(path, time, columns)
    holds = measurements.read_transistor_run(path, [(0, 10 * NS), (5, 20 * NS)], 4 * NS)
    for hold in holds:
        assert hold.frequency_drift == pytest.approx(chirp, rel=0.1)
        assert abs(hold.envelope_drift) < 1e-3
    assert holds[0].frequency_hz == pytest.approx(2.2e9 * (1 + chirp / 2), rel=2e-5)
    assert holds[1].frequency_hz == pytest.approx(2.1e9 * (1 + chirp / 2), rel=2e-5)


# The first hold's frequency drift is printed apart from the later holds'
# worst, and the envelope's worst over every hold, in both orders.
@pytest.mark.parametrize("drifts, expected", [
    ([(0.002, 2e-5), (-0.004, -3e-4), (0.001, 1e-4)], (0.4, 0.002, 0.03)),
    ([(-0.004, -3e-4), (0.002, 2e-5), (0.001, -1e-4)], (0.4, 0.03, 0.01)),
])
def test_drift_figures(capsys, drifts, expected):
    bench = load_bench()
    holds = [measurements.Hold(code=code, frequency_hz=2.2e9, amplitude_v=0.6, peak_v=0.6,
                               common_mode_v=1.0, tail_v=1.1, gate_amplitude_v=0.25,
                               envelope_drift=envelope, frequency_drift=tone, harmonics={})
             for code, (envelope, tone) in zip((0, 5, 15), drifts)]
    bench.drift_figures(holds)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hold_envelope_drift_pct"]) == pytest.approx(expected[0])
    assert float(printed["first_hold_frequency_drift_pct"]) == pytest.approx(expected[1])
    assert float(printed["step_hold_frequency_drift_pct"]) == pytest.approx(expected[2])


# Drive replay

def sine_sum(lines, time):
    """Evaluate a chain of SPICE sin sources at TIME."""
    total = numpy.zeros_like(time)
    for line in lines:
        offset, amplitude, frequency, _, _, phase = map(float, line.split("sin(")[1].rstrip(")").split())
        total += offset + amplitude * numpy.sin(2 * math.pi * frequency * time + math.radians(phase))
    return total


def test_drive_replays_the_harmonics(tmp_path):
    path = tmp_path / "model_transistors.txt"
    transistor_record(path)
    hold = measurements.read_transistor_run(path, [(0, 34 * NS)], 4 * NS)[0]
    lines = measurements.drive_lines(hold)
    positive = [line for line in lines if line.startswith("vdrive_p")]
    negative = [line for line in lines if line.startswith("vdrive_n")]
    assert len(positive) == measurements.HARMONICS
    assert positive[0].split()[1:3] == ["drive_p", "drive_p1"]
    assert positive[-1].split()[2] == "0"

    # The drive starts where the measured whole periods start, so the replay
    # at time t is the record at t plus that start.
    periods = math.floor(4 * NS * hold.frequency_hz * (1 + 1e-9))
    start = 34 * NS - periods / hold.frequency_hz
    time = numpy.linspace(0, 4 / 2.41e9, 4001)
    replay = sine_sum(positive, time) - sine_sum(negative, time)
    phase = 2 * math.pi * 2.41e9 * (time + start)
    expected = 1.34 * numpy.sin(phase) + 0.1 * numpy.sin(3 * phase)
    assert numpy.max(numpy.abs(replay - expected)) < 2e-3
    assert numpy.mean(sine_sum(positive, time)) == pytest.approx(0.56, abs=1e-3)


# Load run

def load_record(path, capacitance, stop=12 * NS, frequency=2.2e9, growth=0.0):
    time = numpy.arange(0, stop + 1e-15, 1e-12)
    omega = 2 * math.pi * frequency
    half = 0.6 * numpy.sin(omega * time)
    slope = 0.6 * omega * numpy.cos(omega * time)
    value = capacitance * (1 + growth * time / stop)

    # a differential capacitor draws C dv/dt into tank_p, so its source carries minus that
    current = 2 * value * slope
    write_wrdata(path, time, {"tank_p": 0.55 + half, "tank_n": 0.55 - half,
                              "i(vdrive_p1)": -current / 2 - 1e-3,
                              "i(vdrive_n1)": current / 2 - 1e-3})


def test_load_run_of_a_known_capacitor(tmp_path):
    path = tmp_path / "loads.txt"
    load_record(path, 1.5e-12)
    found = measurements.read_load_run(path, 2.2e9, 12 * NS, 3 * NS, 0.003)
    assert found == pytest.approx(1.5e-12, rel=1e-4)


def test_load_run_with_moving_windows_fails(tmp_path):
    path = tmp_path / "loads.txt"
    load_record(path, 1.5e-12, growth=0.05)
    with pytest.raises(MeasurementError, match="windows differ"):
        measurements.read_load_run(path, 2.2e9, 12 * NS, 3 * NS, 0.003)


def test_load_run_of_the_wrong_sign_fails(tmp_path):
    path = tmp_path / "loads.txt"
    load_record(path, -1.5e-12)
    with pytest.raises(MeasurementError, match="not positive"):
        measurements.read_load_run(path, 2.2e9, 12 * NS, 3 * NS, 0.003)


def test_short_load_run_fails(tmp_path):
    path = tmp_path / "loads.txt"
    load_record(path, 1.5e-12, stop=8 * NS)
    with pytest.raises(MeasurementError, match="ends at"):
        measurements.read_load_run(path, 2.2e9, 12 * NS, 3 * NS, 0.003)


# Worst-of picks

@pytest.mark.parametrize("model, expected", [
    ([2.02e9, 2.2e9, 1.9e9], 1.0),
    ([2.0e9, 2.2e9, 1.919e9], 1.0),
])
def test_largest_frequency_error_in_both_orders(model, expected):
    errors = measurements.frequency_errors_pct(model, [2.0e9, 2.2e9, 1.9e9])
    assert worst(errors, "max") == pytest.approx(expected, rel=1e-6)


def overlap_parameters(bank):
    return clock_model.Parameters(
        corner="tt", source="test", vdd=1.8, temperature_c=27, inductance_h=2.7e-9,
        coil_resistance_ohm=0.0, vtune_v=[0.0, 0.9, 1.8], amplitude_v=[1.2],
        load_capacitance_f=[[1.7e-12, 1.6e-12, 1.5e-12]], code_amplitude_v=[1.2] * 16,
        bank_capacitance_f=bank)


@pytest.mark.parametrize("narrow", [1, 14])
def test_smallest_overlap_in_both_orders(narrow):
    # The loads span 200 fF over vtune. Steps of 60 fF overlap by about 233%
    # of a step, and one step of 150 fF by 33.3% wherever it lies: at code 0,
    # (1.65^-0.5 - 1.7^-0.5) / (1.6^-0.5 - 1.75^-0.5) with C in pF.
    steps = [60e-15] * 15
    steps[narrow - 1] = 150e-15
    bank = [0.0] + list(numpy.cumsum(steps))
    found = clock_model.overlap_percent(overlap_parameters(bank))
    assert found == pytest.approx(33.3, abs=0.1)


def test_calibration_error_in_both_directions():
    table = [2.40e9, 2.30e9, 2.22e9, 2.16e9]
    assert clock_model.calibration_error_steps(table, 2, 2.2e9) == pytest.approx(20 / 60)
    assert clock_model.calibration_error_steps(table, 1, 2.2e9) == pytest.approx(100 / 80)


# Interpolation over codes

def test_interpolation_over_codes():
    values = measurements.over_codes([0, 5, 7, 15], [1.3, 1.2, 1.15, 1.0], 16)
    assert values[0] == 1.3 and values[15] == 1.0
    assert values[6] == pytest.approx(1.175)
    frequencies = measurements.codes_by_capacitance([0, 15], [2.4e9, 1.9e9], 16)
    # 1/f^2 is linear in the code
    inverse = 1 / numpy.asarray(frequencies) ** 2
    assert numpy.allclose(numpy.diff(inverse), numpy.diff(inverse)[0])


# Linear run outputs

def test_echoes_read_and_fail():
    text = "bank_code 1 2.0E-13\nnoise\nbank_code 0 1.0E-13\n"
    assert measurements.read_echoes(text, "bank_code", 2) == [1.0e-13, 2.0e-13]
    with pytest.raises(MeasurementError, match="no value for 2"):
        measurements.read_echoes(text, "bank_code", 3)
    with pytest.raises(MeasurementError, match="twice"):
        measurements.read_echoes(text + "bank_code 1 3e-13\n", "bank_code", 2)
    with pytest.raises(MeasurementError, match="unreadable"):
        measurements.read_echoes("bank_code 1 abc\n", "bank_code", 2)


def test_noise_table_read_and_fail(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-11\n 1e4 1e-11\n")
    table = measurements.read_columns(path, ["frequency", "onoise_spectrum"])
    assert list(table["onoise_spectrum"]) == [2e-11, 1e-11]
    path.write_text(" frequency inoise_spectrum\n 1e3 2e-11\n 1e4 1e-11\n")
    with pytest.raises(MeasurementError, match="header"):
        measurements.read_columns(path, ["frequency", "onoise_spectrum"])
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-11\n")
    with pytest.raises(MeasurementError, match="two full rows"):
        measurements.read_columns(path, ["frequency", "onoise_spectrum"])


# Doubler imbalance

def test_doubler_rejection_hand_worked():
    # 0.5 V of drive against 2 x 10 mV is 25, a load that passes 2 f0 ten times
    # better makes 250, 47.96 dB
    assert clock_model.doubler_rejection_db(0.5, 0.01, 10.0) == pytest.approx(47.959, abs=1e-3)
    assert clock_model.doubler_rejection_db(0.5, 0.02, 10.0) == pytest.approx(41.938, abs=1e-3)
    with pytest.raises(ModelError):
        clock_model.doubler_rejection_db(0.5, 0.0, 10.0)


@pytest.mark.skipif(not PDK_MODELS.is_dir(), reason="the sky130A kit is not installed")
def test_threshold_sigma_from_the_kit():
    # 3.356 mV um / sqrt(0.15 x 30) is 1.582 mV, and the kit's delvto scales it
    # by 1.4187 x 0.9732 x 1.0114 for L 0.15 and W 30
    sigma = measurements.threshold_sigma_v(PDK_MODELS, "sky130_fd_pr__nfet_01v8", 30, 0.15)
    assert sigma == pytest.approx(2.209e-3, rel=1e-3)
    smaller = measurements.threshold_sigma_v(PDK_MODELS, "sky130_fd_pr__nfet_01v8", 7.5, 0.15)
    assert smaller > 1.9 * sigma


def test_threshold_sigma_from_a_garbled_kit_fails(tmp_path):
    (tmp_path / "models_global.spice").write_text("+ sw_mm_vth0_nokit_nfet = 3e-3\n")
    (tmp_path / "models_fet.spice").write_text(".subckt nokit_nfet d g s b\n+ delvto = {swx_vth}\n")
    with pytest.raises(MeasurementError, match="no swx_vth"):
        measurements.threshold_sigma_v(tmp_path, "nokit_nfet", 30, 0.15)
    with pytest.raises(MeasurementError, match="no sw_mm_vth0"):
        measurements.threshold_sigma_v(tmp_path, "nokit_pfet", 30, 0.15)


def test_pair_geometry_of_a_netlist(tmp_path):
    bench = load_bench()
    text = (".subckt doubler_core inp inn dbl vbias tail vdd vss\n"
            "X1 mid gn tail vss sky130_fd_pr__nfet_01v8 ad=4.95 w=30 l=0.15 nf=8\n"
            "X2 tail gp mid vss sky130_fd_pr__nfet_01v8 ad=4.95 w=30 l=0.15 nf=8\n"
            "X0 dbl vdd mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16\n.ends\n")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert bench.pair_geometry(path) == (30.0, 0.15)
    path.write_text(text.replace("w=30 l=0.15 nf=8\nX2", "w=20 l=0.15 nf=8\nX2"))
    with pytest.raises(bench.BenchError, match="differ"):
        bench.pair_geometry(path)
    path.write_text(text.replace(" gp ", " gq "))
    with pytest.raises(bench.BenchError, match="expected one pair device"):
        bench.pair_geometry(path)


# Bench plumbing

def test_open_top_drops_the_tank_coil(tmp_path):
    bench = load_bench()
    top, fixture = bench.open_top(tmp_path)
    text = top.read_text()
    assert "tank_coil" not in text
    assert "load_coil" in text
    assert f".include {top}" in fixture.read_text()


def test_failed_simulation_raises(tmp_path):
    bench = load_bench()
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0 1k\nv1 a 0 dc 1\n.control\ntran 1p 1n\n"
                    "wrdata broken.txt v(nonexistent)\n.endc\n.end\n")
    print("running a deck that fails")
    with pytest.raises(bench.BenchError):
        bench.run_spice(deck, ["broken.txt"])


def test_bench_without_its_setting_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not set" in result.stderr
    assert "=" not in result.stderr


def test_equal_drive_amplitudes_fail():
    parameters = overlap_parameters([0.0] + [60e-15 * code for code in range(1, 16)])
    parameters.amplitude_v = [1.2, 1.2]
    parameters.load_capacitance_f = [[1.7e-12, 1.6e-12, 1.5e-12]] * 2
    with pytest.raises(ModelError, match="must differ"):
        parameters.check()
