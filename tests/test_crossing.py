from pathlib import Path

import pytest

from arrhythmic_sizer import crossing

SWAP = crossing.CROSSINGS["ss_hot"]


def kit(tmp_path, names=("parameters_res_low.spice", "parameters_cap_low.spice",
                         "res_low__cap_low.spice", "res_low__cap_low__lin.spice")):
    folder = tmp_path / "kit"
    (folder / "rescap").mkdir(parents=True)
    for name in names:
        path = folder / ("rescap" if name.startswith("res_") else "") / name
        path.write_text("* model\n")
    return folder


def header(folder, res="high", cap="high"):
    return "\n".join([
        "* ss_hot",
        f".include {folder}/parameters_fet_ss.spice",
        f".include {folder}/parameters_res_{res}.spice",
        f".include {folder}/parameters_cap_{cap}.spice",
        f".include {folder}/models_resistors.spice",
        f".include {folder}/rescap/res_{res}__cap_{cap}.spice",
        f".include {folder}/rescap/res_{res}__cap_{cap}__lin.spice",
        ".temp 125",
    ]) + "\n"


def test_the_corner_models_are_swapped_for_the_crossing(tmp_path):
    folder = kit(tmp_path)
    text = crossing.crossed_header(header(folder), SWAP)
    assert f".include {folder}/parameters_res_low.spice" in text
    assert f".include {folder}/parameters_cap_low.spice" in text
    assert f".include {folder}/rescap/res_low__cap_low.spice" in text
    assert f".include {folder}/rescap/res_low__cap_low__lin.spice" in text
    assert "high" not in text
    # the transistors, the other models and the temperature stay the corner's
    assert f".include {folder}/parameters_fet_ss.spice" in text
    assert ".temp 125" in text


@pytest.mark.parametrize("res, cap", [("low", "high"), ("high", "low"), ("typical", "typical")])
def test_a_header_of_another_corner_fails(tmp_path, res, cap):
    with pytest.raises(crossing.CrossingError, match="expected one"):
        crossing.crossed_header(header(kit(tmp_path), res, cap), SWAP)


def test_a_header_without_the_linear_rescap_file_fails(tmp_path):
    text = "\n".join(line for line in header(kit(tmp_path)).splitlines() if "__lin" not in line)
    with pytest.raises(crossing.CrossingError, match="__lin.spice"):
        crossing.crossed_header(text, SWAP)


def test_a_header_with_a_model_twice_fails(tmp_path):
    text = header(kit(tmp_path))
    line = [line for line in text.splitlines() if "parameters_cap_high" in line][0]
    with pytest.raises(crossing.CrossingError, match="2 includes"):
        crossing.crossed_header(text + line + "\n", SWAP)


def test_a_missing_crossing_model_fails(tmp_path):
    folder = kit(tmp_path, names=("parameters_res_low.spice", "parameters_cap_low.spice",
                                  "res_low__cap_low.spice"))
    with pytest.raises(crossing.CrossingError, match="is missing"):
        crossing.crossed_header(header(folder), SWAP)


def test_the_deck_takes_the_header_and_netlist_after_its_title(tmp_path):
    deck = "* title\nvdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\n.end\n"
    text = crossing.crossing_deck(deck, "* header\n.param vdd=3.3\n", Path("/x/cells.spice"))
    assert text.splitlines()[:4] == ["* title", "* header", ".param vdd=3.3",
                                     ".include /x/cells.spice"]
    assert "vdda vdda 0 {vdd}" in text


def test_a_deck_of_one_line_fails():
    with pytest.raises(crossing.CrossingError, match="no line"):
        crossing.crossing_deck("* title\n", "* header\n", Path("/x/cells.spice"))


def environment(tmp_path, **changes):
    folder = kit(tmp_path)
    (tmp_path / "header.spice").write_text(header(folder))
    (tmp_path / "cells.spice").write_text("* cells\n")
    environ = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "ss_hot",
               "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    environ.update(changes)
    return {k: v for k, v in environ.items() if v is not None}


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER",
                                  "SIGNOFF_NETLIST"])
def test_a_missing_setting_fails(tmp_path, name):
    with pytest.raises(crossing.CrossingError, match=name):
        crossing.run(Path("."), environment(tmp_path, **{name: None}))


def test_another_corner_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="no crossing"):
        crossing.run(Path("."), environment(tmp_path, SIGNOFF_CORNER="tt"))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="is missing"):
        crossing.run(Path("."), environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none")))


def test_an_unreadable_header_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="inputs"):
        crossing.run(Path("."), environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none")))


@pytest.mark.parametrize("error", [crossing.CrossingError("no header"), ValueError("no number"),
                                   crossing.harmonics.HarmonicsError("no fit")])
def test_a_failed_run_exits_with_its_message(monkeypatch, error):
    def failing():
        raise error

    monkeypatch.setattr(crossing, "run", failing)
    with pytest.raises(SystemExit, match=f"tone crossing: {error}"):
        crossing.main()
