"""Bench post script tests on synthetic waveforms."""
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
NS = 1e-9
VDD = 1.8
SCRIPTS = ["post_bands.py", "post_tuning.py", "post_swing.py", "post_suppression.py",
           "post_startup.py", "post_current.py", "post_doubler_core.py", "post_idle.py"]


def uneven_time(stop, step=4e-12, seed=3):
    # jitter each step between half and one and a half nominal steps
    generator = numpy.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.append(time[time < stop - 0.1 * step], stop)


def write_wrdata(path, time, columns):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    header = " " + "".join(f"{name:<15} " for name in ["time", *columns])
    table = numpy.column_stack([time, *columns.values()])
    numpy.savetxt(path, table, fmt="% .8e", delimiter=" ", header=header, comments="")


def run_post(script, folder, vdd=VDD, environment=None):
    if environment is None:
        environment = dict(os.environ, SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER="tt")
        environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, str(BENCHES / script)]
    if folder is not None:
        command.append(str(folder))
    result = subprocess.run(command, capture_output=True, text=True, env=environment,
                            cwd=ROOT, timeout=120)
    sys.stderr.write(result.stderr)

    # every stdout line must be a figure
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"{script} printed {line!r}"
        figures[name] = float(value)
    return result.returncode, figures


def phase_of(time, frequency):
    increments = 0.5 * (frequency[1:] + frequency[:-1]) * numpy.diff(time)
    return 2 * math.pi * numpy.concatenate(([0.0], numpy.cumsum(increments)))


def square(phase, swing, vdd=VDD):
    return vdd / 2 + swing / 2 * numpy.tanh(6 * numpy.sin(phase)) / math.tanh(6)


def enable_ramp(time, at=1 * NS, vdd=VDD):
    return numpy.interp(time, [0, at, at + 50e-12, time[-1]], [0, 0, vdd, vdd])


def settling(time, final, start=1 * NS, constant=0.4 * NS):
    return final * (1 - numpy.exp(-numpy.clip(time - start, 0, None) / constant))


# sweep the bands

SWEEP_START = 9 * NS
CODE_STEP = 4 * NS


def tank_frequency(code):
    return (2.45 - 0.04 * code) * 1e9


def bank_table(light=None, heavy=None):
    # tank frequencies whose capacitance steps are 1 LSB but for the (code, step) pairs given
    steps = numpy.ones(15)
    for change in (light, heavy):
        if change is not None:
            steps[change[0]] = change[1]
    steps *= 15 / steps.sum()
    capacitance = numpy.concatenate(([1.0], 1.0 + 0.04 * numpy.cumsum(steps)))
    return 2.45e9 / numpy.sqrt(capacitance), steps - 1


