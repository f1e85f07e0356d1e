from pathlib import Path

import pytest

from arrhythmic_sizer.cells import asdm1


def test_every_cell_port_meets_a_net_and_the_loop_closes():
    nets = {instance: dict(pairs) for instance, _, pairs in asdm1.connections()}
    assert nets["xvi"]["outp"] == nets["xg"]["sump"] == nets["xc"]["sump"] == "sump"
    assert nets["xg"]["outp"] == nets["xc"]["inp"] == "outp"
    assert nets["xc"]["drvp"] == nets["xl"]["drvp"] == "drvp"
    assert [nets[k]["ibias"] for k in ("xvi", "xg", "xc")] == ["ibv", "ibg", "ibc"]
    assert nets["xb"]["vref"] == nets["xc"]["vref"]
    assert nets["xl"]["vddd"] == "vddd" and all(n["vss"] == "vss" for n in nets.values())


def test_no_ideal_source_and_every_port_used():
    text = asdm1.netlist("test")
    assert text.splitlines()[0] == "* asdm1, written by test"
    body = [line for line in text.splitlines()[2:-1]]
    assert all(line.startswith("x") for line in body)
    used = {net for line in body for net in line.split()[1:-1]}
    assert set(asdm1.PORTS) <= used


def test_a_port_that_the_cell_lacks_fails(monkeypatch):
    monkeypatch.setattr(asdm1, "INSTANCES", (("xl", "level_down", {"nowhere": "x"}),))
    with pytest.raises(ValueError, match="no port nowhere"):
        asdm1.connections()


# the forward path of the whole

def scopes():
    from arrhythmic_sizer import wiring
    return wiring.read_table(Path(__file__).parents[1] / "wiring" / "asdm1.txt")


def test_the_forward_path_takes_its_bias_and_reference_from_bias_reference():
    from arrhythmic_sizer import wiring
    loads = {"ibv": {"w": 5.0, "l": 4.0, "nf": 1}}
    lines = asdm1.forward_sources(loads, 15.3, wiring.top(scopes(), asdm1.FORWARD_NETS))
    text = "\n".join(lines)
    assert "xb vdda 0 ibv ibg ibc vref bias_reference" in lines
    assert "xl vddd 0 drvp drvn pwm pwm_b level_down" in lines
    assert "cpwm pwm 0 15.3f" in lines and "cpwmb pwm_b 0 15.3f" in lines
    # no bench source on a bias pin or on vref
    assert not any(line.split()[0][0] in "iv" and ("ibg" in line or "ibc" in line
                                                   or " vref " in line) for line in lines)
    for net in asdm1.FORWARD_NETS:
        assert f"cwire_{net} {net} 0 " in text


def test_every_top_net_of_the_forward_path_is_in_the_wiring_table():
    table = scopes()["asdm1"]
    assert set(asdm1.FORWARD_NETS) <= set(table)
    assert all(net in table for net in asdm1.inner_nets())


def test_the_forward_path_fails_on_a_table_without_a_net(tmp_path):
    from arrhythmic_sizer import wiring
    path = tmp_path / "table.txt"
    path.write_text("# wiring capacitance\n[asdm1]\noutp 1\n")
    with pytest.raises(wiring.WiringError, match="no net"):
        wiring.top(wiring.read_table(path), asdm1.FORWARD_NETS)


def test_the_predictions_are_keyed_by_corner_and_temperature():
    from arrhythmic_sizer.cells.current_comparator import Point
    points = [Point("tt", 27.0, 40e-6, 1.6e-12, 25e6, 4e-9, 4e-9, 0.01, 0.0, fc=63e6),
              Point("tt", -40.0, 40e-6, 1.6e-12, 25e6, 3e-9, 3e-9, 0.01, 0.0, fc=70e6)]
    result = asdm1.predictions(points)
    assert result["tt"]["27"]["fc_mhz"] == pytest.approx(63.0)
    assert result["tt"]["-40"]["fc_mhz"] == pytest.approx(70.0)
