#!/usr/bin/env python3
# ==============================================================================
# plot.py  PNG views of the drawn cells for the datasheet
# ==============================================================================
# usage: python3 layout/plot.py GDS PNG [GDS PNG ...]
#
# Each view carries a caption naming the GDS, the source revision that drew
# it and the Magic and KLayout revisions, so a committed PNG says which build
# it shows. A missing or empty GDS is an error (exit 2).

import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# View settings
# ------------------------------------------------------------------------------
WIDTH_PX      = 900
HEIGHT_PX     = 700
CAPTION_LAYER = (255, 0)
CAPTION_UM    = 2.5      # text height
MARGIN_UM     = 6.0

#   layer        GDS        fill        frame
LAYERS = [
    ("Activ",     (1, 0),    "#00c000", "#00a000"),
    ("GatPoly",   (5, 0),    "#d02020", "#a01010"),
    ("Metal1",    (8, 0),    "#4060ff", "#2040c0"),
    ("Metal2",    (10, 0),   "#c0c000", "#909000"),
    ("Metal3",    (30, 0),   "#ff60ff", "#c030c0"),
    ("Metal4",    (50, 0),   "#20c0c0", "#109090"),
    ("Metal5",    (67, 0),   "#a0a0a0", "#707070"),
    ("MIM",       (36, 0),   "#ff9000", "#c06000"),
    ("TopMetal1", (126, 0),  "#ffd0a0", "#c09060"),
]


def run_text(command):
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def build_name():
    revision = run_text(["git", "describe", "--always", "--dirty"])
    magic = run_text(["magic", "--version"])
    return f"drawn from source {revision} by Magic {magic}, plotted by layout/plot.py, KLayout {db.__version__}"


def plot(gds, png, caption):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SystemExit(f"plot.py: cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise SystemExit(f"plot.py: {gds} has no single non-empty top cell")
    top = tops[0]

    # caption above the cell
    box = top.dbbox()
    text_layer = layout.layer(*CAPTION_LAYER)
    for row, words in enumerate([f"{top.name} ({gds.name})"] + caption.split(", ")):
        line = db.DText(words, box.left, box.top + MARGIN_UM / 2 + (len(caption.split(", ")) - row) * 1.6 * CAPTION_UM)
        line.size = CAPTION_UM
        top.shapes(text_layer).insert(line)

    # the view reads the captioned copy, never the build's own GDS
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / gds.name
        layout.write(str(copy))
        render(copy, png, box)


def render(gds, png, box):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(CAPTION_UM))
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for name, (number, datatype), fill, frame in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(fill[1:], 16)
        props.frame_color = int(frame[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@{index + 1}"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top + 8 * CAPTION_UM).enlarged(MARGIN_UM, MARGIN_UM))
    view.save_image(str(png), WIDTH_PX, HEIGHT_PX)


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        print("usage: plot.py GDS PNG [GDS PNG ...]", file=sys.stderr)
        return 2
    caption = build_name()
    for gds, png in zip(argv[0::2], argv[1::2]):
        gds = Path(gds)
        if not gds.is_file() or gds.stat().st_size == 0:
            print(f"plot.py: missing or empty {gds}", file=sys.stderr)
            return 2
        plot(gds, Path(png), caption)
        print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
