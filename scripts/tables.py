#!/usr/bin/env python3
"""Sizing tables: gm/ID sweeps and inverter delays from ngspice."""
import argparse
import concurrent.futures
import pathlib
import pickle
import subprocess
import sys

import numpy as np

import corner as corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]
SOURCE_BULK = [0.0, 0.2, 0.4]
STEP = 0.025
WIDTH = 10.0
QUANTITIES = ["id", "gm", "gmbs", "gds", "cgg", "cgs", "cgd", "cdd", "vth"]
MODEL = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
RATIOS = [1.5, 2.0, 2.5, 3.0]
FANOUTS = [1, 2, 3, 4]


def junctions(width, fingers=1):
    finger = width / fingers
    ad = int((fingers + 1) / 2) * finger * 0.29
    as_ = int((fingers + 2) / 2) * finger * 0.29
    pd = 2 * int((fingers + 1) / 2) * (finger + 0.29)
    ps = 2 * int((fingers + 2) / 2) * (finger + 0.29)
    return f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "rror" in log:
        raise RuntimeError(f"tables: ngspice failed on {folder}/{name}.sp")
    return folder / f"{name}.txt"


def sweep_deck(device, vsb):
    sign = 1 if device == "nfet" else -1
    lines = [f"gm/ID sweep {device} vsb={vsb}", ".include header.spice",
             "vd d 0 0", "vg g 0 0", f"vb b 0 {-sign * vsb}"]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"x{index} d g 0 b {MODEL[device]} w={WIDTH} l={length} "
                     f"{junctions(WIDTH)}")
        for quantity in QUANTITIES:
            saves.append(f"@m.x{index}.m{MODEL[device]}[{quantity}]")
    stop = sign * 1.8
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "save " + " ".join(saves),
              f"dc vg 0 {stop} {sign * STEP} vd 0 {stop} {sign * STEP * 2}",
              f"wrdata {device}_{vsb}.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_table(device, corner, folder):
    vgs = np.round(np.arange(0, 1.8 + STEP / 2, STEP), 6)
    vds = np.round(np.arange(0, 1.8 + STEP, STEP * 2), 6)
    shape = (len(LENGTHS), len(vgs), len(vds), len(SOURCE_BULK))
    table = {key.upper(): np.zeros(shape) for key in QUANTITIES}
    for column, vsb in enumerate(SOURCE_BULK):
        path = run_deck(folder, f"{device}_{vsb}", sweep_deck(device, vsb))
        data = np.loadtxt(path, skiprows=1)
        if data.shape[0] != len(vgs) * len(vds):
            raise RuntimeError(f"tables: {path} has {data.shape[0]} rows")
        for index in range(len(LENGTHS)):
            for position, quantity in enumerate(QUANTITIES):
                values = data[:, 1 + index * len(QUANTITIES) + position]
                # ngspice steps vgs inside vds
                values = values.reshape(len(vds), len(vgs)).T
                table[quantity.upper()][index, :, :, column] = np.abs(values)
    table["GMB"] = table.pop("GMBS")
    table.update({"INFO": f"{MODEL[device]} at {corner}", "CORNER": corner,
                  "TEMP": corners.corners()[corner]["temp"], "NFING": 1,
                  "L": np.array(LENGTHS), "W": WIDTH, "VGS": vgs, "VDS": vds,
                  "VSB": np.array(SOURCE_BULK)})
    return table


def inverter_deck(ratio, fanout, vdd):
    wn = 1.0
    wp = wn * ratio
    cell = (f"xp{{n}} {{o}} {{i}} vdd vdd {MODEL['pfet']} w={wp} l=0.15 {junctions(wp)}\n"
            f"xn{{n}} {{o}} {{i}} 0 0 {MODEL['nfet']} w={wn} l=0.15 {junctions(wn)}\n")
    lines = [f"inverter delay ratio={ratio} fanout={fanout}", ".include header.spice",
             "vdd vdd 0 {vdd}", "vin a 0 pulse(0 {vdd} 100p 30p 30p 480p 1n)"]

    # shape the edge with a real stage, then the stage under test into its fanout
    lines.append(cell.format(n="s", o="b", i="a"))
    lines.append(cell.format(n="t", o="c", i="b"))
    for load in range(fanout):
        lines.append(cell.format(n=f"l{load}", o=f"d{load}", i="c"))
    lines += [".control", "tran 0.5p 2n",
              f"meas tran tphl trig v(b) val={vdd / 2} rise=2 targ v(c) val={vdd / 2} fall=2",
              f"meas tran tplh trig v(b) val={vdd / 2} fall=2 targ v(c) val={vdd / 2} rise=2",
              f"meas tran trise trig v(c) val={0.2 * vdd} rise=2 targ v(c) val={0.8 * vdd} rise=2",
              f"meas tran tfall trig v(c) val={0.8 * vdd} fall=2 targ v(c) val={0.2 * vdd} fall=2",
              "echo \"result $&tphl $&tplh $&trise $&tfall\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_row(args):
    ratio, fanout, folder, vdd = args
    name = f"inv_{ratio}_{fanout}"
    run_deck(folder, name, inverter_deck(ratio, fanout, vdd))
    log = (folder / f"{name}.log").read_text()
    for line in log.splitlines():
        if line.startswith("result"):
            values = [float(field) for field in line.split()[1:]]
            if len(values) != 4:
                break
            return (ratio, fanout, *values)
    raise RuntimeError(f"tables: no inverter result in {folder}/{name}.log")


def build(corner, out, workers):
    folder = out / corner
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(corner))
    (folder / ".spiceinit").write_text(corners.SPICEINIT)
    for device in ("nfet", "pfet"):
        print(f"tables: {device} at {corner}", file=sys.stderr)
        with open(out / f"{device}_{corner}.pkl", "wb") as handle:
            pickle.dump(transistor_table(device, corner, folder), handle)
    print(f"tables: inverters at {corner}", file=sys.stderr)
    vdd = corners.corners()[corner]["vdd"]
    jobs = [(ratio, fanout, folder, vdd) for ratio in RATIOS for fanout in FANOUTS]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        rows = list(pool.map(inverter_row, jobs))
    with open(out / f"inverter_{corner}.csv", "w") as handle:
        handle.write("ratio,fanout,tphl_ps,tplh_ps,rise_ps,fall_ps\n")
        for ratio, fanout, tphl, tplh, rise, fall in rows:
            handle.write(f"{ratio},{fanout},{tphl * 1e12:.1f},{tplh * 1e12:.1f},"
                         f"{rise * 1e12:.1f},{fall * 1e12:.1f}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold")
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corners.split(","):
        build(corner, out, args.workers)
    print(f"tables: written to {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
