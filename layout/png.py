# Generates doc/CELL.png from build/layout/CELL.gds: $PYTHON_EXE layout/png.py CELL
import sys

import klayout.lay as lay

# GDS layer, colour, stipple (0 solid, 1 hollow, others hatched), drawn bottom first
LAYERS = [
    ((31, 0), 0xc0c000, 1, "NWell"),
    ((1, 0), 0x30b030, 2, "Activ"),
    ((5, 0), 0xd02020, 2, "GatPoly"),
    ((128, 0), 0x20e020, 1, "PolyRes"),
    ((8, 0), 0x3060e0, 5, "Metal1"),
    ((10, 0), 0xb060e0, 6, "Metal2"),
    ((30, 0), 0x00b0b0, 7, "Metal3"),
    ((50, 0), 0xe08000, 0, "Metal4"),
    ((67, 0), 0x808080, 1, "Metal5"),
    ((36, 0), 0x2090ff, 9, "MIM"),
    ((126, 0), 0xff4090, 1, "TopMetal1"),
    ((134, 0), 0xd0b000, 10, "TopMetal2"),
]
# label layers of every metal
TEXTS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)]
WIDTH = 480
EDGE_UM = 1.0


def draw(cell, path, pixels_per_um=None):
    """Draws build/layout/CELL.gds into path and returns the cell's box and the picture's box in um.
    By default the picture
    is WIDTH pixels wide with room around the cell for its labels. With pixels_per_um it is drawn at
    that scale, unlabelled and with a thin edge, so that several cells can be placed side by side."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if pixels_per_um is None else "false")
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.max_hier()
    view.clear_layers()

    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)

    for layer, datatype in TEXTS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.frame_color = 0x000000
        props.upper_hier_level = 1
        view.insert_layer(view.end_layers(), props)

    cell_box = view.cellview(0).layout().top_cell().dbbox()
    if pixels_per_um is None:
        bbox = cell_box.enlarged(cell_box.width() * 0.12, cell_box.height() * 0.06)
        width = WIDTH
    else:
        bbox = cell_box.enlarged(EDGE_UM, EDGE_UM)
        width = round(bbox.width() * pixels_per_um)
    view.zoom_box(bbox)
    height = round(width * bbox.height() / bbox.width())
    view.save_image(path, width, height)
    return cell_box, bbox


def main(argv):
    if len(argv) == 2:
        draw(argv[1], f"doc/{argv[1]}.png")
        return 0
    if len(argv) == 4:
        for name, box in zip(("cell_um", "picture_um"), draw(argv[1], argv[2], float(argv[3]))):
            print(f"{name} = {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
        return 0
    print("usage: png.py CELL  or  png.py CELL PNG PIXELS_PER_UM", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
