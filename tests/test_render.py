import klayout.db as db
import klayout.lay as lay
import pytest

from arrhythmic_sizer.render import RenderError, main, render

CELL = "level_down"

PROPERTIES = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties>
  <frame-color>#0000ff</frame-color>
  <fill-color>#0000ff</fill-color>
  <dither-pattern>I0</dither-pattern>
  <visible>true</visible>
  <name>met1.drawing</name>
  <source>68/20@1</source>
 </properties>
</layer-properties>
"""


@pytest.fixture
def gds(tmp_path):
    # met1 on the left half, li1 on the right, which the properties below leave out
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 5000, 5000))
    cell.shapes(layout.layer(67, 20)).insert(db.Box(5000, 0, 10000, 5000))
    path = tmp_path / f"{CELL}.gds"
    layout.write(str(path))
    return path


@pytest.fixture
def layers(tmp_path):
    path = tmp_path / "kit.lyp"
    path.write_text(PROPERTIES)
    return path


def test_the_cell_is_drawn_with_the_given_properties(gds, layers, tmp_path):
    png = tmp_path / "pictures" / f"{CELL}.png"
    line = render(gds, png, layers=layers, size=200)
    assert line.startswith(f"render: {CELL}, 10.0 um by 5.0 um on 1 layers")
    picture = lay.PixelBuffer.read_png(str(png))
    assert (picture.width(), picture.height()) == (200, 100)
    assert picture.pixel(50, 50) & 0xffffff == 0x0000ff
    assert picture.pixel(150, 50) & 0xffffff == 0x000000


def test_one_pixel_is_the_smallest_picture(gds, layers, tmp_path):
    picture = tmp_path / "tiny.png"
    render(gds, picture, layers=layers, size=1)
    assert lay.PixelBuffer.read_png(str(picture)).width() == 1
    with pytest.raises(RenderError, match="a picture of 0 pixels"):
        render(gds, picture, layers=layers, size=0)


def test_missing_gds_fails(layers, tmp_path):
    with pytest.raises(RenderError, match="absent.gds: no such GDS file"):
        render(tmp_path / "absent.gds", tmp_path / "absent.png", layers=layers)


def test_text_file_fails(layers, tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    with pytest.raises(RenderError, match="not a GDS file"):
        render(text, tmp_path / "text.png", layers=layers)


def test_truncated_gds_fails(gds, layers, tmp_path):
    whole = gds.read_bytes()
    gds.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(RenderError, match="unreadable GDS"):
        render(gds, tmp_path / "truncated.png", layers=layers)


def test_unknown_cell_fails(gds, layers, tmp_path):
    with pytest.raises(RenderError, match="no cell current_mirror"):
        render(gds, tmp_path / "cell.png", cell="current_mirror", layers=layers)


def test_missing_layer_properties_fail(gds, tmp_path):
    with pytest.raises(RenderError, match="absent.lyp: no such layer properties file"):
        render(gds, tmp_path / "cell.png", layers=tmp_path / "absent.lyp")


def test_garbled_layer_properties_fail(gds, tmp_path):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text(PROPERTIES[:len(PROPERTIES) // 2])
    with pytest.raises(RenderError, match="unreadable layer properties"):
        render(gds, tmp_path / "cell.png", layers=garbled)


def test_properties_that_draw_no_layer_of_the_cell_fail(gds, tmp_path):
    other = tmp_path / "other.lyp"
    other.write_text(PROPERTIES.replace("68/20@1", "70/20@1"))
    with pytest.raises(RenderError, match=f"{CELL} has no shape on a layer of other.lyp"):
        render(gds, tmp_path / "cell.png", layers=other)


def test_the_kit_properties_come_from_pdk_root(gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RenderError, match=r"nokit/sky130A/libs.tech/klayout/tech/sky130A.lyp: no such"):
        render(gds, tmp_path / "cell.png")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RenderError, match="PDK_ROOT is not set"):
        render(gds, tmp_path / "cell.png")


def test_command_line_exit_status(gds, layers, tmp_path, capsys):
    main([str(gds), str(tmp_path / "cell.png"), "--layers", str(layers), "--size", "100"])
    assert capsys.readouterr().out.startswith(f"render: {CELL}, 10.0 um by 5.0 um")
    with pytest.raises(SystemExit) as failure:
        main([str(tmp_path / "absent.gds"), str(tmp_path / "cell.png"), "--layers", str(layers)])
    assert str(failure.value.code).startswith("render: ") and "no such GDS file" in str(failure.value.code)
