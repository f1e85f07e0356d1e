import dataclasses
import math
from pathlib import Path

import pytest

from arrhythmic_sizer.cells import current_comparator
from arrhythmic_sizer.target import TARGETS, TargetError, load, read

CASES = Path(__file__).parent / "cases" / "targets"


def test_asdm1():
    target = load("asdm1")
    assert target.name == "asdm1"
    assert target.kit == "sky130A"
    assert target.band_hz == 1e6
    assert (target.window.min_hz, target.window.max_hz) == (40e6, 100e6)
    assert (target.input.full_scale_v, target.input.common_mode_v) == (1.0, 1.65)
    assert (target.supplies.analog_v, target.supplies.digital_v) == (3.3, 1.8)
    assert target.budget_a == 2e-3


def test_immutable():
    target = load("asdm1")
    with pytest.raises(dataclasses.FrozenInstanceError):
        target.band_hz = 2e6
    with pytest.raises(dataclasses.FrozenInstanceError):
        target.window.min_hz = 1.0


def test_good_case():
    assert load("good", CASES).window.max_hz == 100e6


@pytest.mark.parametrize("case, value", [
    ("window_min_below_max", ("window", "min_hz", 99.999999e6)),
    ("band_tiny", (None, "band_hz", 1e-9)),
])
def test_just_inside(case, value):
    target = read(CASES / f"{case}.yaml")
    section, key, expected = value
    owner = getattr(target, section) if section else target
    assert getattr(owner, key) == expected


@pytest.mark.parametrize("case, key", [
    ("syntax_error", "line 5"),
    ("top_level_list", "top level"),
    ("empty", "top level"),
    ("section_not_mapping", "window:"),
    ("missing_key", "supplies.digital_v"),
    ("unknown_key", "window.center_hz"),
    ("duplicate_key", "analog_v appears twice"),
    ("string_number", "band_hz"),
    ("boolean_number", "budget_a"),
    ("name_not_string", "name"),
    ("window_min_above_max", "window.min_hz"),
    ("window_min_equal_max", "window.min_hz"),
    ("window_min_zero", "window.min_hz"),
    ("band_zero", "band_hz"),
    ("band_negative", "band_hz"),
    ("band_infinite", "band_hz"),
    ("analog_zero", "supplies.analog_v"),
    ("analog_negative", "supplies.analog_v"),
    ("digital_zero", "supplies.digital_v"),
    ("digital_negative", "supplies.digital_v"),
    ("budget_zero", "budget_a"),
    ("budget_negative", "budget_a"),
    ("full_scale_zero", "input.full_scale_v"),
    ("full_scale_negative", "input.full_scale_v"),
    ("common_mode_zero", "input.common_mode_v"),
    ("kit_nokit", "kit"),
])
def test_refused(case, key):
    with pytest.raises(TargetError, match=key.replace(".", r"\.")) as error:
        read(CASES / f"{case}.yaml")
    assert f"{case}.yaml" in str(error.value)


def test_name_must_match_file():
    with pytest.raises(TargetError, match="name: 'other'"):
        load("name_mismatch", CASES)


def test_missing_file():
    with pytest.raises(TargetError, match="cannot read"):
        load("absent", CASES)


# the design frequency is the window's geometric centre, 63.2 MHz for asdm1's 40 to 100 MHz
# and 141.4 MHz for 100 to 200 MHz
@pytest.mark.parametrize("path", [
    TARGETS / "asdm1.yaml",
    pytest.param(CASES / "fast_window.yaml", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="miss:tool:fast_window_target: the design frequency and window are constants "
               "of current_comparator")),
], ids=["asdm1", "fast_window"])
def test_sizing_follows_window(path):
    window = read(path).window
    centre = math.sqrt(window.min_hz * window.max_hz)
    assert current_comparator.DESIGN_HZ == pytest.approx(centre, rel=0.01)
    assert current_comparator.WINDOW_HZ == (window.min_hz, window.max_hz)
