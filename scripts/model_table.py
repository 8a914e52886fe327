#!/usr/bin/env python3
"""Model table of one model bench run."""
import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import clock_model  # noqa: E402


def progress(text):
    print(f"model_table: {text}", file=sys.stderr, flush=True)


def read_transistors(path):
    try:
        entries = json.loads(path.read_text())
        return {int(entry["code"]): float(entry["frequency_hz"]) for entry in entries}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"model_table: {path}: {error}") from error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench, holding parameters.json")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.run)

    # read the fitted parameters and the transistor reference
    progress(f"reading {folder}")
    try:
        parameters = clock_model.load_parameters(folder / "parameters.json")
    except clock_model.ModelError as error:
        raise SystemExit(f"model_table: {error}") from error
    transistors = read_transistors(folder / "transistors.json")

    # print the doubled frequency per code beside the transistors
    vdd = parameters.vdd
    print(f"Doubled frequency (GHz) at {parameters.corner}, model and transistors")
    print(f"{'code':>4} {'vtune 0':>9} {'VDD/2':>9} {'VDD':>9} {'transistors VDD/2':>19}")
    for code in range(clock_model.CODES):
        row = [2 * clock_model.frequency_hz(parameters, code, vtune) / 1e9
               for vtune in (0.0, vdd / 2, vdd)]
        measured = f"{2 * transistors[code] / 1e9:19.4f}" if code in transistors else ""
        print(f"{code:>4} {row[0]:9.4f} {row[1]:9.4f} {row[2]:9.4f} {measured}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
