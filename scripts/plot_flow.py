#!/usr/bin/env python3
"""Picture of the routed band_cal."""
import argparse
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
STAGES = pathlib.PurePath("sky130hd", "band_cal", "base")
LAYER_PROPERTIES = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "sky130hd.lyp"
WIDTH = 800

# drawn layers shown, GDS layer and datatype
SHOWN = {(65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "flow"),
                        help="flow run folder, as make flow leaves it")
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc" / "band_cal.png"))
    args = parser.parse_args()
    source = pathlib.Path(args.run) / "results" / STAGES / "6_final.gds"
    if not source.is_file():
        raise SystemExit(f"plot_flow: {source} does not exist; run make flow first")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"plot_flow: no layer properties at {LAYER_PROPERTIES}")

    # load the final GDS with the platform's colours, every level of the hierarchy shown
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Show diffusion, poly and the routing metals, and hide local interconnect,
    # wells, implants and the cells' outlines, which would grey the whole core.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        layers.next()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(WIDTH * box.height() / box.width()))
    print(f"plot_flow: {source.name}, {box.width():.1f} by {box.height():.1f} um", file=sys.stderr)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(args.png, WIDTH, height)
    print(f"plot_flow: wrote {args.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
