"""Restart post script tests."""
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from test_posts import NS, VDD, phase_of, run_post, square, uneven_time, write_wrdata

F_TANK = 2.2e9
FINAL = 1.0
DECAY = 1.5 * NS
FIRST = 20 * NS
WINDOW = 30 * NS
EDGE = 50e-12


def enable_times(disables=(5, 30, 100)):
    # rising and falling edges of en, first enable at 1 ns
    rises, falls = [1 * NS], []
    for length in disables:
        falls.append(rises[-1] + (FIRST if len(rises) == 1 else WINDOW))
        rises.append(falls[-1] + length * NS)
    return rises, falls, rises[-1] + WINDOW


def enable_wave(time, rises, falls):
    points, levels = [0.0], [0.0]
    for index, rise in enumerate(rises):
        points += [rise, rise + EDGE]
        levels += [0.0, VDD]
        if index < len(falls):
            points += [falls[index], falls[index] + EDGE]
            levels += [VDD, 0.0]
    return numpy.interp(time, points, levels)


def write_restart(folder, code, constants, dead=(), runt_at=(), disables=(5, 30, 100),
                  partial_at=()):
    # constants: rise time constant after the first enable and after each re-enable
    print(f"writing restart.txt at code {code}: constants {constants}, dead {dead}", flush=True)
    rises, falls, stop = enable_times(disables)
    time = uneven_time(stop)
    amplitude = numpy.zeros_like(time)
    for index, rise in enumerate(rises):
        crossing = rise + EDGE / 2
        end = falls[index] if index < len(falls) else stop
        inside = (time >= crossing) & (time < end)
        final = 0.01 if index in dead else FINAL
        amplitude[inside] = final * (1 - numpy.exp(-(time[inside] - crossing) / constants[index]))

        # let the tank ring down after the disable
        if index < len(falls):
            start = falls[index]
            level = final * (1 - math.exp(-(start - crossing) / constants[index]))
            nxt = rises[index + 1]
            after = (time >= start) & (time < nxt)
            amplitude[after] = level * numpy.exp(-(time[after] - start) / DECAY)
    phase = phase_of(time, numpy.full_like(time, F_TANK))

    # gate the clock by whole cycles, so that a clean run has no runt
    cycle = numpy.floor(phase / math.pi).astype(int)
    _, first, inverse = numpy.unique(cycle, return_index=True, return_inverse=True)
    running = (amplitude[first] > 0.3)[inverse]
    clock = numpy.where(running, square(2 * phase, VDD), 0.0)

    # put a 30 ps pulse into the given re-enable windows, before the clock runs
    for index in runt_at:
        at = rises[index] + 0.1 * NS
        clock = numpy.where((time > at) & (time < at + 30e-12), VDD, clock)

    # put a 100 ps pulse that reaches only 0.5 V into the given windows
    for index in partial_at:
        at = rises[index] + 0.1 * NS
        clock = numpy.where((time > at) & (time < at + 100e-12), 0.5, clock)
    columns = {"v(en)": enable_wave(time, rises, falls),
               "v(tank_p)": 0.9 + amplitude / 2 * numpy.sin(phase),
               "v(tank_n)": 0.9 - amplitude / 2 * numpy.sin(phase),
               "v(clk2x)": clock}
    for bit in range(4):
        columns[f"v(band{bit})"] = numpy.full_like(time, VDD * (code >> bit & 1))
    write_wrdata(folder / "restart.txt", time, columns)


def run_code(folder, code, constants, **options):
    """Write one code's run in a folder of its own and post it."""
    run = folder / f"code{code}"
    run.mkdir()
    write_restart(run, code, constants, **options)
    return run_post("post_restart.py", run)


def t90(constant):
    return constant * math.log(10) / NS


