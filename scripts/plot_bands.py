#!/usr/bin/env python3
"""Plot the doubled-output frequency of every band from a sign-off run."""
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^band_(\d+)_f2x_ghz = ([0-9.eE+-]+)$")


def read_bands(path):
    bands = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            bands[int(match.group(1))] = float(match.group(2))
    if sorted(bands) != list(range(16)):
        raise SystemExit(f"plot_bands: {path} does not hold all 16 bands")
    return [bands[code] for code in range(16)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "clock_source"),
                        help="output folder of signoff run signoff/clock_source.toml")
    parser.add_argument("--out", default=str(ROOT / "doc" / "bands.png"))
    args = parser.parse_args()

    # read each corner's post log
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        path = pathlib.Path(args.run) / "spec" / "bands" / corner / "post.log"
        if not path.exists():
            raise SystemExit(f"plot_bands: {path} is missing; run the sign-off first")
        print(f"plot_bands: reading {path}", file=sys.stderr)
        axes.plot(range(16), read_bands(path), marker="o", markersize=3, label=corner)

    # mark the 4.4 GHz target
    axes.axhline(4.4, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("band code (vtune = VDD/2)")
    axes.set_ylabel("clk2x frequency (GHz)")
    axes.set_title("Doubled output per band, drawn core extracted, sign-off run")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_bands: wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
