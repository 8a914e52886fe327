"""Calibration bench output, reset test and the one-search run."""
import os
import pathlib
import subprocess
import sys

import pytest

from model.calibration import CalibrationError, RTL, read_figures, run_band_cal

ROOT = pathlib.Path(__file__).resolve().parent.parent
CALBENCH = ROOT / "benches" / "calbench.py"
CASES = ROOT / "tests" / "cases" / "band_cal"
FAULT = ROOT / "tests" / "faults" / "band_cal_farther_code.patch"
FINISH = "benches/band_cal_tb.sv:222: $finish called at 499470000000 (1fs)"
GOOD_CASE = "case corner_tt: band 6 done 1 error 0, expected band 6 done 1 error 0"
CASE_NAMES = [
    "corner_tt", "corner_ss_cold", "corner_ss_hot", "corner_ff_cold",
    "even_steps", "uneven_steps", "reversed_step", "all_above", "all_below",
    "final_353_350", "final_353_352", "final_354_351", "final_353_351",
    "level_175", "level_176", "first_read_175", "first_read_176",
    "stopped", "stops_in_search", "stops_in_final", "too_slow",
]

sys.path.insert(0, str(ROOT / "benches"))
import calbench  # noqa: E402


def bench_output(*lines):
    return "\n".join([*lines, FINISH]) + "\n"


# Output parsing

def test_good_output_is_read():
    text = bench_output(GOOD_CASE, "failures = 0")
    assert calbench.search_failures(text) == 0


def test_failures_agree_with_fail_lines():
    text = bench_output("FAIL stopped: no error, band 6", "FAIL too_slow: no error, band 0", "failures = 2")
    assert calbench.search_failures(text) == 2


def test_failures_that_disagree_with_fail_lines_fail():
    text = bench_output("FAIL stopped: no error, band 6", "failures = 0")
    with pytest.raises(CalibrationError):
        calbench.search_failures(text)


@pytest.mark.parametrize("line", ["failures = 0x", "failures = -1", "failures = nan", "failures=0",
                                  "failures = ", "failures = 1 2", "fail ures = 0"])
def test_garbled_final_line_fails(line):
    with pytest.raises(CalibrationError):
        calbench.search_failures(bench_output(GOOD_CASE, line))


def test_missing_final_line_fails():
    text = bench_output(GOOD_CASE)
    with pytest.raises(CalibrationError):
        calbench.search_failures(text)


def test_failed_cases_are_read_in_order():
    text = bench_output(GOOD_CASE,
                        "FAIL even_steps: band 5 done 1 error 0, expected band 6 done 1 error 0",
                        "FAIL level_175: band 8 while error is high",
                        "FAIL even_steps: outputs changed after done", "failures = 3")
    assert calbench.failed_cases(text) == ["even_steps", "level_175", "even_steps"]
    assert calbench.search_failures(text) == 3


@pytest.mark.parametrize("line", ["FAIL", "FAIL even_steps", "FAIL even_steps:", "FAILED even_steps: band 5",
                                  "FAIL : band 5", "FAIL even steps: band 5"])
def test_garbled_fail_line_fails(line):
    with pytest.raises(CalibrationError):
        calbench.search_failures(bench_output(line, "failures = 1"))


def test_empty_output_fails():
    with pytest.raises(CalibrationError):
        read_figures("", ["unknown_outputs"])


def test_watchdog_fails_even_with_a_figure():
    text = bench_output("watchdog: the bench ran past 2 ms of simulated time", "failures = 0")
    with pytest.raises(CalibrationError):
        calbench.search_failures(text)


def test_figure_must_be_last():
    text = bench_output("failures = 0", "case stopped: band 0 done 1 error 1, expected band 0 done 1 error 1")
    with pytest.raises(CalibrationError):
        calbench.search_failures(text)


def test_repeated_figure_fails():
    text = bench_output("failures = 3", "failures = 0")
    with pytest.raises(CalibrationError):
        calbench.search_failures(text)


