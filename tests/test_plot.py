import numpy as np
import pytest

from arrhythmic_sizer import plot


def test_svg_marks_every_bin_and_the_band():
    frequency = np.arange(17) * 312.5e3
    read = np.full(17, -80.0)
    read[1] = -6.0
    text = plot.svg(frequency, read, read - 3, -75.0, "a title")
    assert text.startswith("<svg") and text.rstrip().endswith("</svg>")
    assert text.count("<circle") == 3 and "a title" in text


def test_png_without_imagemagick_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plot.shutil, "which", lambda name: None)
    with pytest.raises(plot.PlotError, match="ImageMagick"):
        plot.write_png("<svg/>", tmp_path / "out.png")


def test_missing_tone_record_fails(tmp_path):
    with pytest.raises(Exception) as raised:
        plot.tone_spectrum(tmp_path, 1.8, 0.5, 1e-14)
    assert "tone.txt" in str(raised.value)
