from pathlib import Path

import numpy as np
import pytest

from arrhythmic_sizer import spice

CASES = Path(__file__).parent / "cases" / "noise"


def raw(case, folder):
    """A binary noise1 plot, as ngspice writes it with sqrnoise, from a case's vectors."""
    vectors = []
    for line in (CASES / case).read_text().splitlines():
        if line and not line.startswith("#"):
            name, *values = line.split()
            vectors.append((name, [float(value) for value in values]))
    head = ["Title: * synthetic noise run", "Plotname: Noise Spectral Density Curves",
            "Flags: real", f"No. Variables: {len(vectors)}",
            f"No. Points: {len(vectors[0][1])}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage^2-density" for k, (name, _) in enumerate(vectors)]
    data = np.array([values for _, values in vectors]).T
    path = Path(folder) / f"{Path(case).stem}.raw"
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())
    return path


# the record

def test_each_device_with_its_flicker_part(tmp_path):
    record = spice.read_noise(raw("steered.txt", tmp_path))
    assert sorted(record.densities) == ["m.xc.xmds_0.mpfet", "m.xc.xmkp_0.mnfet",
                                        "m.xvi.xmt1_0.mnfet", "r.xb.xrs_0.x0.rbody"]
    whole, flicker = record.densities["r.xb.xrs_0.x0.rbody"]
    assert list(whole) == [1e-14, 7e-15, 6e-15] and list(flicker) == [4e-15, 1e-15, 0.0]
    assert record.gain == pytest.approx([4.0, 4.0, 4.0])


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no noise.raw"):
        spice.read_noise(tmp_path / "noise.raw")


def test_a_garbled_record_fails():
    with pytest.raises(spice.SimulationError, match="garbled.raw"):
        spice.read_noise(CASES / "garbled.raw")


def test_a_record_without_the_devices_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="needs a summary count"):
        spice.read_noise(raw("bare.txt", tmp_path))


def test_parts_that_do_not_add_up_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="parts of onoise.m.xvi.xmt1_0"):
        spice.read_noise(raw("parts.txt", tmp_path))


def test_a_negative_part_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="negative noise .* most from "
                                                    "onoise.m.xc.xmkp_0.mnfet.id"):
        spice.read_noise(raw("negative.txt", tmp_path))


def test_a_part_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="onoise.m.xc.xmds_0.mpfet.id is NaN"):
        spice.read_noise(raw("nan.txt", tmp_path))


def test_a_negative_part_far_below_the_whole_passes(tmp_path, monkeypatch):
    # the sink's -5e-15 at 1 kHz is 5% of the whole
    monkeypatch.setattr(spice, "NEGATIVE_LIMIT", 0.051)
    spice.read_noise(raw("negative.txt", tmp_path))
    monkeypatch.setattr(spice, "NEGATIVE_LIMIT", 0.049)
    with pytest.raises(spice.SimulationError, match="negative noise of 0.05 of the whole at "
                                                    "1000 Hz"):
        spice.read_noise(raw("negative.txt", tmp_path))
