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
