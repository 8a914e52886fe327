"""Bench figure output."""
import argparse
import math
import os
import pathlib
import sys

from clockmeas.waveform import MeasurementError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
NANOSECOND = 1e-9
STRESS_LIMIT_V = 1.98


def format_value(value):
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise ValueError(f"figure value {value!r} is not finite")
    return f"{value:.6g}"


class Report:
    def __init__(self, bench):
        self.bench = bench
        self.errors = 0

    def progress(self, text):
        print(f"{self.bench}: {text}", file=sys.stderr, flush=True)

    def error(self, reason):
        self.errors += 1
        print(f"# {reason}", file=sys.stderr, flush=True)

    def figure(self, name, value):
        print(f"{name} = {format_value(value)}", flush=True)

    def fail(self, name, value, reason):
        self.error(f"{name}: {reason}")
        self.figure(name, value)

    def finish(self):
        self.figure("measure_errors", self.errors)
        return 0


def run_folder(bench):
    parser = argparse.ArgumentParser(prog=bench)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the bench output (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.folder:
        print(f"{bench}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(2)
    folder = pathlib.Path(arguments.folder)
    if not folder.is_dir():
        print(f"{bench}: run folder {folder} does not exist", file=sys.stderr)
        sys.exit(2)
    return folder


def supply_voltage(bench):
    text = os.environ.get("SIGNOFF_VDD", "1.8")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not (math.isfinite(vdd) and vdd > 0):
        print(f"{bench}: SIGNOFF_VDD={text!r} is not a supply voltage", file=sys.stderr)
        sys.exit(2)
    return vdd


def load(report, folder, name, columns):
    report.progress(f"reading {name}")
    data = read_wrdata(folder / name, required=columns)
    report.progress(f"{name}: {len(data['time'])} rows to {data['time'][-1] / NANOSECOND:.4g} ns")
    return data


def bench_file(report, folder, name):
    # Take the run folder's copy first, then the list kept with the benches.
    for candidate in (folder / name, ROOT / "benches" / name):
        if candidate.is_file():
            report.progress(f"reading {candidate}")
            return candidate
    return folder / name


def read_table(path, width):
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path.name}: cannot read ({error.strerror})") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith(("#", "*")):
            continue
        if len(fields) != width:
            raise MeasurementError(
                f"{path.name} line {number}: {len(fields)} fields, expected {width}")
        rows.append(fields)
    if not rows:
        raise MeasurementError(f"{path.name}: no entries")
    return rows
