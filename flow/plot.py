#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
FINAL_GDS = "flow/results/asap7/wavrix_ctrl/base/6_final.gds"

# metals and the cell boundary only, because the device layers hide the routing
LAYERS = [
    ("100/0", "#b0b0b0", 1),
    ("19/0", "#9aa6b2", 1),
    ("20/0", "#2f6fdb", 5),
    ("30/0", "#2ea043", 5),
    ("40/0", "#e07b00", 5),
    ("50/0", "#c0262d", 5),
    ("60/0", "#8250df", 9),
]


def newest_layout():
    found = [ROOT / "build" / FINAL_GDS, *(ROOT / "build" / "signoff").glob(f"*/spec/flow/*/{FINAL_GDS}")]
    found = [path for path in found if path.is_file()]
    return max(found, key=lambda path: path.stat().st_mtime) if found else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, help="default: the newest layout of a flow run under build/")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "flow_layout.png")
    parser.add_argument("--size", type=int, default=560)
    arguments = parser.parse_args()

    gds = arguments.gds or newest_layout()
    if gds is None or not gds.is_file():
        sys.exit(f"plot: no layout ({gds or 'none under build/'}); run make flow first")

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for source, color, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = int(color[1:], 16)
        node.frame_color = int(color[1:], 16)
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.output), arguments.size, arguments.size)
    print(f"plot: wrote {arguments.output} from {gds}")


if __name__ == "__main__":
    main()
