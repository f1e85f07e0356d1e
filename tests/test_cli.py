from pathlib import Path

import pytest

from arrhythmic_sizer import cli

CASES = Path(__file__).parent / "cases" / "targets"


@pytest.mark.parametrize("case, key", [
    ("kit_nokit", "kit:"), ("missing_key", "supplies.digital_v"),
    ("window_min_above_max", "window.min_hz"),
    ("band_zero", "band_hz"), ("syntax_error", "not valid YAML"),
])
def test_a_bad_target_names_its_key_and_writes_nothing(tmp_path, case, key):
    build = tmp_path / "build"
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", str(CASES / f"{case}.yaml"), "--build", str(build)])
    assert key in str(stop.value.code)
    assert not build.exists()


def test_a_missing_limits_file_writes_no_views(tmp_path):
    build = tmp_path / "build"
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", str(CASES / "good.yaml"), "--limits", str(tmp_path / "none.toml"),
                  "--build", str(build)])
    assert "none.toml" in str(stop.value.code)
    assert not (build / "views").exists()
