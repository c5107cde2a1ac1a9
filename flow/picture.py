"""doc/logic-layout.png: the routed komring_ctrl, drawn from the flow's GDS (generator of that file)."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# ASAP7 GDS layer, name, colour; the cells' own layers below M2 are left out so the routing shows
LAYERS = [
    ("100/0", "boundary", 0xd0d0d0),
    ("20/0", "M2", 0x4a90d9),
    ("30/0", "M3", 0xd94a4a),
    ("40/0", "M4", 0x3fa34d),
    ("50/0", "M5", 0xc08a1e),
    ("60/0", "M6", 0x8a4ad9),
    ("70/0", "M7", 0x1eaab0),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="6_final.gds of a finished flow")
    parser.add_argument("--out", default=str(ROOT / "doc/logic-layout.png"))
    parser.add_argument("--pixels", type=int, default=800)
    args = parser.parse_args(argv)
    if not Path(args.gds).exists():
        sys.exit(f"{args.gds} does not exist")

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.clear_layers()
    for source, name, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if name == "boundary" else 0
        node.transparent = name != "boundary"
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(args.out, args.pixels, args.pixels)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
