"""A PNG picture of one cell of a GDS file, drawn by KLayout with the kit's layer properties.

The picture shows every level of the hierarchy on a white background, zoomed to fit the cell. The
generator writes the command line and the cell into tEXt chunks of the PNG, so that a picture in
doc names the run that drew it.
"""

import argparse
import os
import shlex
import struct
import sys
import zlib
from pathlib import Path

import klayout
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYER_PROPERTIES = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
LARGEST_WIDTH = 10000


class PictureError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise PictureError(f"PDK_ROOT={root} holds no layer properties {LAYER_PROPERTIES}")
    return path


def draw(gds, cell, out, width):
    """Save the picture of the cell and return its height in pixels."""
    if not 1 <= width <= LARGEST_WIDTH:
        raise PictureError(f"width {width} is outside 1 to {LARGEST_WIDTH} pixels")
    properties = layer_properties()
    if not gds.is_file():
        raise PictureError(f"{gds} does not exist")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {error}") from None
    layout = view.cellview(index).layout()
    if layout.cell(cell) is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise PictureError(f"{gds} has no cell {cell} (top cells: {names})")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"cell {cell} of {gds} is empty")
    view.cellview(index).cell_name = cell
    view.load_layer_props(str(properties), True)
    view.max_hier()
    view.zoom_fit()

    # The height follows the cell's aspect, so that the cell fills the width
    height = max(1, round(width * box.height() / box.width()))
    if height > LARGEST_WIDTH:
        raise PictureError(f"cell {cell} is {box.width():.3f} x {box.height():.3f} um, too tall for a "
                           f"picture {width} pixels wide")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    try:
        view.save_image_with_options(str(out), width, height)
    except RuntimeError as error:
        raise PictureError(f"KLayout wrote no picture {out}: {error}") from None
    if not out.is_file():
        raise PictureError(f"KLayout wrote no picture {out}")
    return height


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def label(path, texts):
    """Insert tEXt chunks after the IHDR chunk of a PNG file and compress its image data anew.

    KLayout compresses at zlib's default level, and level 9 saves some 7 percent of the file.
    """
    content = path.read_bytes()
    if content[:8] != PNG_SIGNATURE:
        raise PictureError(f"{path} is not a PNG file")
    chunks = []
    data = b""
    position = 8
    while position < len(content):
        if position + 12 > len(content):
            raise PictureError(f"{path} is a truncated PNG file")
        length, kind = struct.unpack(">I4s", content[position:position + 8])
        if position + 12 + length > len(content):
            raise PictureError(f"{path} is a truncated PNG file")
        body = content[position + 8:position + 8 + length]
        if kind == b"IDAT":
            data += body
        else:
            chunks.append((kind, body))
        position += 12 + length
    if not data or [kind for kind, _ in chunks[:1] + chunks[-1:]] != [b"IHDR", b"IEND"]:
        raise PictureError(f"{path} is not a PNG file")
    header, others, end = chunks[0], chunks[1:-1], chunks[-1]
    texts = [(b"tEXt", keyword.encode("latin-1") + b"\0" + text.encode("latin-1", errors="replace"))
             for keyword, text in texts.items()]
    image = (b"IDAT", zlib.compress(zlib.decompress(data), 9))
    path.write_bytes(PNG_SIGNATURE + b"".join(chunk(*part) for part in [header, *texts, *others, image, end]))


def command_line():
    script = Path(sys.argv[0]).resolve()
    try:
        script = script.relative_to(ROOT)
    except ValueError:
        pass
    return " ".join(shlex.quote(word) for word in [str(script), *sys.argv[1:]])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--width", type=int, default=1200, help="width in pixels")
    arguments = parser.parse_args()
    try:
        height = draw(arguments.gds, arguments.cell, arguments.out, arguments.width)
        label(arguments.out, {"Source": command_line(), "Cell": arguments.cell,
                              "Software": f"KLayout {klayout.__version__}"})
    except PictureError as error:
        sys.exit(f"picture: {error}")
    print(f"{arguments.out}: {arguments.cell}, {arguments.width} x {height} pixels, "
          f"{arguments.out.stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