def write_bands(folder, broken=(), weak=(), high_common=(), small_clk1x=(), drift=False,
                table=None, clock_offset=None, chirp=None):
    time = uneven_time(SWEEP_START + 15 * CODE_STEP)
    code = numpy.where(time < SWEEP_START, 0,
                       numpy.minimum(15, (time - SWEEP_START) // CODE_STEP + 1)).astype(int)
    tank = tank_frequency(code) if table is None else table[code]

    # ramp the tank frequency through the last 3 ns of the given codes
    if chirp is not None:
        ends = SWEEP_START + code * CODE_STEP
        progress = numpy.clip((time - (ends - 3 * NS)) / (3 * NS), 0, 1)
        tank = tank * (1 + numpy.vectorize(lambda value: chirp.get(value, 0.0))(code) * progress)
    phase = phase_of(time, tank)

    # offset the doubled output's frequency by the given fractions
    clock_phase = 2 * phase
    if clock_offset is not None:
        offset = numpy.vectorize(lambda value: clock_offset.get(value, 0.0))(code)
        clock_phase = phase_of(time, 2 * tank * (1 + offset))

    # settle the tank, with an optional slow growth before the sweep
    amplitude = settling(time, 0.8)
    if drift:
        amplitude *= 1 + 0.03 * numpy.clip((time - 5 * NS) / (4 * NS), 0, 1)
    columns = {"v(en)": enable_ramp(time)}

    # drive the band inputs just ahead of each code change
    changes = [SWEEP_START + step * CODE_STEP for step in range(15)]
    for bit in range(4):
        points, levels = [0.0], [0.0]
        for value, change in enumerate(changes, start=1):
            level = VDD * ((value >> bit) & 1)
            points += [change - 51e-12, change - 1e-12]
            levels += [levels[-1], level]
        columns[f"v(band{bit})"] = numpy.interp(time, points, levels)

    # build the tank, doubled output and fundamental buffer
    columns["v(tank_p)"] = 0.9 + amplitude / 2 * numpy.sin(phase)
    columns["v(tank_n)"] = 0.9 - amplitude / 2 * numpy.sin(phase)
    multiple = numpy.where(numpy.isin(code, broken), 1, 2)
    swing = numpy.where(numpy.isin(code, weak), 0.9, VDD)
    clock_phase = numpy.where(multiple == 2, clock_phase, phase)
    columns["v(clk2x)"] = square(clock_phase, numpy.minimum(swing, 4 * amplitude))
    common = numpy.where(numpy.isin(code, high_common), 1.85, 1.2)
    half = numpy.where(numpy.isin(code, small_clk1x), 0.075, 0.15)
    wave = numpy.tanh(4 * numpy.sin(phase)) / math.tanh(4)
    columns["v(clk1x_p)"] = common + half * wave
    columns["v(clk1x_n)"] = common - half * wave
    write_wrdata(folder / "bands.txt", time, columns)


def test_bands_all_pass(tmp_path):
    write_bands(tmp_path)
    code, figures = run_post("post_bands.py", tmp_path)
    assert code == 0
    assert figures["bands_ok"] == 16
    assert figures["measure_errors"] == 0
    for band in range(16):
        assert figures[f"band_{band}_ftank_ghz"] == pytest.approx(tank_frequency(band) / 1e9,
                                                                  rel=1e-3)
        assert figures[f"band_{band}_f2x_ghz"] == pytest.approx(2 * tank_frequency(band) / 1e9,
                                                                rel=1e-3)
    assert figures["clk1x_swing_min_v"] == pytest.approx(0.6, rel=0.01)
    assert figures["clk1x_cm_min_v"] == pytest.approx(1.2, rel=0.01)
    assert figures["clk1x_cm_max_v"] == pytest.approx(1.2, rel=0.01)


def test_bands_dnl_of_equal_frequency_steps(tmp_path):
    # The last of the 40 MHz steps from 2.45 to 1.85 GHz is 1/1.85^2 - 1/1.89^2 =
    # 0.012237 against a mean of (1/1.85^2 - 1/2.45^2) / 15 = 0.0083722.
    write_bands(tmp_path)
    code, figures = run_post("post_bands.py", tmp_path)
    assert figures["dnl_max_lsb"] == pytest.approx(0.4617, abs=0.01)


@pytest.mark.parametrize("light, heavy, expected", [
    ((7, 0.55), (12, 1.3), 0.45),
    ((7, 0.7), (12, 1.45), 0.45),
    ((3, 0.8), (8, 1.1), 0.2)])
def test_bands_dnl_takes_the_larger_error_either_sign(tmp_path, light, heavy, expected):
    table, errors = bank_table(light, heavy)
    write_bands(tmp_path, table=table)
    code, figures = run_post("post_bands.py", tmp_path)
    assert code == 0
    assert abs(errors).max() == pytest.approx(expected, abs=0.02)
    assert figures["dnl_max_lsb"] == pytest.approx(abs(errors).max(), abs=0.01)
    assert figures["bands_ok"] == 16
    assert figures["measure_errors"] == 0


def test_bands_dnl_fails_without_every_band(tmp_path):
    # a code whose tank cannot be timed leaves the bank steps unjudged
    write_bands(tmp_path, table=bank_table()[0])
    path = tmp_path / "bands.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    tank_p, tank_n = names.index("v(tank_p)"), names.index("v(tank_n)")
    for number in range(1, len(lines)):
        fields = lines[number].split()
        if SWEEP_START + 4 * CODE_STEP < float(fields[0]) < SWEEP_START + 5 * CODE_STEP:
            fields[tank_p] = fields[tank_n] = "9.0e-01"
            lines[number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post("post_bands.py", tmp_path)
    assert code == 0
    assert figures["band_5_ftank_ghz"] == 0
    assert figures["dnl_max_lsb"] == 999
    assert figures["measure_errors"] >= 2


def test_bands_failing_codes(tmp_path):
    write_bands(tmp_path, broken=[7], weak=[3], high_common=[11], small_clk1x=[12])
    code, figures = run_post("post_bands.py", tmp_path)
    assert code == 0
    assert figures["bands_ok"] == 12
    assert figures["band_7_f2x_ghz"] == pytest.approx(tank_frequency(7) / 1e9, rel=1e-3)
    assert figures["band_3_f2x_ghz"] == pytest.approx(2 * tank_frequency(3) / 1e9, rel=1e-3)
    assert figures["clk1x_cm_max_v"] == pytest.approx(1.85, rel=0.01)
    assert figures["clk1x_cm_min_v"] == pytest.approx(1.2, rel=0.01)
    assert figures["clk1x_swing_min_v"] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("offset, passing", [(0.003, False), (-0.003, False),
                                             (0.0015, True), (-0.0015, True)])
def test_bands_doubled_frequency_within_a_fifth_of_a_percent(tmp_path, offset, passing):
    write_bands(tmp_path, clock_offset={6: offset})
    code, figures = run_post("post_bands.py", tmp_path)
    assert code == 0
    assert figures["bands_ok"] == (16 if passing else 15)
    assert figures["band_6_f2x_ghz"] == pytest.approx(
        2 * tank_frequency(6) * (1 + offset) / 1e9, rel=2e-4)


@pytest.mark.parametrize("ramp, passing", [(0.004, False), (-0.004, False), (0.001, False), (0.0002, True)])
def test_bands_frequency_drift_fails_the_code(tmp_path, ramp, passing):
    write_bands(tmp_path, chirp={9: ramp})
    code, figures = run_post("post_bands.py", tmp_path)
    assert code == 0
    assert figures["bands_ok"] == (16 if passing else 15)


def test_bands_unsettled_tank_fails_every_band(tmp_path):
    write_bands(tmp_path, drift=True)
    code, figures = run_post("post_bands.py", tmp_path)
    assert code == 0
    assert figures["bands_ok"] == 0
    assert figures["measure_errors"] >= 1
    assert figures["band_0_f2x_ghz"] == pytest.approx(4.9, rel=1e-3)


@pytest.mark.parametrize("text", [None, " time v(en)\n 0 0\n 1e-9 oops\n"])
def test_bands_missing_or_garbled(tmp_path, text):
    if text is not None:
        (tmp_path / "bands.txt").write_text(text)
    code, figures = run_post("post_bands.py", tmp_path)
    assert code == 0
    assert figures["bands_ok"] == 0
    assert figures["band_0_f2x_ghz"] == 0
    assert figures["band_15_ftank_ghz"] == 0
    assert figures["clk1x_swing_min_v"] == 0
    assert figures["dnl_max_lsb"] == 999
    assert figures["measure_errors"] >= 1


# tune and stress

STRESS_PAIRS = """# name drain gate source body
xdut.xcore.xn_p tank_p tank_n 0 0
xdut.xcore.xn_n tank_n tank_p 0 0
xdut.xbank.xsw_3 xdut.sw_d xdut.sw_g 0 0
"""


VT0 = 0.14


def write_tuning(folder, name, centre, tail_vds, gate_v, drift=False, doubler=(0.5, 1.9e-3),
                 coil_peak=20e-3, tail_current=3.2e-3, chirp=0.0):
    time = uneven_time(24 * NS)
    # hold vtune 0.14 V above the source at 0 V and ripple it at the tank
    knots = [0, 12 * NS, 12.1 * NS, 18 * NS, 18.1 * NS, time[-1]]
    source = numpy.interp(time, knots, [VDD / 2, VDD / 2, 0, 0, VDD, VDD])
    steady = numpy.interp(time, knots, [VDD / 2, VDD / 2, VT0, VT0, VDD, VDD])
    ramp = chirp * centre * numpy.clip((time - 21.5 * NS) / (2.5 * NS), 0, 1)
    phase = phase_of(time, centre + 0.1e9 * (steady - VDD / 2) + ramp)
    vtune = steady + 0.065 * numpy.sin(2 * phase)

    # settle the tank, with an optional slow growth at vtune = VDD
    amplitude = settling(time, 0.8)
    if drift:
        amplitude *= 1 + 0.03 * numpy.clip((time - 18.1 * NS) / (5.9 * NS), 0, 1)
    columns = {
        "v(en)": enable_ramp(time),
        "v(vtune_src)": source,
        "v(vtune)": vtune,
        "v(tank_p)": 0.9 + amplitude / 2 * numpy.sin(phase),
        "v(tank_n)": 0.9 - amplitude / 2 * numpy.sin(phase),
        "v(clk2x)": square(2 * phase, VDD),
        "v(vdd)": numpy.full_like(time, VDD),
        "v(xdut.tail)": VDD - tail_vds + 0.02 * numpy.sin(2 * phase),
        "v(xdut.sw_g)": numpy.full_like(time, gate_v),
        "v(xdut.sw_d)": numpy.full_like(time, 0.05),
        "v(xdut.doubler_tail)": doubler[0] + 0.05 * numpy.sin(2 * phase),
        "l.xdut.xload.lload#branch": doubler[1] * (1 + 0.1 * numpy.sin(2 * phase)),
        "l.xdut.xtank.ltank#branch": coil_peak * numpy.sin(phase),
        "vtail_meter#branch": tail_current * (1 + 0.2 * numpy.sin(2 * phase)),
    }
    write_wrdata(folder / name, time, columns)


def write_tuning_case(folder, top=(0.35, 1.5), bottom=(0.30, 1.6), top_drift=False,
                      doubler_top=(0.5, 1.9e-3), doubler_bottom=(0.5, 1.9e-3),
                      currents_top=(20e-3, 3.2e-3), currents_bottom=(20e-3, 3.2e-3),
                      top_chirp=0.0):
    write_tuning(folder, "tuning_top.txt", 2.45e9, *top, drift=top_drift, doubler=doubler_top,
                 coil_peak=currents_top[0], tail_current=currents_top[1], chirp=top_chirp)
    write_tuning(folder, "tuning_bottom.txt", 1.95e9, *bottom, doubler=doubler_bottom,
                 coil_peak=currents_bottom[0], tail_current=currents_bottom[1])
    (folder / "stress_pairs.txt").write_text(STRESS_PAIRS)
    (folder / "tail_nodes.txt").write_text("vdd xdut.tail\n")


def test_tuning_segments_and_locked_figures(tmp_path):
    write_tuning_case(tmp_path)
    code, figures = run_post("post_tuning.py", tmp_path)
    assert code == 0
    step = 0.2 * (VT0 - VDD / 2)
    expected = {"top_f2x_vt0_ghz": 4.90 + step, "top_f2x_vtmid_ghz": 4.90,
                "top_f2x_vtvdd_ghz": 5.08, "bottom_f2x_vt0_ghz": 3.90 + step,
                "bottom_f2x_vtmid_ghz": 3.90, "bottom_f2x_vtvdd_ghz": 4.08,
                "f2x_top_ghz": 5.08, "f2x_bottom_ghz": 3.90 + step}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name
    assert figures["stress_max_v"] == pytest.approx(1.6, rel=1e-3)
    assert figures["gate_stress_max_v"] == pytest.approx(1.6, rel=1e-3)
    assert figures["tail_vds_min_v"] == pytest.approx(0.30, abs=0.002)
    assert figures["measure_errors"] == 0


def test_tuning_worst_from_the_other_file(tmp_path):
    write_tuning_case(tmp_path, top=(0.25, 1.7), bottom=(0.40, 1.4))
    code, figures = run_post("post_tuning.py", tmp_path)
    assert figures["stress_max_v"] == pytest.approx(1.7, rel=1e-3)
    assert figures["gate_stress_max_v"] == pytest.approx(1.7, rel=1e-3)
    assert figures["tail_vds_min_v"] == pytest.approx(0.25, abs=0.002)
    assert figures["f2x_top_ghz"] == pytest.approx(5.08, rel=1e-3)


def test_tuning_overstress_is_its_own_figure(tmp_path):
    write_tuning_case(tmp_path, top=(0.35, 2.1))
    code, figures = run_post("post_tuning.py", tmp_path)
    assert code == 0
    assert figures["stress_max_v"] == pytest.approx(2.1, rel=1e-3)
    assert figures["f2x_top_ghz"] == pytest.approx(5.08, rel=1e-3)
    assert figures["measure_errors"] == 1


def test_tuning_drift_fails_top_only(tmp_path):
    write_tuning_case(tmp_path, top=(0.35, 0.5), bottom=(0.30, 0.6), top_drift=True)
    code, figures = run_post("post_tuning.py", tmp_path)
    assert figures["f2x_top_ghz"] == 0
    assert figures["f2x_bottom_ghz"] == pytest.approx(3.90 + 0.2 * (VT0 - VDD / 2), rel=1e-3)
    # segments follow the source, the printed level is the pin's
    assert figures["bottom_vtune_pin_vt0_v"] == pytest.approx(VT0, abs=0.01)
    assert figures["top_vtune_pin_vtvdd_v"] == pytest.approx(VDD, abs=0.01)
    assert figures["measure_errors"] >= 1

    # the core pair now sets the stress, the bank switch the gate stress
    assert figures["stress_max_v"] == pytest.approx(0.9 + 0.4 * 1.03, abs=0.003)
    assert figures["gate_stress_max_v"] == pytest.approx(0.6, rel=1e-3)


def test_tuning_frequency_drift_fails_top_only(tmp_path):
    # a 0.3% rise of the tank frequency across the last window at VDD
    write_tuning_case(tmp_path, top_chirp=0.003)
    code, figures = run_post("post_tuning.py", tmp_path)
    assert code == 0
    assert figures["f2x_top_ghz"] == 0
    assert figures["f2x_bottom_ghz"] == pytest.approx(3.90 + 0.2 * (VT0 - VDD / 2), rel=1e-3)
    assert figures["measure_errors"] == 1


def test_tuning_frequency_drift_below_the_limit_passes(tmp_path):
    write_tuning_case(tmp_path, top_chirp=0.00005)
    code, figures = run_post("post_tuning.py", tmp_path)
    assert figures["f2x_top_ghz"] == pytest.approx(5.08, rel=2e-3)
    assert figures["measure_errors"] == 0


@pytest.mark.parametrize("top, bottom", [((20e-3, 3.4e-3), (30e-3, 2.9e-3)),
                                         ((30e-3, 2.9e-3), (20e-3, 3.4e-3))])
def test_tuning_currents_both_orders(tmp_path, top, bottom):
    write_tuning_case(tmp_path, currents_top=top, currents_bottom=bottom)
    code, figures = run_post("post_tuning.py", tmp_path)
    assert code == 0
    assert figures["coil_current_rms_ma"] == pytest.approx(30 / math.sqrt(2), rel=2e-3)
    assert figures["vco_tail_current_ma"] == pytest.approx(3.4, rel=2e-3)
    assert figures["measure_errors"] == 0


@pytest.mark.parametrize("column, replacement", [
    ("l.xdut.xtank.ltank#branch", "v(xdut.other)"),
    ("vtail_meter#branch", "v(xdut.other)")])
def test_tuning_current_columns_missing(tmp_path, column, replacement):
    write_tuning_case(tmp_path)
    path = tmp_path / "tuning_top.txt"
    path.write_text(path.read_text().replace(column, replacement))
    code, figures = run_post("post_tuning.py", tmp_path)
    assert figures["coil_current_rms_ma"] == 999
    assert figures["vco_tail_current_ma"] == 999
    assert figures["f2x_top_ghz"] == pytest.approx(5.08, rel=1e-3)
    assert figures["measure_errors"] >= 1


def test_tuning_reversed_tail_current_fails(tmp_path):
    write_tuning_case(tmp_path, currents_bottom=(20e-3, -3.2e-3))
    code, figures = run_post("post_tuning.py", tmp_path)
    assert figures["vco_tail_current_ma"] == 999
    assert figures["measure_errors"] >= 1


@pytest.mark.parametrize("top, bottom", [((0.55, 1.9e-3), (0.3, 1.7e-3)),
                                         ((0.3, 1.7e-3), (0.55, 1.9e-3))])
def test_tuning_doubler_tail_both_orders(tmp_path, top, bottom):
    write_tuning_case(tmp_path, doubler_top=top, doubler_bottom=bottom)
    code, figures = run_post("post_tuning.py", tmp_path)
    assert code == 0
    assert figures["doubler_tail_vds_min_v"] == pytest.approx(0.30, abs=0.003)
    assert figures["doubler_current_min_ma"] == pytest.approx(1.70, abs=0.01)
    assert figures["doubler_current_max_ma"] == pytest.approx(1.90, abs=0.01)
    assert figures["measure_errors"] == 0


def test_tuning_doubler_columns_missing(tmp_path):
    write_tuning_case(tmp_path)
    path = tmp_path / "tuning_bottom.txt"
    path.write_text(path.read_text().replace("l.xdut.xload.lload#branch", "v(xdut.other)"))
    code, figures = run_post("post_tuning.py", tmp_path)
    assert figures["doubler_tail_vds_min_v"] == 0
    assert figures["doubler_current_min_ma"] == 0
    assert figures["measure_errors"] >= 1


@pytest.mark.parametrize("remove, garble", [
    (["stress_pairs.txt", "tail_nodes.txt"], None), ([], "stress_pairs.txt"),
    (["tuning_bottom.txt"], None)])
def test_tuning_missing_inputs(tmp_path, remove, garble):
    write_tuning_case(tmp_path)
    for name in remove:
        (tmp_path / name).unlink()
    if garble:
        (tmp_path / garble).write_text(STRESS_PAIRS + "xdut.xbank.xsw_2 xdut.sw_d xdut.sw_g\n")
    code, figures = run_post("post_tuning.py", tmp_path)
    assert code == 0
    assert figures["stress_max_v"] == 999
    assert figures["gate_stress_max_v"] == 999
    assert figures["measure_errors"] >= 1
    if "tuning_bottom.txt" in remove:
        assert figures["f2x_bottom_ghz"] == 999
    else:
        # a missing stress list fails the stress figures alone
        assert figures["f2x_top_ghz"] == pytest.approx(5.08, rel=1e-3)
    if "tail_nodes.txt" in remove or "tuning_bottom.txt" in remove:
        assert figures["tail_vds_min_v"] == 0


# measure the doubled output swing

def write_swing(folder, common=0.9, drift=False, low_swing=1.3, chirp=0.0):
    time = uneven_time(12 * NS, step=3e-12)
    phase = phase_of(time, 2.35e9 * (1 + chirp * time / (12 * NS)))
    amplitude = settling(time, 0.8, start=0.0, constant=0.3 * NS)
    if drift:
        amplitude *= 1 + 0.03 * numpy.clip((time - 8 * NS) / (4 * NS), 0, 1)

    # reduce one cycle among the last ten
    cycle = numpy.floor(2 * phase / (2 * math.pi)).astype(int)
    swing = numpy.where(cycle == cycle[-1] - 5, low_swing, VDD)
    columns = {
        "v(clk2x)": square(2 * phase, swing),
        "v(tank_p)": common + amplitude / 2 * numpy.sin(phase),
        "v(tank_n)": common - amplitude / 2 * numpy.sin(phase),
    }
    write_wrdata(folder / "swing.txt", time, columns)
    (folder / "stress_pairs.txt").write_text("core_n1 tank_p tank_n 0 0\n")


def test_swing_smallest_cycle(tmp_path):
    write_swing(tmp_path)
    code, figures = run_post("post_swing.py", tmp_path)
    assert code == 0
    assert figures["swing_v"] == pytest.approx(1.3, rel=0.01)
    assert figures["swing_f2x_ghz"] == pytest.approx(4.7, rel=1e-3)
    assert figures["swing_stress_max_v"] == pytest.approx(1.3, rel=2e-3)
    assert figures["measure_errors"] == 0


def test_swing_overstress_is_its_own_figure(tmp_path):
    write_swing(tmp_path, common=1.6)
    code, figures = run_post("post_swing.py", tmp_path)
    assert code == 0
    assert figures["swing_stress_max_v"] == pytest.approx(2.0, rel=2e-3)
    assert figures["swing_v"] > 1.0
    assert figures["measure_errors"] == 1


# 0.05% over the 4 ns window is five times the frequency drift limit.
@pytest.mark.parametrize("options", [{"drift": True}, {"chirp": 1.5e-3}, {"chirp": -1.5e-3}])
def test_swing_drift_fails(tmp_path, options):
    write_swing(tmp_path, **options)
    code, figures = run_post("post_swing.py", tmp_path)
    assert code == 0
    assert figures["swing_v"] == 0


def test_swing_missing_inputs(tmp_path):
    write_swing(tmp_path)
    (tmp_path / "stress_pairs.txt").unlink()
    code, figures = run_post("post_swing.py", tmp_path)
    assert figures["swing_v"] == pytest.approx(1.3, rel=2e-3)
    assert figures["swing_stress_max_v"] == 999
    (tmp_path / "swing.txt").unlink()
    code, figures = run_post("post_swing.py", tmp_path)
    assert code == 0
    assert figures["swing_v"] == 0
    assert figures["swing_f2x_ghz"] == 0


# reject the fundamental

SEARCH_CODES = (0, 15, 7, 6, 7)


def write_suppression(folder, clk2x=(0.008, 0.8), doubler=(0.02, 0.2), drift=False,
                      first_step=60 * NS, chirp_code=None, chirp=0.0):
    # codes of a search, each held 8 ns after the first, the last for 17 ns
    time = uneven_time(first_step + 49 * NS, step=3e-12)
    steps = first_step + 8 * NS * numpy.arange(len(SEARCH_CODES) - 1)
    code = numpy.array(SEARCH_CODES)[numpy.searchsorted(steps, time, side="right")]
    tank_frequency = 2.2e9 * (1 + 0.01 * (7 - code))
    if chirp_code is not None:
        index = SEARCH_CODES.index(chirp_code)
        begin = 0.0 if index == 0 else steps[index - 1]
        inside = (code == chirp_code) & (time >= begin)
        tank_frequency = tank_frequency * (1 + chirp * inside * (time - begin) / (8 * NS))
    phase = phase_of(time, tank_frequency)
    amplitude = settling(time, 0.8, start=0.0, constant=0.3 * NS)
    if drift:
        amplitude *= 1 + 0.03 * numpy.clip((time - time[-1] + 9 * NS) / (9 * NS), 0, 1)
    columns = {
        "v(tank_p)": 0.9 + amplitude / 2 * numpy.sin(phase),
        "v(tank_n)": 0.9 - amplitude / 2 * numpy.sin(phase),
        "v(clk2x)": 0.9 + clk2x[0] * numpy.sin(phase + 0.3) + clk2x[1] * numpy.sin(2 * phase + 0.4),
        "v(xdut.dbl)": 0.6 + doubler[0] * numpy.sin(phase + 1.0)
        + doubler[1] * numpy.sin(2 * phase),
        "v(en)": enable_ramp(time),
    }
    for bit in range(4):
        columns[f"v(band{bit})"] = VDD * ((code >> bit) & 1)
    write_wrdata(folder / "suppression.txt", time, columns)


def test_suppression_known_ratios(tmp_path):
    write_suppression(tmp_path)
    code, figures = run_post("post_suppression.py", tmp_path)
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["rejection_dbl_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["f2x_ghz"] == pytest.approx(4.4, rel=1e-3)
    assert figures["measure_errors"] == 0


def test_suppression_fundamental_above_second(tmp_path):
    write_suppression(tmp_path, clk2x=(0.5, 0.2))
    code, figures = run_post("post_suppression.py", tmp_path)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(0.2 / 0.5), abs=0.1)


def test_suppression_failures(tmp_path):
    write_suppression(tmp_path, clk2x=(1e-6, 1e-6))
    code, figures = run_post("post_suppression.py", tmp_path)
    assert figures["rejection_db"] == -999
    assert figures["rejection_dbl_db"] == pytest.approx(20.0, abs=0.1)

    write_suppression(tmp_path, drift=True)
    code, figures = run_post("post_suppression.py", tmp_path)
    assert figures["rejection_db"] == -999

    (tmp_path / "suppression.txt").unlink()
    code, figures = run_post("post_suppression.py", tmp_path)
    assert code == 0
    assert figures["rejection_db"] == -999
    assert figures["f2x_ghz"] == 0


# A first code measured inside the precharge fails, and so does a search
# window whose frequency drifts past its limit, 0.01% for the first code and
# 0.05% after a step.
@pytest.mark.parametrize("options", [
    {"first_step": 40 * NS},
    {"chirp_code": 0, "chirp": 0.01}, {"chirp_code": 0, "chirp": -0.01},
    {"chirp_code": 6, "chirp": 0.004}, {"chirp_code": 6, "chirp": -0.004}])
def test_suppression_unsettled_search(tmp_path, options):
    write_suppression(tmp_path, **options)
    code, figures = run_post("post_suppression.py", tmp_path)
    assert code == 0
    assert figures["rejection_db"] == -999
    assert figures["rejection_dbl_db"] == -999
    assert figures["measure_errors"] >= 1


# The same drifts below their limits pass.
@pytest.mark.parametrize("options", [{"chirp_code": 0, "chirp": 0.0002},
                                     {"chirp_code": 6, "chirp": 0.0008}])
def test_suppression_small_drift_passes(tmp_path, options):
    write_suppression(tmp_path, **options)
    code, figures = run_post("post_suppression.py", tmp_path)
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["measure_errors"] == 0


# doubler core alone

def write_doubler(folder, first=0.008, second=0.8, drift=0.0, tail=0.56):
    time = uneven_time(30 * NS, step=3e-12)
    phase = phase_of(time, numpy.full_like(time, 2.2e9))
    growth = 1 + drift * numpy.clip((time - 14 * NS) / (16 * NS), 0, 1)
    columns = {
        "v(inp)": 0.55 + 0.6 * numpy.sin(phase),
        "v(inn)": 0.55 - 0.6 * numpy.sin(phase),
        "v(dbl)": 1.78 + first * numpy.sin(phase + 1.0) + second * growth * numpy.sin(2 * phase + 0.3),
        "v(doubler_tail)": numpy.full_like(time, tail),
    }
    write_wrdata(folder / "doubler_core_alone.txt", time, columns)


def test_doubler_known_harmonics(tmp_path):
    write_doubler(tmp_path)
    code, figures = run_post("post_doubler_core.py", tmp_path)
    assert code == 0
    assert figures["dbl_h2_v"] == pytest.approx(0.8, rel=2e-3)
    assert figures["dbl_h1_v"] == pytest.approx(0.008, rel=2e-2)
    assert figures["dbl_rejection_db"] == pytest.approx(40.0, abs=0.2)
    assert figures["doubler_tail_v"] == pytest.approx(0.56, rel=1e-6)
    assert figures["measure_errors"] == 0


def test_doubler_fundamental_above_second(tmp_path):
    write_doubler(tmp_path, first=0.4, second=0.1)
    code, figures = run_post("post_doubler_core.py", tmp_path)
    assert figures["dbl_h2_v"] == pytest.approx(0.1, rel=2e-3)
    assert figures["dbl_h1_v"] == pytest.approx(0.4, rel=2e-3)
    assert figures["dbl_rejection_db"] == pytest.approx(20 * math.log10(0.1 / 0.4), abs=0.1)


def test_doubler_moving_or_dead_output_fails(tmp_path):
    write_doubler(tmp_path, drift=0.03)
    code, figures = run_post("post_doubler_core.py", tmp_path)
    assert code == 0
    assert figures["dbl_h2_v"] == 0
    assert figures["dbl_rejection_db"] == -999
    assert figures["measure_errors"] == 1

    write_doubler(tmp_path, first=1e-6, second=1e-5)
    code, figures = run_post("post_doubler_core.py", tmp_path)
    assert figures["dbl_h2_v"] == 0
    assert figures["dbl_rejection_db"] == -999


def test_doubler_missing_or_garbled(tmp_path):
    write_doubler(tmp_path)
    path = tmp_path / "doubler_core_alone.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post("post_doubler_core.py", tmp_path)
    assert code == 0
    assert figures["dbl_h2_v"] == 0
    assert figures["measure_errors"] == 1

    path.unlink()
    code, figures = run_post("post_doubler_core.py", tmp_path)
    assert code == 0
    assert figures["dbl_h2_v"] == 0
    assert figures["dbl_rejection_db"] == -999


# start up

ENABLE_CROSSING = 1.025 * NS


def write_startup(folder, code, final, tau, dead=False, runts=0, creep=0.0):
    time = uneven_time(70 * NS)
    phase = phase_of(time, numpy.full_like(time, 2.2e9))
    since = numpy.clip(time - ENABLE_CROSSING, 0, None)
    if dead:
        # a still tank, with the clock buffer toggling at 480 MHz on its own
        amplitude = numpy.where(time < ENABLE_CROSSING, 0.0, 1e-3 * numpy.exp(-since / (2 * NS)))
        clock = square(phase_of(time, numpy.full_like(time, 0.48e9)), VDD)
    else:
        amplitude = numpy.where(time < ENABLE_CROSSING, 0.0,
                                numpy.minimum(1e-3 * numpy.exp(since / tau), final))

        # let the amplitude creep on by CREEP over the last 40 ns
        amplitude *= 1 + creep * numpy.clip((time - 30 * NS) / (40 * NS), 0, 1)
        clock = square(2 * phase, numpy.minimum(VDD, 4 * amplitude))

        # cut one high pulse to 30% of the doubled period in each chosen cycle
        rises = time[1:][(clock[:-1] < VDD / 2) & (clock[1:] >= VDD / 2)]
        for index in range(runts):
            begin, end = rises[rises > 25 * NS + index * NS][:2]
            clock[(time >= begin) & (time < begin + 0.3 / 4.4e9)] = VDD
            clock[(time >= begin + 0.3 / 4.4e9) & (time < end)] = 0.0
    columns = {"v(en)": enable_ramp(time),
               "v(tank_p)": 0.9 + amplitude / 2 * numpy.sin(phase),
               "v(tank_n)": 0.9 - amplitude / 2 * numpy.sin(phase),
               "v(clk2x)": clock}
    write_wrdata(folder / f"startup_code{code}.txt", time, columns)


def write_startup_case(folder, tau0, tau15, dead=False, runts=(0, 0)):
    for (code, final, tau), count in zip(((0, 0.5, tau0), (15, 0.6, tau15)), runts):
        write_startup(folder, code, final, tau, dead, count)


@pytest.mark.parametrize("tau0, tau15", [(2 * NS, 3 * NS), (3 * NS, 2 * NS)])
def test_startup_times_and_worst(tmp_path, tau0, tau15):
    write_startup_case(tmp_path, tau0, tau15)
    code, figures = run_post("post_startup.py", tmp_path)
    assert code == 0
    t90_code0 = tau0 * math.log(0.9 * 0.5 / 1e-3) / NS
    t90_code15 = tau15 * math.log(0.9 * 0.6 / 1e-3) / NS
    assert figures["t90_code0_ns"] == pytest.approx(t90_code0, rel=0.02)
    assert figures["t90_code15_ns"] == pytest.approx(t90_code15, rel=0.02)
    assert figures["t90_ns"] == pytest.approx(max(t90_code0, t90_code15), rel=0.02)

    # expect a valid clock once the tank amplitude reaches 0.25 V
    valid_code0 = tau0 * math.log(250) / NS
    valid_code15 = tau15 * math.log(250) / NS
    assert figures["clock_valid_code0_ns"] == pytest.approx(valid_code0, abs=0.3)
    assert figures["clock_valid_code15_ns"] == pytest.approx(valid_code15, abs=0.3)
    assert figures["clock_valid_ns"] == pytest.approx(max(valid_code0, valid_code15), abs=0.3)
    assert figures["final_amplitude_code0_v"] == pytest.approx(0.5, rel=0.01)
    assert figures["final_amplitude_code15_v"] == pytest.approx(0.6, rel=0.01)
    assert figures["measure_errors"] == 0


@pytest.mark.parametrize("runts", [(2, 0), (0, 3)])
def test_startup_runt_pulses_and_worst(tmp_path, runts):
    write_startup_case(tmp_path, 2 * NS, 3 * NS, runts=runts)
    code, figures = run_post("post_startup.py", tmp_path)
    assert code == 0
    assert figures["runt_pulses_code0"] == runts[0]
    assert figures["runt_pulses_code15"] == runts[1]
    assert figures["runt_pulses"] == max(runts)


def test_startup_clean_clock_has_no_runts(tmp_path):
    write_startup_case(tmp_path, 2 * NS, 3 * NS)
    code, figures = run_post("post_startup.py", tmp_path)
    assert figures["runt_pulses"] == 0
    assert figures["measure_errors"] == 0


def test_startup_clock_at_the_fundamental_is_not_valid(tmp_path):
    write_startup_case(tmp_path, 2 * NS, 3 * NS)
    data = (tmp_path / "startup_code15.txt").read_text().splitlines()
    header = data[0].split()
    time = numpy.array([float(line.split()[0]) for line in data[1:]])
    phase = phase_of(time, numpy.full_like(time, 2.2e9))
    columns = {name: numpy.array([float(line.split()[index]) for line in data[1:]])
               for index, name in enumerate(header) if index}
    columns["v(clk2x)"] = square(phase, VDD)
    write_wrdata(tmp_path / "startup_code15.txt", time, columns)
    code, figures = run_post("post_startup.py", tmp_path)
    assert figures["clock_valid_code15_ns"] == 999
    assert figures["clock_valid_code0_ns"] < 999


def test_startup_dead_circuit(tmp_path):
    write_startup_case(tmp_path, 2 * NS, 3 * NS, dead=True)
    code, figures = run_post("post_startup.py", tmp_path)
    assert code == 0
    assert figures["t90_ns"] == 999
    assert figures["clock_valid_ns"] == 999
    assert figures["runt_pulses"] == 999
    assert figures["measure_errors"] >= 2


def test_startup_missing_and_garbled(tmp_path):
    write_startup_case(tmp_path, 2 * NS, 3 * NS)
    write_startup(tmp_path, 15, 0.6, 3 * NS, creep=0.2)
    path = tmp_path / "startup_code0.txt"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post("post_startup.py", tmp_path)
    assert code == 0
    assert figures["t90_code0_ns"] == 999
    assert figures["clock_valid_code0_ns"] == 999
    assert figures["t90_code15_ns"] == 999
    assert figures["clock_valid_code15_ns"] == pytest.approx(3 * math.log(250), abs=0.3)
    assert figures["t90_ns"] == 999
    assert figures["clock_valid_ns"] == 999
    assert figures["runt_pulses_code0"] == 999
    assert figures["runt_pulses_code15"] == 0
    assert figures["runt_pulses"] == 999


def test_startup_still_rising(tmp_path):
    # 5% over the last 40 ns: about 4% between the checked windows, under 1% in the last 5 ns
    write_startup_case(tmp_path, 2 * NS, 3 * NS)
    write_startup(tmp_path, 15, 0.6, 3 * NS, creep=0.05)
    code, figures = run_post("post_startup.py", tmp_path)
    assert figures["t90_code15_ns"] == 999
    assert figures["final_amplitude_code15_v"] == 0
    assert figures["t90_ns"] == 999
    assert figures["t90_code0_ns"] == pytest.approx(2 * math.log(450), rel=0.02)


def test_startup_still_falling_keeps_the_end(tmp_path):
    # the end amplitude, 5% under the peak, sets the 90% level
    write_startup_case(tmp_path, 2 * NS, 3 * NS)
    write_startup(tmp_path, 15, 0.6, 3 * NS, creep=-0.05)
    code, figures = run_post("post_startup.py", tmp_path)
    assert figures["final_amplitude_code15_v"] == pytest.approx(0.6 * 0.95, rel=0.01)
    assert figures["t90_code15_ns"] == pytest.approx(3 * math.log(0.9 * 0.57 / 1e-3), rel=0.02)
    assert figures["t90_ns"] == pytest.approx(figures["t90_code15_ns"])


# draw supply current

def current_columns(time, enable_at=3 * NS, disabled=-2e-6, chirp=0.0, fade=0.0):
    running = -8e-3 * (1 + 0.2 * numpy.sin(2 * math.pi * 4.4e9 * time))
    current = numpy.where(time < enable_at + 0.1 * NS, disabled, running)
    tank = 0.5 * (1 - fade * time / time[-1]) * numpy.sin(phase_of(time, 2.2e9 * (1 + chirp * time / time[-1])))
    return {"v(en)": enable_ramp(time, at=enable_at), "i(vdd)": current,
            "v(tank_p)": 0.9 + tank, "v(tank_n)": 0.9 - tank}


def write_current(folder, sign=1.0, stop=70 * NS, **options):
    time = uneven_time(stop)
    columns = current_columns(time, **options)
    columns["i(vdd)"] = sign * columns["i(vdd)"]
    write_wrdata(folder / "current.txt", time, columns)


def test_current_running_and_disabled(tmp_path):
    write_current(tmp_path)
    code, figures = run_post("post_current.py", tmp_path)
    assert code == 0
    assert figures["idd_ma"] == pytest.approx(8.0, rel=2e-3)
    assert figures["idd_disabled_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["idle_ua"] == pytest.approx(-98.0, rel=1e-3)
    assert figures["measure_errors"] == 0


def test_current_idle_is_the_draw_less_the_reference(tmp_path):
    # 104 uA while disabled is the 100 uA reference and 4 uA of leakage
    write_current(tmp_path, disabled=-104e-6)
    code, figures = run_post("post_current.py", tmp_path)
    assert code == 0
    assert figures["idd_disabled_ua"] == pytest.approx(104.0, rel=1e-4)
    assert figures["idle_ua"] == pytest.approx(4.0, abs=0.01)
    assert figures["measure_errors"] == 0


def test_current_early_enable_fails_idle(tmp_path):
    write_current(tmp_path, enable_at=2 * NS, disabled=-104e-6)
    code, figures = run_post("post_current.py", tmp_path)
    assert code == 0
    assert figures["idle_ua"] == 999
    assert figures["idd_disabled_ua"] == 999
    assert figures["measure_errors"] >= 1


# A 40 ns run ends inside the precharge, and a tank drifting by 0.05% in
# frequency or about 3% in amplitude over the last 5 ns is not settled.
@pytest.mark.parametrize("options", [{"sign": -1.0}, {"stop": 7 * NS}, {"stop": 40 * NS},
                                     {"chirp": 7e-3}, {"chirp": -7e-3}, {"fade": 0.3}])
def test_current_reversed_short_or_unsettled(tmp_path, options):
    write_current(tmp_path, **options)
    code, figures = run_post("post_current.py", tmp_path)
    assert code == 0
    assert figures["idd_ma"] == 999


def test_current_missing_file_and_default_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    code, figures = run_post("post_current.py", None, environment=environment)
    assert code == 0
    assert figures["idd_ma"] == 999
    assert figures["idle_ua"] == 999
    assert figures["measure_errors"] >= 1

    write_current(tmp_path)
    code, figures = run_post("post_current.py", None, environment=environment)
    assert figures["idd_ma"] == pytest.approx(8.0, rel=2e-3)


def test_supply_deck_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    shutil.copy(CASES / "supply_1k.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run([ngspice, "-b", "supply_1k.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    code, figures = run_post("post_current.py", tmp_path)
    assert code == 0
    assert figures["idd_ma"] == pytest.approx(1.8, rel=0.01)
    assert figures["idd_disabled_ua"] == pytest.approx(1800, rel=0.01)


# hold clk2x while idle

def write_idle(folder, glitches=(), noise_mv=2.0, stuck_high=False):
    time = uneven_time(40 * NS)
    clock = numpy.full_like(time, VDD if stuck_high else 1e-3)
    for begin in glitches:
        clock[(time >= begin) & (time < begin + 0.5 * NS)] = VDD
    first = 0.87 + 1e-3 * noise_mv * math.sqrt(2) * numpy.sin(2 * math.pi * 1.3e9 * time)
    columns = {"v(en)": enable_ramp(time), "v(clk2x)": clock, "v(xdut.xbuffer.first)": first}
    write_wrdata(folder / "idle.txt", time, columns)


def test_idle_quiet_clock(tmp_path):
    write_idle(tmp_path)
    code, figures = run_post("post_idle.py", tmp_path)
    assert code == 0
    assert figures["idle_transitions"] == 0
    assert figures["idle_clk2x_peak_v"] == pytest.approx(1e-3)
    assert figures["first_noise_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["measure_errors"] == 0


def test_idle_counts_glitches_and_peak(tmp_path):
    write_idle(tmp_path, glitches=[5 * NS, 20 * NS, 31 * NS], noise_mv=4.0)
    code, figures = run_post("post_idle.py", tmp_path)
    assert figures["idle_transitions"] == 6
    assert figures["idle_clk2x_peak_v"] == pytest.approx(VDD)
    assert figures["first_noise_mv"] == pytest.approx(4.0, rel=0.01)


def test_idle_stuck_high_fails_the_peak(tmp_path):
    write_idle(tmp_path, stuck_high=True)
    code, figures = run_post("post_idle.py", tmp_path)
    assert figures["idle_transitions"] == 0
    assert figures["idle_clk2x_peak_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("garble", [False, True])
def test_idle_missing_or_garbled(tmp_path, garble):
    if garble:
        write_idle(tmp_path)
        path = tmp_path / "idle.txt"
        lines = path.read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    code, figures = run_post("post_idle.py", tmp_path)
    assert code == 0
    assert figures["idle_transitions"] == 999
    assert figures["idle_clk2x_peak_v"] == 999
    assert figures["first_noise_mv"] == 0
    assert figures["measure_errors"] >= 1


# check the run folder

@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_folder_exits_2(tmp_path, script):
    code, figures = run_post(script, tmp_path / "absent")
    assert code == 2
    assert not figures
