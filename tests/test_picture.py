import pytest

from buttress.arrays import layout, picture, spec

from cases import edits
from conftest import CASES


def test_array_rendered(kit_env, tmp_path):
    (array,) = spec.read(CASES / "small_pmos_array.toml")
    layout.build(array, tmp_path)
    png, width, height = picture.render(tmp_path / "small_pmos_array.gds", tmp_path / "small.png", 400)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert width == 400 and height > 0


def test_missing_gds_fails(kit_env, tmp_path):
    with pytest.raises(picture.PictureError, match="does not exist"):
        picture.render(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert not (tmp_path / "absent.png").exists()


def test_empty_gds_fails(kit_env, tmp_path):
    edits.empty(tmp_path / "empty.gds")
    with pytest.raises(picture.PictureError, match="is empty"):
        picture.render(tmp_path / "empty.gds", tmp_path / "empty.png")
    assert not (tmp_path / "empty.png").exists()


def test_row_rendered_in_slices(kit_env, tmp_path):
    (array,) = spec.read(CASES / "small_pmos_array.toml")
    layout.build(array, tmp_path)
    png, width, height = picture.render_slices(tmp_path / "small_pmos_array.gds", tmp_path / "small.png", 300, 3, gap=5)
    _, _, whole = picture.render(tmp_path / "small_pmos_array.gds", tmp_path / "whole.png", 300)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    # Each slice is a third as wide as the whole, so about three times as tall at the same width
    assert width == 300 and height > 2 * whole


@pytest.mark.parametrize("slices", [0, -1])
def test_no_slices_fails(kit_env, tmp_path, slices):
    with pytest.raises(picture.PictureError, match="at least one"):
        picture.render_slices(tmp_path / "absent.gds", tmp_path / "absent.png", 300, slices)


def test_empty_gds_in_slices_fails(kit_env, tmp_path):
    edits.empty(tmp_path / "empty.gds")
    with pytest.raises(picture.PictureError, match="is empty"):
        picture.render_slices(tmp_path / "empty.gds", tmp_path / "empty.png", 300, 2)
    assert not (tmp_path / "empty.png").exists()
