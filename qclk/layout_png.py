import argparse
import sys
from pathlib import Path

STAGE = Path("results") / "asap7" / "qc_logic" / "base"

# gds layer, colour: the cells' outlines under M2 to M7 (signals on M2 to M5, the grid on M2, M5 and M6)
LAYERS = [
    ("cells", 100, "#c0c0c0"),
    ("M2", 20, "#3060d0"),
    ("M3", 30, "#d03030"),
    ("M4", 40, "#30a040"),
    ("M5", 50, "#d08a00"),
    ("M6", 60, "#8040c0"),
    ("M7", 70, "#20a0a0"),
]


def layout_file(run):
    gds = Path(run) / STAGE / "6_final.gds"
    if not gds.is_file():
        raise SystemExit(f"error: {gds} is missing (run the flow bench first)")
    return gds


def draw(gds, out, width):
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise SystemExit(f"error: the klayout module is missing ({error}); run with $PYTHON_EXE") from None

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for name, layer, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/0@1"
        props.name = name
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if name == "cells" else 0
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.zoom_fit()

    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(out), width, height, 0, 0, 0, box, False)
    return box


def main():
    parser = argparse.ArgumentParser(description="png of the routed logic from a run of the flow bench")
    parser.add_argument("run", help="the flow bench's folder (build/flow, or flow under signoff's run folder)")
    parser.add_argument("--out", default="doc/logic_routed.png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    gds = layout_file(args.run)
    box = draw(gds, args.out, args.width)
    size = Path(args.out).stat().st_size
    print(f"{args.out}: {gds}, {box.width():.2f} x {box.height():.2f} um, {size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
