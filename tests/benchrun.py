"""Bench decks run outside signoff, for tests that change the fixture."""
import pathlib
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corner  # noqa: E402


def leaf_cells():
    with open(ROOT / "signoff" / "include" / "clock_source_netlists.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def run_bench(bench, folder, corner_name="tt", edit=None, top=None):
    """Run benches/BENCH.sp and its post script in FOLDER; return the figures.

    TOP, a file in tests/cases, stands in for the whole clock source."""
    folder = pathlib.Path(folder)
    shutil.copytree(ROOT / "benches", folder / "benches")
    shutil.copytree(ROOT / "cells", folder / "cells")
    if top:
        shutil.copy(ROOT / "tests" / "cases" / top, folder / "cells" / "clock_source.spice")
    if edit:
        edit(folder)

    # assemble the deck as signoff would: models, cells, then the bench
    run = folder / "benches"
    deck = (run / f"{bench}.sp").read_text().splitlines()
    lines = [deck[0], ".include header.spice"]
    if not top:
        lines += [f".include ../cells/{cell}.spice" for cell in leaf_cells()]
    lines += deck[1:]
    (run / "run.sp").write_text("\n".join(lines) + "\n")
    (run / "header.spice").write_text(corner.header(corner_name))
    (run / ".spiceinit").write_text(corner.SPICEINIT)

    print(f"benchrun: ngspice {bench} at {corner_name} in {run}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True,
                            text=True, timeout=1800)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / f"post_{bench}.py"), str(run)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600,
                          env={"SIGNOFF_VDD": str(corner.corners()[corner_name]["vdd"]),
                               "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in (log + post.stdout).splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            try:
                figures[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    return figures, log, post
