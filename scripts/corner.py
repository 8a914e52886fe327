#!/usr/bin/env python3
"""Corner header for ngspice runs outside signoff (tables, block benches, tests)."""
import argparse
import os
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "clock_source.limits.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(name):
    known = corners()
    if name not in known:
        raise SystemExit(f"corner: unknown corner {name!r}; known: {', '.join(known)}")
    corner = known[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("corner: PDK_ROOT is not set")
    models = pathlib.Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not models.is_dir():
        raise SystemExit(f"corner: no sky130A models under {models}")
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    rescap = f"res_{res}__cap_{cap}"
    res_param = {"typical": "nom"}.get(res, res)
    cap_param = {"typical": "nom"}.get(cap, cap)

    # include the continuous models as the signoff header does
    lines = [f"* corner {name}: {process}, {corner['vdd']} V, {corner['temp']} C"]
    for param in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                  "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(f".param {param}")
    for part in (f"parameters_fet_{process}", f"parameters_res_{res_param}",
                 f"parameters_cap_{cap_param}", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {models}/continuous/{part}.spice")
    lines.append(f".include {models}/corners/{process}.spice")
    lines.append(f".include {models}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {models}/rescap/{rescap}.spice")
    lines.append(f".include {models}/rescap/{rescap}__lin.spice")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--dir", help="write header.spice and .spiceinit into this folder")
    args = parser.parse_args()
    text = header(args.corner)
    if args.dir:
        folder = pathlib.Path(args.dir)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT)
        print(f"corner: wrote {folder}/header.spice for {args.corner}")
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
