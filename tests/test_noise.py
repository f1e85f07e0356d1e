import math
from pathlib import Path

import numpy as np
import pytest

from arrhythmic_sizer import spice
from arrhythmic_sizer.cells import asdm1, gmc_integrator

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


# the steered devices

def test_steered_devices_lose_their_flicker_and_the_others_keep_it(tmp_path):
    record = spice.read_noise(raw("steered.txt", tmp_path))
    total, shares = asdm1.simulated_noise(record, 1e6)

    # mt1 and the sink whole, mds and rs white, over a power gain of 4
    density = [(4e-14 + 1e-14 + 1e-14 + 6e-15) / 4, (1.3e-14 + 1e-14 + 1e-14 + 6e-15) / 4,
               (1.2e-14 + 1e-14 + 1e-14 + 6e-15) / 4]
    expected = ((density[0] + density[1]) / 2 * 99e3 + (density[1] + density[2]) / 2 * 900e3) / 999e3
    assert total == pytest.approx(expected, rel=1e-12, abs=0)
    assert shares["current_comparator mds"] == pytest.approx(1e-14 / 4, rel=1e-12, abs=0)
    assert shares["bias_reference rs"] == pytest.approx(6e-15 / 4, rel=1e-12, abs=0)
    assert shares["current_comparator mkp"] == pytest.approx(1e-14 / 4, rel=1e-12, abs=0)
    assert shares["vi_converter mt1"] > 1.2e-14 / 4


def test_only_the_sinks_and_the_other_cells_are_static():
    assert asdm1.steered("m.xc.xmds_0.model") and asdm1.steered("m.xc.xmoa.model")
    assert asdm1.steered("r.xb.xrs_0.x0.rbody") and asdm1.steered("m.xc.xmswp.model")
    assert not asdm1.steered("m.xc.xmkp_0.model") and not asdm1.steered("r.xc.xrkn_3.x0.rbody")
    assert not asdm1.steered("m.xvi.xmp1_0.model") and not asdm1.steered("m.xg.xm1_0.model")


def test_a_device_outside_the_cells_fails():
    with pytest.raises(asdm1.NoiseError, match="not in an instance"):
        asdm1.steered("m.xload.msky130_fd_pr__nfet_g5v0d10v5")


# the estimate against the .noise run

def figures(estimate, simulated=100.0):
    return {"tt": {"estimate_nv": 100.0, "simulated_nv": 100.0},
            "ss_hot": {"estimate_nv": estimate, "simulated_nv": simulated}}


@pytest.mark.parametrize("estimate", [109.9, 90.1])
def test_an_estimate_within_ten_percent_passes(estimate):
    asdm1.check_noise(figures(estimate))


@pytest.mark.parametrize("estimate, shown", [(110.1, r"\+10.1%"), (89.9, "-10.1%")])
def test_an_estimate_past_ten_percent_fails(estimate, shown):
    with pytest.raises(asdm1.NoiseError, match=f"at ss_hot .* 100.0 by .noise, {shown}"):
        asdm1.check_noise(figures(estimate))


@pytest.mark.parametrize("broken", [{}, {"estimate_nv": 100.0}, {"estimate_nv": 100.0,
                                                                 "simulated_nv": 0.0},
                                    {"estimate_nv": math.nan, "simulated_nv": 100.0}])
def test_missing_or_broken_figures_fail(broken):
    with pytest.raises(asdm1.NoiseError, match="ss_hot"):
        asdm1.check_noise({"tt": {"estimate_nv": 100.0, "simulated_nv": 100.0},
                           "ss_hot": broken})


# the deck

def test_the_front_end_deck_joins_the_cells_as_asdm1_does():
    lines = gmc_integrator.noise_deck("* models", [], 1.65, 3.3, 1e6,
                                      sources=asdm1.noise_sources(7.5e-6),
                                      title="asdm1 front end").splitlines()
    assert "xb vdda 0 ibv ibg ibc vref bias_reference" in lines
    assert "xc vdda 0 cip cin sump sumn drvp drvn ibc vref current_comparator" in lines
    assert "icp 0 cip 1.5e-05" in lines
    assert not any(line.startswith(("ibv", "ibg", "vbias")) for line in lines)
    # a save list would drop the devices' noise, and a run without the summary count has none
    assert not any(line.startswith((".save", "save")) for line in lines)
    assert "noise v(sense) vd dec 20 1000 1e+06 1" in lines and "set sqrnoise" in lines
