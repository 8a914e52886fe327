#!/usr/bin/env python3
"""Read one value from the gm/ID tables, e.g. lookup.py nfet tt ID_W GM_ID=10 L=0.15 VDS=0.9"""
import pathlib
import sys

from pygmid import Lookup

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    device, corner, out = sys.argv[1:4]
    path = ROOT / "build" / "tables" / f"{device}_{corner}.pkl"
    if not path.exists():
        raise SystemExit(f"lookup: {path} is missing; run make tables")
    keywords = {}
    for item in sys.argv[4:]:
        key, value = item.split("=")
        keywords[key] = float(value)
    table = Lookup(str(path))
    print(f"{out} = {table.look_up(out, **keywords)}")


if __name__ == "__main__":
    main()
