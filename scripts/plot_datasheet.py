#!/usr/bin/env python3
"""Plot the datasheet's curves from a sign-off run."""
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from clockmeas.waveform import read_wrdata  # noqa: E402
from model import clock_model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
REJECTION = re.compile(r"^rejection_db = ([0-9.eE+-]+)$", re.MULTILINE)
MODEL_REJECTION = re.compile(r"^doubler_rejection_db = ([0-9.eE+-]+)$", re.MULTILINE)


def progress(text):
    print(f"plot_datasheet: {text}", file=sys.stderr, flush=True)


def require(path):
    if not path.exists():
        raise SystemExit(f"plot_datasheet: {path} is missing; run the sign-off first")
    progress(f"reading {path}")
    return path


def plot_tuning(parameter_folder, out):
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.6), dpi=100, sharex=True, sharey=True)
    for corner, ax in zip(CORNERS, axes.flat):
        parameters = clock_model.load_parameters(require(parameter_folder / f"{corner}.json"))
        vtune = numpy.linspace(0, parameters.vdd, 25)
        for code in range(clock_model.CODES):
            doubled = [2 * clock_model.frequency_hz(parameters, code, v) / 1e9 for v in vtune]
            ax.plot(vtune, doubled, linewidth=0.9, color=plt.cm.viridis(code / 15))

        # mark the target
        ax.axhline(4.4, color="grey", linewidth=0.8, linestyle=":")
        ax.set_title(corner, fontsize=9)
        ax.grid(True, linewidth=0.3)
    for ax in axes[1]:
        ax.set_xlabel("vtune (V)")
    for ax in axes[:, 0]:
        ax.set_ylabel("clk2x (GHz)")
    figure.suptitle("Doubled output against vtune, codes 0 (top) to 15, model", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    progress(f"wrote {out}")


def sample_rejections(run):
    found = {}
    for corner in CORNERS:
        values = []
        for log in sorted((run / "spec" / "suppression").glob(f"{corner}*/post.log")):
            match = REJECTION.search(log.read_text())
            if match:
                values.append(float(match.group(1)))
        if not values:
            raise SystemExit(f"plot_datasheet: no rejection figure for {corner} under {run}")
        found[corner] = values
    return found


def model_rejection(run, corner):
    log = require(run / "spec" / "model" / corner / "command.log")
    match = MODEL_REJECTION.search(log.read_text())
    if not match:
        raise SystemExit(f"plot_datasheet: no doubler_rejection_db in {log}")
    return float(match.group(1))


def plot_rejection(run, out):
    found = sample_rejections(run)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for index, corner in enumerate(CORNERS):
        values = found[corner]
        axes.plot([index] * len(values), values, "o", markersize=4, alpha=0.7)
        progress(f"{corner}: {len(values)} runs, {min(values):.1f} to {max(values):.1f} dB")

        # mark the model's 3-sigma estimate
        estimate = model_rejection(run, corner)
        axes.plot([index + 0.15], [estimate], "k<", markersize=6,
                  label="model, 3-sigma estimate" if index == 0 else None)

    # mark the limits
    axes.axhline(30, color="red", linewidth=0.8, label="specification, 30 dB")
    axes.axhline(40, color="grey", linewidth=0.8, linestyle=":", label="stretch, 40 dB")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("second harmonic over fundamental (dB)")
    axes.set_title("Rejection at clk2x, mismatch samples, extracted core", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    progress(f"wrote {out}")


def plot_startup(run, corner, out):
    folder = run / "spec" / "startup" / corner
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.6), dpi=100, sharex=True)
    for code in (0, 15):
        data = read_wrdata(require(folder / f"startup_code{code}.txt"))
        time = data["time"] * 1e9
        axes[0].plot(time, data["tank_p"] - data["tank_n"], linewidth=0.4, label=f"code {code}")
        axes[1].plot(time, data["clk2x"], linewidth=0.4, label=f"code {code}")
    axes[0].plot(time, data["en"], color="black", linewidth=0.8, label="en")
    axes[0].set_ylabel("tank_p - tank_n (V)")
    axes[1].set_ylabel("clk2x (V)")
    axes[1].set_xlabel("time (ns)")
    axes[1].set_xlim(0, 25)
    for ax in axes:
        ax.grid(True, linewidth=0.3)
        ax.legend(fontsize=7, loc="upper right")
    axes[0].set_title(f"Start-up from enable at {corner}, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    progress(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "clock_source"),
                        help="output folder of signoff run signoff/clock_source.toml")
    parser.add_argument("--parameters", default=str(ROOT / "tests" / "cases" / "model"),
                        help="folder of the model's parameters, one file a corner")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--only", choices=("tuning", "rejection", "startup"))
    args = parser.parse_args()
    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out)

    # draw each plot
    if args.only in (None, "tuning"):
        plot_tuning(pathlib.Path(args.parameters), out / "tuning.png")
    if args.only in (None, "rejection"):
        plot_rejection(run, out / "rejection.png")
    if args.only in (None, "startup"):
        plot_startup(run, "tt", out / "startup.png")


if __name__ == "__main__":
    main()