def test_figures_read_in_order():
    figures = read_figures(bench_output("band = 5", "done = 1", "error = 0"), ["band", "done", "error"])
    assert figures == {"band": 5, "done": 1, "error": 0}
    with pytest.raises(CalibrationError):
        read_figures(bench_output("done = 1", "band = 5", "error = 0"), ["band", "done", "error"])


def test_unknown_value_fails():
    with pytest.raises(CalibrationError):
        read_figures(bench_output("band = x", "done = 1", "error = 0"), ["band", "done", "error"])


# Command bench

def test_missing_icarus_fails(tmp_path):
    # run with a PATH that holds no iverilog or vvp
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty))
    result = subprocess.run([sys.executable, str(CALBENCH), str(tmp_path / "run")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    print(result.stderr)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "unknown_outputs" not in result.stdout
    assert "iverilog is not installed" in result.stderr


def test_missing_corner_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(calbench, "PARAMETERS", tmp_path / "nowhere")
    # the model reports a missing file as a ValueError
    with pytest.raises(ValueError):
        calbench.run_search_bench(tmp_path / "run")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "band_cal.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    with pytest.raises(CalibrationError):
        calbench.run_reset_test(tmp_path / "run", broken)


# Self-checking bench on the design and on the farther-code fault

def case_names(text):
    return [line.split(":")[0].split()[1] for line in text.splitlines() if line.startswith("case ")]


def test_bench_runs_every_case(tmp_path):
    text = calbench.search_output(tmp_path)
    assert case_names(text) == CASE_NAMES
    assert calbench.search_failures(text) == 0


def test_farther_code_fault_fails_tables_and_corners(tmp_path):
    # patch a copy of the design, never rtl/ itself
    design = RTL.read_text()
    copy = tmp_path / "copy" / "rtl" / "band_cal.sv"
    copy.parent.mkdir(parents=True)
    copy.write_text(design)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path / "copy"), "-i", str(FAULT)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert copy.read_text() != design

    text = calbench.search_output(tmp_path / "run", copy)
    failed = set(calbench.failed_cases(text))
    print(sorted(failed))
    assert calbench.search_failures(text) > 0
    assert {"corner_tt", "corner_ss_cold", "corner_ss_hot", "corner_ff_cold",
            "even_steps", "uneven_steps", "reversed_step", "all_below"} <= failed
    assert RTL.read_text() == design


# Reset test against copies with a register left out of the reset

def copy_without(tmp_path, line):
    text = RTL.read_text()
    line = "\n" + line + "\n"
    assert text.count(line) == 1
    bad = tmp_path / "band_cal.sv"
    bad.write_text(text.replace(line, "\n"))
    return bad


def test_reset_test_passes_the_design(tmp_path):
    assert calbench.run_reset_test(tmp_path) == 0


def test_reset_test_counts_an_unreset_flag(tmp_path):
    bad = copy_without(tmp_path, "            done <= 1'b0;")
    assert calbench.run_reset_test(tmp_path / "run", bad) == 1


def test_reset_test_counts_an_unreset_band(tmp_path):
    bad = copy_without(tmp_path, "            code <= 4'd0;")
    assert calbench.run_reset_test(tmp_path / "run", bad) == 4


# One search

def test_one_search_finds_the_nearest_code(tmp_path):
    # uneven_steps: code 5 counts 355.4 in a window and code 6 counts 341.4
    table = [float(line) for line in (CASES / "uneven_steps.txt").read_text().split()]
    assert run_band_cal(table, tmp_path) == (5, 1, 0)


def test_one_search_under_the_minimum_count_flags_error(tmp_path):
    # 1 GHz in every band counts 160, under the minimum
    assert run_band_cal([1.0e9] * 16, tmp_path) == (0, 1, 1)


def test_short_table_fails(tmp_path):
    with pytest.raises(CalibrationError):
        run_band_cal([2.2e9] * 15, tmp_path)
