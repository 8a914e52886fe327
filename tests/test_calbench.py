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
FINISH = "benches/band_cal_tb.sv:222: $finish called at 499470000000 (1fs)"

sys.path.insert(0, str(ROOT / "benches"))
import calbench  # noqa: E402


def bench_output(*lines):
    return "\n".join([*lines, FINISH]) + "\n"


# Output parsing

def test_good_output_is_read():
    text = bench_output("case corner_tt: band 6, nearest 6, error 0", "failures = 0")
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
        calbench.search_failures(bench_output("case even_steps: band 6, nearest 6, error 0", line))


def test_missing_final_line_fails():
    text = bench_output("case corner_tt: band 6, nearest 6, error 0")
    with pytest.raises(CalibrationError):
        calbench.search_failures(text)


def test_empty_output_fails():
    with pytest.raises(CalibrationError):
        read_figures("", ["unknown_outputs"])


def test_watchdog_fails_even_with_a_figure():
    text = bench_output("watchdog: the bench ran past 2 ms of simulated time", "failures = 0")
    with pytest.raises(CalibrationError):
        calbench.search_failures(text)


def test_figure_must_be_last():
    text = bench_output("failures = 0", "case stopped: band 0, error 1")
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
