import os
import struct
import subprocess
import zlib
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "render.py"
METAL1 = (8, 0)
METAL1_COLOUR = 0x39BFFF


def read_palette_png(path):
    """Width, height, palette and pixel indices of an unfiltered 8-bit palette PNG."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, offset = {}, 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        assert struct.unpack(">I", data[offset + 8 + length:offset + 12 + length])[0] == zlib.crc32(kind + body)
        chunks[kind] = chunks.get(kind, b"") + body
        offset += 12 + length
    width, height, depth, kind = struct.unpack(">IIBB", chunks[b"IHDR"][:10])
    assert (depth, kind) == (8, 3)
    palette = [int.from_bytes(chunks[b"PLTE"][i:i + 3], "big") for i in range(0, len(chunks[b"PLTE"]), 3)]
    rows = zlib.decompress(chunks[b"IDAT"])
    assert len(rows) == height * (width + 1)
    assert all(rows[row * (width + 1)] == 0 for row in range(height))
    indices = b"".join(rows[row * (width + 1) + 1:(row + 1) * (width + 1)] for row in range(height))
    return width, height, palette, indices


@pytest.fixture
def python():
    path = os.environ.get("PYTHON_EXE")
    assert path, "PYTHON_EXE is not set, and the renderer needs its klayout module"
    return path


def render(python, *arguments):
    return subprocess.run([python, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


@pytest.fixture
def nested(tmp_path):
    """Metal1 only in the child cell, so the picture shows it only at full depth."""
    child = gdstk.Cell("child")
    child.add(gdstk.rectangle((0, 0), (4, 1), layer=METAL1[0], datatype=METAL1[1]))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(child, (0, 0)), gdstk.Reference(child, (0, 2)))
    library = gdstk.Library()
    library.add(top, child)
    path = tmp_path / "nested.gds"
    library.write_gds(path)
    return path


def test_renders_every_level(python, nested, tmp_path):
    image = tmp_path / "nested.png"
    result = render(python, nested, image, "--cell", "top", "--width", "200")
    assert result.returncode == 0, result.stderr

    width, height, palette, indices = read_palette_png(image)
    assert width == 200 and 0 < height < 200
    assert METAL1_COLOUR in palette
    assert indices.count(palette.index(METAL1_COLOUR)) > 0.05 * width * height


def test_missing_layout(python, tmp_path):
    image = tmp_path / "missing.png"
    result = render(python, tmp_path / "missing.gds", image)
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert not image.exists()


def test_missing_cell(python, nested, tmp_path):
    result = render(python, nested, tmp_path / "other.png", "--cell", "other")
    assert result.returncode != 0
    assert "no cell other" in result.stderr
