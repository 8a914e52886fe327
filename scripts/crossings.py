#!/usr/bin/env python3
"""Benches at the crossings"""
import argparse
import concurrent.futures
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = {
    "crossings/clock_source.toml": ("tuning", "swing", "startup", "current", "stability", "idle"),
    "crossings/vco_core.toml": ("alone",),
    "crossings/doubler_core.toml": ("alone",),
    "crossings/cap_bank.toml": ("alone",),
}


CORNERS = "crossings/corners.toml"


def extra_corners():
    with open(ROOT / CORNERS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run(config, bench, corner, out):
    folder = out / corner / pathlib.Path(config).stem / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(log)
    rows = [line for line in log.splitlines() if line.startswith("row ")]
    if result.returncode != 0:
        rows.append(f"run failed with exit code {result.returncode}: {log.strip().splitlines()[-1:]}")
    elif not rows:
        rows.append("no row printed")
    return config, bench, corner, rows


def main():
    parser = argparse.ArgumentParser(description="Run each block's short benches at the crossings.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    arguments = parser.parse_args()
    out = ROOT / arguments.out

    # list the runs
    runs = []
    for config, benches in CONFIGS.items():
        if not (ROOT / config).is_file():
            print(f"crossings: {config} is missing", file=sys.stderr)
            return 1
        for corner in extra_corners():
            runs += [(config, bench, corner) for bench in benches]
    out.mkdir(parents=True, exist_ok=True)
    print(f"crossings: {len(runs)} runs", file=sys.stderr, flush=True)

    # run them, one ngspice thread each
    lines = []
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(run, *item, out) for item in runs]
        for future in concurrent.futures.as_completed(futures):
            config, bench, corner, rows = future.result()
            print(f"crossings: {corner} {config} {bench} done", file=sys.stderr, flush=True)
            lines += [f"{corner} | {pathlib.Path(config).stem}.{bench} | {row}" for row in rows]

    summary = "\n".join(sorted(lines)) + "\n"
    (out / "summary.txt").write_text(summary)
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
