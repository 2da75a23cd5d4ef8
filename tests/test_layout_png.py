import subprocess
import sys

import pytest

from scripts import layout_png


def test_longer_side_scaled_to_limit():
    assert layout_png.image_size(120.0, 150.0) == (800, 1000)
    assert layout_png.image_size(150.0, 120.0) == (1000, 800)


def test_aspect_kept_for_a_thin_block():
    width, height = layout_png.image_size(10.0, 200.0, longest=400)
    assert (width, height) == (20, 400)


@pytest.mark.parametrize("width, height", [(0.0, 10.0), (10.0, 0.0), (-5.0, 10.0)])
def test_empty_extent_fails(width, height):
    with pytest.raises(ValueError):
        layout_png.image_size(width, height)


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([sys.executable, "scripts/layout_png.py", str(tmp_path / "none.gds"),
                             str(tmp_path / "out.png")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not (tmp_path / "out.png").exists()
