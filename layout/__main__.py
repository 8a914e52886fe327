"""Draw every cell."""
import argparse
import pathlib
import sys

import gdstk

from layout.cap_bank import cap_bank
from layout.clock_buffer import clock_buffer
from layout.cml_buffer import cml_buffer
from layout.doubler_bias import doubler_bias
from layout.doubler_core import doubler_core
from layout.vco_core import vco_core

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = {"vco_core": vco_core, "doubler_core": doubler_core, "cap_bank": cap_bank, "cml_buffer": cml_buffer,
         "doubler_bias": doubler_bias, "clock_buffer": clock_buffer}


def main():
    parser = argparse.ArgumentParser(description="Draw the clock source's matched cells into build/gds.")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS), help="cells to draw")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"), help="output folder")
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # draw each cell into a library of its own
    for name in args.cells:
        if name not in CELLS:
            raise SystemExit(f"layout: no drawing for {name}")
        print(f"layout: drawing {name}", file=sys.stderr, flush=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(CELLS[name]())
        path = folder / f"{name}.gds"
        library.write_gds(path)
        print(f"layout: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", file=sys.stderr)


if __name__ == "__main__":
    main()
