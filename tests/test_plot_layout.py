"""Input checks and image size of the layout figure."""

import struct

import klayout.db as db
import pytest

from scripts.plot_layout import check_layout, main


def write_gds(path, cell_name, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    if width and height:
        cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_figure_follows_the_outline(tmp_path):
    print("rendering a 400 um x 200 um cell")
    write_gds(tmp_path / "wide.gds", "ladder_array", 400, 200)
    assert main([str(tmp_path / "wide.gds"), str(tmp_path / "wide.png"), "--width", "800"]) == 0
    assert png_size(tmp_path / "wide.png") == (800, 400)
    write_gds(tmp_path / "tall.gds", "ladder_array", 200, 400)
    assert main([str(tmp_path / "tall.gds"), str(tmp_path / "tall.png"), "--width", "400"]) == 0
    assert png_size(tmp_path / "tall.png") == (400, 800)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert not (tmp_path / "none.png").exists()


def test_wrong_or_empty_cell_fails(tmp_path):
    write_gds(tmp_path / "other.gds", "other_cell", 10, 10)
    with pytest.raises(ValueError, match="no cell ladder_array"):
        check_layout(tmp_path / "other.gds", "ladder_array")
    write_gds(tmp_path / "empty.gds", "ladder_array", 0, 0)
    with pytest.raises(ValueError, match="no shapes"):
        check_layout(tmp_path / "empty.gds", "ladder_array")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file at all")
    assert main([str(tmp_path / "garbled.gds"), str(tmp_path / "garbled.png")]) == 1
