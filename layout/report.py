# Layout report of one block

import argparse
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
HVI = (75, 20)
GDS_HEADER = b"\x00\x06\x00\x02"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
IMAGE_WIDTH = 800
LAYER_PROPERTIES = os.path.join("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


class Refusal(Exception):
    pass


class Usage(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Usage(message)


def progress(text):
    print(f"layout_report: {text}", file=sys.stderr, flush=True)


def load(path, cell_name):
    if not os.path.isfile(path):
        raise Refusal(f"cannot read {path}: no such file")

    # Refuse anything but GDS before KLayout guesses another format
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise Refusal(f"{path} is not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise Refusal(f"{path} cannot be read as GDS: {first}")

    # Pick the cell
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Refusal(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise Refusal(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


def flat(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def measure(layout, cell):
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise Refusal(f"cell {cell.name} is empty")

    # Count thick-oxide gates as the kit's LVS does, leaving out tap
    gates = flat(layout, cell, POLY) & flat(layout, cell, DIFF) & flat(layout, cell, HVI)
    gates -= flat(layout, cell, TAP)
    gate_area = gates.merged().area() * layout.dbu * layout.dbu
    if gate_area <= 0:
        raise Refusal(f"cell {cell.name} has no thick-oxide gate (poly over diff inside hvi)")

    width = box.width()
    height = box.height()
    area = width * height
    return {
        "width_um": width,
        "height_um": height,
        "area_um2": area,
        "aspect": max(width, height) / min(width, height),
        "gate_um2": gate_area,
        "gate_over_box": gate_area / area,
    }


def line(name, figures):
    return (f"{name} width_um {figures['width_um']:.3f} height_um {figures['height_um']:.3f}"
            f" area_um2 {figures['area_um2']:.3f} aspect {figures['aspect']:.4f}"
            f" gate_um2 {figures['gate_um2']:.3f} gate_over_box {figures['gate_over_box']:.5f}")


def layer_properties():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise Refusal("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = os.path.join(root, LAYER_PROPERTIES)
    if not os.path.isfile(path):
        raise Refusal(f"cannot read the kit's layer properties {path}")
    return path


# Add a tEXt chunk after IHDR that names the generator
def stamp(path, comment):
    with open(path, "rb") as stream:
        data = stream.read()
    if not data.startswith(PNG_SIGNATURE):
        raise Refusal(f"{path} was not written as a PNG")
    header_end = len(PNG_SIGNATURE) + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\x00" + comment.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    with open(path, "wb") as stream:
        stream.write(data[:header_end] + chunk + data[header_end:])


def picture(gds, cell, figures, png):
    properties = layer_properties()
    height = max(1, round(IMAGE_WIDTH * figures["height_um"] / figures["width_um"]))

    # Render with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.active_cellview().cell = view.active_cellview().layout().cell(cell.name)
    view.max_hier()
    view.zoom_fit()

    # Write and stamp the picture
    folder = os.path.dirname(png)
    if folder and not os.path.isdir(folder):
        raise Refusal(f"cannot write {png}: folder {folder} does not exist")
    try:
        view.save_image(png, IMAGE_WIDTH, height)
    except Exception as error:
        raise Refusal(f"cannot write {png}: {error}")
    if not os.path.isfile(png):
        raise Refusal(f"cannot write {png}")
    stamp(png, f"written by layout/report.py from {os.path.basename(gds)}, cell {cell.name}")
    progress(f"wrote {png}, {IMAGE_WIDTH} x {height} pixels")


def main():
    parser = Parser(description="Report the box, gate area and picture of one block's GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--png")
    try:
        arguments = parser.parse_args()
    except Usage as error:
        parser.print_usage(sys.stderr)
        progress(str(error))
        return 1

    # Measure and draw
    try:
        progress(f"reading {arguments.gds}")
        layout, cell = load(arguments.gds, arguments.cell)
        figures = measure(layout, cell)
        if arguments.png:
            picture(arguments.gds, cell, figures, arguments.png)
    except Refusal as error:
        progress(str(error))
        return 1

    print(line(cell.name, figures), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
