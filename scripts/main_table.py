#!/usr/bin/env python3
"""Whole circuit at one corner"""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/clock_source.toml"
BENCHES = ("bands", "tuning", "swing", "current")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")


def read_figures(*paths):
    figures = {}
    for path in paths:
        try:
            text = path.read_text()
        except OSError as error:
            raise SystemExit(f"main_table: cannot read {path} ({error.strerror})")
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def run_benches(corner, out):
    # start every bench at once, one ngspice thread each
    jobs = {}
    for bench in BENCHES:
        folder = out / bench
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
        print(f"main_table: {' '.join(command)}", file=sys.stderr, flush=True)
        jobs[bench] = (folder, subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                                stderr=subprocess.STDOUT, text=True))

    # collect the figures of each run
    figures = {}
    failed = []
    for bench, (folder, job) in jobs.items():
        log, _ = job.communicate()
        (out / f"{bench}.log").write_text(log)
        run = folder / "spec" / bench / corner
        if job.returncode != 0 or not run.is_dir():
            failed.append(bench)
            print(f"main_table: {bench} failed, see {out / (bench + '.log')}", file=sys.stderr)
            continue
        figures[bench] = read_figures(run / "run.log", run / "post.log")
        print(f"main_table: {bench} done", file=sys.stderr, flush=True)
    return figures, failed


def table(figures):
    lines = []
    missing = []

    def value(bench, name, scale=1.0, digits=3):
        found = figures.get(bench, {}).get(name)
        if found is None:
            missing.append(f"{bench}.{name}")
            return "-"
        return f"{found * scale:.{digits}f}"

    # list every band
    lines += ["Doubled output per band, vtune at VDD/2", "", "| code | f2x (GHz) |", "|---|---|"]
    for code in range(16):
        lines.append(f"| {code} | {value('bands', f'band_{code}_f2x_ghz')} |")
    lines += ["", f"bands_ok: {value('bands', 'bands_ok', digits=0)}", ""]

    # show the tuning range
    lines += ["Tuning range", "", "| code | vtune 0 | VDD/2 | VDD |", "|---|---|---|---|"]
    for code, run in ((0, "top"), (15, "bottom")):
        cells = [value("tuning", f"{run}_f2x_{target}_ghz") for target in ("vt0", "vtmid", "vtvdd")]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "| figure | value |", "|---|---|"]
    lines.append(f"| clk2x swing at 4.70 GHz (V) | {value('swing', 'swing_v')} |")
    lines.append(f"| supply current, code 7 (mA) | {value('current', 'idd_ma', digits=2)} |")
    lines.append(f"| supply current, disabled (uA) | {value('current', 'idd_disabled_ua', digits=1)} |")
    return "\n".join(lines), missing


def main():
    parser = argparse.ArgumentParser(description="Run the whole circuit's main benches at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/main")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    figures, failed = run_benches(arguments.corner, out)
    text, missing = table(figures)
    print(f"Clock source at {arguments.corner}, schematic and drawn cells as configured\n")
    print(text)
    for name in missing:
        print(f"main_table: no figure {name}", file=sys.stderr)
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
