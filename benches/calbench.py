#!/usr/bin/env python3
"""Band calibration bench."""
import argparse
import os
import pathlib
import re
import sys

# Put the project root on the path because signoff runs this file by its path.
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.calibration import CalibrationError, RTL, VCO, read_figures, simulate, write_table
from model.clock_model import band_table, load_parameters

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
PARAMETERS = ROOT / "tests" / "cases" / "model"
CASES = ROOT / "tests" / "cases" / "band_cal"
SEARCH_BENCH = ROOT / "benches" / "band_cal_tb.sv"
RESET_BENCH = ROOT / "benches" / "band_cal_reset_tb.sv"
FAIL_LINE = re.compile(r"FAIL ([a-z0-9_]+): (\S.*)")


def progress(text):
    print(f"calbench: {text}", file=sys.stderr, flush=True)


def write_corner_tables(folder):
    """Write each corner's band table at vtune VDD/2, in Hz of the tank."""
    tables = pathlib.Path(folder) / "tables"
    tables.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        parameters = load_parameters(PARAMETERS / f"{corner}.json")
        table = band_table(parameters, parameters.vdd / 2)
        write_table(table, tables / f"{corner}.txt")
        progress(f"{corner}: codes 0 and 15 at {table[0] / 1e9:.4f} and {table[-1] / 1e9:.4f} GHz")
    return tables


def failed_cases(text):
    """Case names of the FAIL lines, one entry a line, in order."""
    names = []
    for line in text.splitlines():
        if not line.startswith("FAIL"):
            continue
        match = FAIL_LINE.fullmatch(line.strip())
        if not match:
            raise CalibrationError(f"unreadable FAIL line {line!r}")
        names.append(match.group(1))
    return names


def search_failures(text):
    """failures = N, which must agree with the FAIL lines above it."""
    failures = read_figures(text, ["failures"])["failures"]
    listed = len(failed_cases(text))
    if listed != failures:
        raise CalibrationError(f"failures = {failures} but {listed} FAIL lines")
    return failures


def search_output(folder, rtl=RTL):
    """Run the self-checking bench on RTL and return its output."""
    folder = pathlib.Path(folder).resolve()
    tables = write_corner_tables(folder)
    progress("running the self-checking bench")
    text = simulate([VCO, rtl, SEARCH_BENCH], folder, "band_cal_tb",
                    [f"+tables={tables}", f"+cases={CASES}"])
    for line in text.splitlines():
        if line.startswith(("case ", "FAIL")):
            progress(line)
    return text


def run_search_bench(folder, rtl=RTL):
    return search_failures(search_output(folder, rtl))


def run_reset_test(folder, rtl=RTL):
    progress("running the reset test")
    text = simulate([RESET_BENCH, rtl], folder, "band_cal_reset_tb")
    return read_figures(text, ["unknown_outputs"])["unknown_outputs"]


def main():
    parser = argparse.ArgumentParser(prog="calbench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.folder:
        progress("no run folder given and SIGNOFF_DIR is not set")
        return 2
    folder = pathlib.Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run both benches, and print each figure that could be read
    status = 0
    for name, run in [("failures", run_search_bench), ("unknown_outputs", run_reset_test)]:
        try:
            value = run(folder)
        except (CalibrationError, ValueError, OSError) as error:
            progress(f"{name}: {error}")
            status = 1
            continue
        print(f"{name} = {value}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
