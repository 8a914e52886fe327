#!/usr/bin/env python3
"""Model table at one corner."""
import argparse
import json
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import corner  # noqa: E402
from model import clock_model  # noqa: E402


def progress(text):
    print(f"model_table: {text}", file=sys.stderr, flush=True)


def netlist(path):
    """The leaf cells as the sign-off simulates them, drawn cells from their extraction."""
    with open(ROOT / "signoff" / "clock_source.toml", "rb") as handle:
        config = tomllib.load(handle)
    extracted = {entry["name"]: entry["extracted"] for entry in config.get("cell", [])
                 if "extracted" in entry}
    parts = []
    for cell in config["library"]["cells"]:
        source = ROOT / extracted.get(cell, config["library"]["schematic"].format(cell=cell))
        if not source.is_file():
            raise SystemExit(f"model_table: {source} is missing (run make layout)")
        progress(f"{cell} from {source.relative_to(ROOT)}")
        parts.append(source.read_text())
    path.write_text("\n".join(parts))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setting = corner.corners()[arguments.corner]

    # write the corner's header and the cells
    (folder / "header.spice").write_text(corner.header(arguments.corner))
    netlist(folder / "cells.spice")

    # run the bench
    environment = dict(os.environ, SIGNOFF_CORNER=arguments.corner,
                       SIGNOFF_VDD=str(setting["vdd"]), SIGNOFF_TEMP=str(setting["temp"]),
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder))
    progress(f"running benches/model.py at {arguments.corner} in {folder}")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                            env=environment, stdout=subprocess.PIPE, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        raise SystemExit(f"model_table: the model bench failed ({result.returncode})")

    # print the doubled frequency per code beside the transistors
    parameters = clock_model.load_parameters(folder / "parameters.json")
    transistors = {entry["code"]: entry["frequency_hz"]
                   for entry in json.loads((folder / "transistors.json").read_text())}
    vdd = parameters.vdd
    print(f"\nDoubled frequency (GHz) at {arguments.corner}, model and transistors")
    print(f"{'code':>4} {'vtune 0':>9} {'VDD/2':>9} {'VDD':>9} {'transistors VDD/2':>19}")
    for code in range(clock_model.CODES):
        row = [2 * clock_model.frequency_hz(parameters, code, vtune) / 1e9
               for vtune in (0.0, vdd / 2, vdd)]
        measured = f"{2 * transistors[code] / 1e9:19.4f}" if code in transistors else ""
        print(f"{code:>4} {row[0]:9.4f} {row[1]:9.4f} {row[2]:9.4f} {measured}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
