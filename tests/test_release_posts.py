"""Release and stop post script tests on synthetic waveforms."""
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NS = 1e-9
PS = 1e-12
VDD = 1.62
FREQUENCY = 4.98e9
PERIOD = 1 / FREQUENCY
EDGE = 20 * PS


def write_wrdata(path, time, columns):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    header = " " + "".join(f"{name:<15} " for name in ["time", *columns])
    table = numpy.column_stack([time, *columns.values()])
    numpy.savetxt(path, table, fmt="% .8e", delimiter=" ", header=header, comments="")


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_CORNER="ss_cold")
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(BENCHES / script), str(folder)],
                            capture_output=True, text=True, env=environment, cwd=ROOT,
                            timeout=120)
    sys.stderr.write(result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"{script} printed {line!r}"
        figures[name] = float(value)
    return result.returncode, figures


def steps(time, edges, low=0.0, high=VDD):
    # a level that toggles at each edge time with 20 ps linear edges
    corners = [(0.0, low)]
    level = low
    for edge in edges:
        corners += [(edge, level)]
        level = high if level == low else low
        corners += [(edge + EDGE, level)]
    corners.append((time[-1], level))
    times, levels = zip(*corners)
    return numpy.interp(time, times, levels)


def clock_between(start, stop):
    # whole clk2x cycles from the first rising edge after start until stop
    first = (numpy.floor(start / PERIOD) + 1) * PERIOD
    rises = numpy.arange(first, stop - PERIOD / 2, PERIOD)
    return [edge for rise in rises for edge in (rise, rise + PERIOD / 2)]


def release_case(folder, latency=1.2 * NS, partial_at=None, short_at=None, skip=None):
    time = numpy.arange(0.0, 216 * NS, 2 * PS)
    arrivals = [20 * NS + index * (45 * PERIOD + 10 * PS) for index in range(21)]
    release_edges = [edge for arrival in arrivals for edge in (arrival, arrival + 4 * NS)]
    clock_edges = []
    for index, arrival in enumerate(arrivals):
        if index == skip:
            continue
        clock_edges += clock_between(arrival + latency, arrival + 4 * NS + latency)
    if short_at is not None:
        # cut one high phase to 30% of the period
        index = min(range(len(clock_edges)), key=lambda i: abs(clock_edges[i] - short_at))
        index -= index % 2
        clock_edges[index + 1] = clock_edges[index] + 0.3 * PERIOD
    clock = steps(time, clock_edges)
    if partial_at is not None:
        bump = (time > partial_at) & (time < partial_at + 80 * PS)
        clock[bump] = 0.8
    columns = {"v(en)": steps(time, [0.5 * NS]),
               "v(release)": steps(time, release_edges),
               "v(dbl)": VDD + 0.47 * numpy.sin(2 * numpy.pi * FREQUENCY * time),
               "v(clk2x)": clock}
    write_wrdata(folder / "release.txt", time, columns)


def test_clean_releases(tmp_path):
    release_case(tmp_path)
    code, figures = run_post("post_release.py", tmp_path)
    assert code == 0
    assert figures["release_runts"] == 0
    assert figures["release_failed_arrivals"] == 0
    assert figures["release_latency_max_ns"] == pytest.approx(1.2, abs=PERIOD / NS + 0.05)
    assert figures["measure_errors"] == 0


def test_partial_pulse_counts(tmp_path):
    # one before the first release, one while the clock is stopped
    for moment in (15 * NS, 27.5 * NS):
        release_case(tmp_path, partial_at=moment)
        code, figures = run_post("post_release.py", tmp_path)
        assert figures["release_runts"] == 1
        assert figures["release_failed_arrivals"] == 0


def test_short_pulse_counts(tmp_path):
    release_case(tmp_path, short_at=44 * NS)
    code, figures = run_post("post_release.py", tmp_path)
    assert figures["release_runts"] == 1


def test_release_that_never_starts_fails(tmp_path):
    release_case(tmp_path, skip=7)
    code, figures = run_post("post_release.py", tmp_path)
    assert figures["release_failed_arrivals"] == 1
    assert figures["release_runts"] == 999


def test_missing_and_garbled_release_file(tmp_path):
    code, figures = run_post("post_release.py", tmp_path)
    assert figures["release_runts"] == 999
    assert figures["measure_errors"] >= 1

    release_case(tmp_path)
    path = tmp_path / "release.txt"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post("post_release.py", tmp_path)
    assert figures["release_runts"] == 999


STOP_SPACING = 148 * PERIOD + 10 * PS


def stop_run(folder, changes=None, falls=21):
    # en high for 22 ns in each window, a window every 148 periods plus 10 ps
    changes = changes or {}
    time = numpy.arange(0.0, 627 * NS, 5 * PS)
    enables = [0.5 * NS + index * STOP_SPACING for index in range(21)]
    en_edges, clock_edges, bumps = [], [], []
    for index, enable in enumerate(enables):
        change = changes.get(index, {})
        fall = enable + 22 * NS
        if index < falls:
            en_edges += [enable, fall]
        else:
            en_edges += [enable]
            break
        end = enable + STOP_SPACING
        stop = end - PERIOD if change.get("keeps_running") else fall + 2.5 * NS
        clock_edges += clock_between(enable + 17 * NS, stop)
        if change.get("partial"):
            bumps.append(stop + PERIOD)
    clock = steps(time, clock_edges)
    for moment in bumps:
        clock[(time > moment) & (time < moment + 80 * PS)] = 0.7
    columns = {"v(en)": steps(time, en_edges),
               "v(dbl)": VDD + 0.47 * numpy.sin(2 * numpy.pi * FREQUENCY * time),
               "v(clk2x)": clock}
    print(f"writing stop.txt: {falls} falls, changes {changes}", flush=True)
    write_wrdata(folder / "stop.txt", time, columns)


def test_clean_stops(tmp_path):
    stop_run(tmp_path)
    code, figures = run_post("post_stop.py", tmp_path)
    assert code == 0
    assert figures["stop_runts"] == 0
    assert figures["stop_failed_falls"] == 0
    assert figures["stop_latency_max_ns"] == pytest.approx(2.5, abs=PERIOD / NS + 0.05)
    assert figures["measure_errors"] == 0


def test_partial_pulse_after_a_stop_counts(tmp_path):
    stop_run(tmp_path, {4: {"partial": True}})
    code, figures = run_post("post_stop.py", tmp_path)
    assert figures["stop_runts"] == 1
    assert figures["stop_failed_falls"] == 0


def test_clock_that_keeps_running_fails(tmp_path):
    stop_run(tmp_path, {12: {"keeps_running": True}})
    code, figures = run_post("post_stop.py", tmp_path)
    assert figures["stop_failed_falls"] == 1
    assert figures["stop_runts"] == 999


def test_missing_fall_fails(tmp_path):
    stop_run(tmp_path, falls=20)
    code, figures = run_post("post_stop.py", tmp_path)
    assert figures["stop_failed_falls"] == 21
    assert figures["stop_runts"] == 999
    assert figures["measure_errors"] >= 1


def test_missing_and_garbled_stop_file(tmp_path):
    code, figures = run_post("post_stop.py", tmp_path)
    assert figures["stop_runts"] == 999
    assert figures["measure_errors"] >= 1

    stop_run(tmp_path)
    path = tmp_path / "stop.txt"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post("post_stop.py", tmp_path)
    assert figures["stop_runts"] == 999
