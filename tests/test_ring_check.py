import subprocess
import sys
from pathlib import Path

import pytest

from arrhythmic_sizer.ring_check import RingError, check, main

CASES = Path(__file__).parent / "cases" / "ring"
CELL = "current_comparator"


@pytest.fixture(scope="module", autouse=True)
def cases():
    # the small GDS cases are written here by their generator, and never committed
    subprocess.run([sys.executable, str(CASES / "make_cases.py")], check=True)


def test_the_generator_writes_every_case():
    written = sorted(path.name for path in CASES.glob("*.gds"))
    assert written == ["gap.gds", "garbled.gds", "good.gds", "hierarchy.gds", "no_mcon_side.gds",
                       "no_met1.gds", "no_ring.gds", "outside.gds"]


def test_closed_ring_around_gate_and_resistor_passes():
    assert check(CASES / "good.gds", CELL) == "ring: closed p-tap ring around 2 devices of current_comparator"


def test_gap_of_one_grid_step_is_found():
    with pytest.raises(RingError, match=r"p-tap ring not closed, gap at \(6.002, 0.3\) um"):
        check(CASES / "gap.gds", CELL)


def test_device_outside_the_ring_is_located():
    with pytest.raises(RingError, match=r"outside the p-tap ring \(1 of 3\): capacitor at \(16, 4\) um"):
        check(CASES / "outside.gds", CELL)


def test_open_tap_strips_are_no_ring():
    with pytest.raises(RingError, match="no closed p-tap ring"):
        check(CASES / "no_ring.gds", CELL)


def test_ring_without_met1_fails():
    with pytest.raises(RingError, match="no met1 on the p-tap ring"):
        check(CASES / "no_met1.gds", CELL)


def test_side_without_mcon_fails():
    with pytest.raises(RingError, match=r"no mcon over more than 5 um .* near \(11.7, 4.5\) um"):
        check(CASES / "no_mcon_side.gds", CELL)


def test_cell_placed_under_asdm1_is_judged_in_its_own_coordinates():
    assert check(CASES / "hierarchy.gds", CELL).endswith("2 devices of current_comparator")
    with pytest.raises(RingError, match="asdm1: devices outside"):
        check(CASES / "hierarchy.gds", "asdm1")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RingError, match="no such file"):
        check(tmp_path / "absent.gds", CELL)


def test_text_file_fails():
    with pytest.raises(RingError, match="not a GDS file"):
        check(CASES / "garbled.gds", CELL)


def test_truncated_file_fails(tmp_path):
    whole = (CASES / "good.gds").read_bytes()
    (tmp_path / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    with pytest.raises(RingError, match="unreadable GDS"):
        check(tmp_path / "truncated.gds", CELL)


def test_unknown_cell_fails():
    with pytest.raises(RingError, match="no cell current_mirror"):
        check(CASES / "good.gds", "current_mirror")


def test_command_line_exit_status(capsys):
    main([str(CASES / "good.gds"), CELL])
    assert capsys.readouterr().out.startswith("ring: closed p-tap ring")
    with pytest.raises(SystemExit) as failure:
        main([str(CASES / "gap.gds"), CELL])
    assert "not closed" in str(failure.value.code)
