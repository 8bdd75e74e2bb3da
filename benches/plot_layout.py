#!/usr/bin/env python3
"""Drawing of the controller's routed layout, doc/plots/ctrl_layout.png

Two steps, for two interpreters (make plots runs both):
  $PYTHON_EXE benches/plot_layout.py render GDS RAW.png
      draws the flow's final GDS, M1 to M6, through the
      klayout module (the interpreter of $PYTHON_EXE has it)
  python3 benches/plot_layout.py caption RAW.png OUT.png --label TEXT
      adds the caption that names the run, through matplotlib
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# pixels of the drawn die; with the caption the PNG stays under 200 kB
PIXELS = 900
LIMIT_BYTES = 200_000
# ASAP7 GDS layers (the kit's KLayout layer table): M1 to M6 and the boundary
LAYERS = [("19/0@1", 0xc8c8c8), ("20/0@1", 0x3a6fd8), ("30/0@1", 0xd84a3a), ("40/0@1", 0x2fa84f),
          ("50/0@1", 0xe0a020), ("60/0@1", 0x8a3ad8), ("235/5@1", 0x000000)]


def render(gds, out):
    import klayout.db as db
    import klayout.lay as lay

    if not Path(gds).is_file():
        sys.exit(f"plot_layout: no GDS at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    # the cells' M1 in grey under the routing layers, each solid in its colour
    view.clear_layers()
    for source, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.width = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = view.cellview(0).cell.dbbox()
    print(f"plot_layout: {Path(gds).name}, top {view.cellview(0).cell.name}, "
          f"{box.width():.2f} x {box.height():.2f} um, dbu {layout.dbu}", file=sys.stderr)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)
    if not Path(out).is_file():
        sys.exit(f"plot_layout: klayout wrote no {out}")


def caption(raw, out, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt

    if not Path(raw).is_file():
        sys.exit(f"plot_layout: no drawing at {raw}; run the render step first")
    image = mpimg.imread(raw)
    fig, ax = plt.subplots(figsize=(6.0, 6.4), dpi=110)
    ax.imshow(image, interpolation="nearest")
    ax.set_axis_off()
    ax.set_title(f"qclk_ctrl routed on asap7 (stock ORFS flow), {label}\n"
                 "M2 blue, M3 red, M4 green, M5 orange, M6 purple (supply stripes)", fontsize=8)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    size = Path(out).stat().st_size
    print(f"plot_layout: wrote {out}, {size} bytes", file=sys.stderr)
    if size > LIMIT_BYTES:
        sys.exit(f"plot_layout: {out} is {size} bytes, over {LIMIT_BYTES}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    steps = parser.add_subparsers(dest="step", required=True)
    one = steps.add_parser("render")
    one.add_argument("gds")
    one.add_argument("raw")
    two = steps.add_parser("caption")
    two.add_argument("raw")
    two.add_argument("out", nargs="?", default=str(ROOT / "doc/plots/ctrl_layout.png"))
    two.add_argument("--label", required=True)
    args = parser.parse_args()
    if args.step == "render":
        render(args.gds, args.raw)
    else:
        caption(args.raw, args.out, args.label)


if __name__ == "__main__":
    main()
