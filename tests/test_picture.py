import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import gdstk
import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "blocks" / "pa_stage" / "picture.py"
CELL_GDS = REPO / "build" / "gds" / "pa_cell_400.gds"


def draw(*arguments, environment=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=REPO, capture_output=True, text=True,
                            timeout=120, env=environment)
    return result.returncode, result.stdout + result.stderr


def fails(out, *arguments, environment=None):
    code, text = draw(*arguments, "--out", str(out), environment=environment)
    assert code != 0, text
    assert not out.exists()
    return text


def chunks(path):
    """The chunks of a PNG file as (kind, body), each with its CRC checked."""
    content = path.read_bytes()
    assert content[:8] == b"\x89PNG\r\n\x1a\n"
    found = []
    position = 8
    while position < len(content):
        length, kind = struct.unpack(">I4s", content[position:position + 8])
        body = content[position + 8:position + 8 + length]
        (crc,) = struct.unpack(">I", content[position + 8 + length:position + 12 + length])
        assert crc == zlib.crc32(kind + body), kind
        found.append((kind, body))
        position += 12 + length
    assert position == len(content)
    return found


@pytest.fixture(scope="module")
def cell_gds():
    assert CELL_GDS.is_file(), f"{CELL_GDS} is missing, run make cells first"
    return CELL_GDS


# A picture of a power cell

@pytest.mark.parametrize("width", [None, 640])
def test_picture_of_power_cell(tmp_path, cell_gds, width):
    out = tmp_path / "picture.png"
    arguments = ["--gds", str(cell_gds), "--cell", "pa_cell_400", "--out", str(out)]
    if width:
        arguments += ["--width", str(width)]
    code, text = draw(*arguments)
    assert code == 0, text

    found = chunks(out)
    kinds = [kind for kind, _ in found]
    assert kinds[0] == b"IHDR" and kinds[-1] == b"IEND" and b"IDAT" in kinds
    picture_width, height, depth, colour = struct.unpack(">IIBB", found[0][1][:10])
    assert picture_width == (width or 1200)

    # pa_cell_400 is 74.870 x 42.355 um
    (x0, y0), (x1, y1) = gdstk.read_gds(CELL_GDS).cells[0].bounding_box()
    assert height == round(picture_width * (y1 - y0) / (x1 - x0))
    samples = {2: 3, 6: 4}[colour] * depth // 8
    data = zlib.decompress(b"".join(body for kind, body in found if kind == b"IDAT"))
    assert len(data) == height * (1 + picture_width * samples)

    texts = dict(body.decode("latin-1").split("\0", 1) for kind, body in found if kind == b"tEXt")
    assert texts["Cell"] == "pa_cell_400"
    assert texts["Source"].startswith("blocks/pa_stage/picture.py --gds ")
    assert "--cell pa_cell_400" in texts["Source"]
    if not width:
        assert out.stat().st_size < 300_000


# Inputs that fail

def test_missing_gds(tmp_path):
    text = fails(tmp_path / "picture.png", "--gds", str(tmp_path / "none.gds"), "--cell", "pa_cell_400")
    assert "none.gds does not exist" in text


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    assert "cannot be read" in fails(tmp_path / "picture.png", "--gds", str(garbled), "--cell", "pa_cell_400")


def test_missing_cell(tmp_path, cell_gds):
    text = fails(tmp_path / "picture.png", "--gds", str(cell_gds), "--cell", "pa_stage")
    assert "has no cell pa_stage (top cells: pa_cell_400)" in text


@pytest.mark.parametrize("width", [0, 10001])
def test_width_past_limit(tmp_path, cell_gds, width):
    text = fails(tmp_path / "picture.png", "--gds", str(cell_gds), "--cell", "pa_cell_400", "--width", str(width))
    assert f"width {width} is outside 1 to 10000 pixels" in text


def test_pdk_root_without_kit(tmp_path, cell_gds):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    text = fails(tmp_path / "picture.png", "--gds", str(cell_gds), "--cell", "pa_cell_400", environment=environment)
    assert "holds no layer properties" in text


def test_pdk_root_unset(tmp_path, cell_gds):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    text = fails(tmp_path / "picture.png", "--gds", str(cell_gds), "--cell", "pa_cell_400", environment=environment)
    assert "PDK_ROOT is not set" in text