def test_restart_times_and_worst(tmp_path):
    code, figures = run_code(tmp_path, 0, [1 * NS, 1 * NS, 2 * NS, 1.5 * NS])
    assert code == 0
    assert figures["restart_code0_off5_t90_ns"] == pytest.approx(t90(1 * NS), abs=0.05)
    assert figures["restart_code0_off30_t90_ns"] == pytest.approx(t90(2 * NS), abs=0.05)
    assert figures["restart_code0_off100_t90_ns"] == pytest.approx(t90(1.5 * NS), abs=0.05)
    assert figures["restart_startup_ns"] == pytest.approx(t90(2 * NS), abs=0.05)
    assert figures["restart_runts"] == 0
    assert figures["measure_errors"] == 0
    assert not any(name.startswith("restart_code15") for name in figures)


def test_restart_worst_in_the_other_order(tmp_path):
    code, figures = run_code(tmp_path, 15, [1 * NS, 2.5 * NS, 1 * NS, 1 * NS])
    assert figures["restart_code15_off5_t90_ns"] == pytest.approx(t90(2.5 * NS), abs=0.05)
    assert figures["restart_code15_off100_t90_ns"] == pytest.approx(t90(1 * NS), abs=0.05)
    assert figures["restart_startup_ns"] == pytest.approx(t90(2.5 * NS), abs=0.05)


# The code is read back from the band pins, so a run at another code names
# its own figures.
def test_restart_code_from_the_band_pins(tmp_path):
    code, figures = run_code(tmp_path, 6, [1 * NS] * 4)
    assert figures["restart_code6_off30_t90_ns"] == pytest.approx(t90(1 * NS), abs=0.05)
    assert figures["measure_errors"] == 0


def test_restart_band_pin_between_the_rails_fails(tmp_path):
    write_restart(tmp_path, 15, [1 * NS] * 4)
    path = tmp_path / "restart.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(band2)")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{VDD / 2:.6e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    code, figures = run_post("post_restart.py", tmp_path)
    assert figures["restart_startup_ns"] == 999
    assert figures["restart_runts"] == 999
    assert figures["measure_errors"] >= 1


def test_restart_dead_after_long_disable(tmp_path):
    code, figures = run_code(tmp_path, 0, [1 * NS] * 4, dead=(3,))
    assert code == 0
    assert figures["restart_code0_off100_t90_ns"] == 999
    assert figures["restart_code0_off5_t90_ns"] == pytest.approx(t90(1 * NS), abs=0.05)
    assert figures["restart_startup_ns"] == 999
    assert figures["measure_errors"] >= 1


def test_restart_runts_per_window(tmp_path):
    code, figures = run_code(tmp_path, 0, [1 * NS] * 4, runt_at=(1, 3))
    assert figures["restart_code0_off5_runts"] == 1
    assert figures["restart_code0_off30_runts"] == 0
    assert figures["restart_code0_off100_runts"] == 1
    assert figures["restart_runts"] == 1
    assert figures["restart_startup_ns"] == pytest.approx(t90(1 * NS), abs=0.05)


def test_restart_partial_pulse_counts(tmp_path):
    code, figures = run_code(tmp_path, 15, [1 * NS] * 4, partial_at=(2,))
    assert figures["restart_code15_off30_runts"] == 1
    assert figures["restart_code15_off5_runts"] == 0
    assert figures["restart_code15_off100_runts"] == 0
    assert figures["restart_runts"] == 1


def test_restart_wrong_disable_length_fails(tmp_path):
    code, figures = run_code(tmp_path, 0, [1 * NS] * 4, disables=(5, 50, 100))
    assert figures["restart_startup_ns"] == 999
    assert figures["restart_runts"] == 999
    assert figures["measure_errors"] >= 1


def test_restart_missing_disable_fails(tmp_path):
    code, figures = run_code(tmp_path, 0, [1 * NS] * 3, disables=(5, 30))
    assert figures["restart_startup_ns"] == 999
    assert figures["measure_errors"] >= 1


@pytest.mark.parametrize("text", [None, " time v(en)\n 0 0\n 1e-9 oops\n"])
def test_restart_missing_or_garbled(tmp_path, text):
    if text is not None:
        (tmp_path / "restart.txt").write_text(text)
    code, figures = run_post("post_restart.py", tmp_path)
    assert code == 0
    assert figures["restart_startup_ns"] == 999
    assert figures["restart_runts"] == 999
    assert figures["measure_errors"] >= 1
