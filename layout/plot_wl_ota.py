#!/usr/bin/env python3
#==============================================================================
# plot_wl_ota.py  PNG of the buffer core layout
#==============================================================================

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).parent))
from wl_ota import build

WIDTH = 800
NOTE_LAYER = (1000, 0)

# Bottom to top: layer, legend name, colour, dither pattern
STYLE = [
    ((64, 20), "nwell", 0x9ccc9c, 1),
    ((65, 20), "diff",  0x2e8b57, 0),
    ((65, 44), "tap",   0x8b7d2e, 0),
    ((66, 20), "poly",  0xd03030, 5),
    ((68, 20), "met1",  0x3060e0, 9),
    ((69, 20), "met2",  0xe09020, 0),
    ((70, 20), "met3",  0x30a0a0, 13),
    ((89, 44), "capm",  0x404040, 1),
    ((71, 20), "met4",  0xa03090, 0),
]


#------------------------------------------------------------------------------
# Legend and block names, drawn into the layout in memory only
#------------------------------------------------------------------------------

def annotate(layout, cell):
    """Add block names and a legend; returns the frame to plot."""
    bounds = cell.dbbox()
    notes = layout.layer(*NOTE_LAYER)
    for name, (x1, y1, x2, y2) in build().items():
        text = db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2)
        text.halign, text.valign = db.DText.HAlignCenter, db.DText.VAlignCenter
        cell.shapes(notes).insert(text)

    x, y = bounds.right + 3.0, bounds.top - 1.0
    for (number, datatype), name, _, _ in STYLE:
        index = layout.layer(number, datatype)
        cell.shapes(index).insert(db.DBox(x, y - 2.0, x + 4.0, y))
        cell.shapes(notes).insert(db.DText(name, x + 5.0, y - 1.0))
        y -= 3.5
    return db.DBox(bounds.left - 1.0, bounds.bottom - 1.0, x + 16.0, bounds.top + 1.0)


#------------------------------------------------------------------------------
# View
#------------------------------------------------------------------------------

def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    cellview = view.active_cellview()
    frame = annotate(cellview.layout(), cellview.cell)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "2.0")
    view.set_config("text-font", "2")
    view.clear_layers()
    for (number, datatype), _, color, dither in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = node.frame_color = color
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{NOTE_LAYER[0]}/{NOTE_LAYER[1]}@1"
    node.frame_color = 0xffffff
    view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_box(frame)
    view.save_image(png, WIDTH, int(WIDTH * frame.height() / frame.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wl_ota.py LAYOUT.gds OUTPUT.png")
    plot(*sys.argv[1:])
