import pytest

from arrhythmic_sizer.headroom import LIMIT_V, HeadroomError, Margin, check, worst


def margin(volts, device="mt1", role="source"):
    return Margin(device, role, "tt", "quiescent", 0.5, 0.5 - volts)


def test_just_above_the_limit_passes():
    assert check([margin(LIMIT_V + 0.001)]).device == "mt1"


def test_just_below_the_limit_is_refused():
    with pytest.raises(HeadroomError, match="mt1"):
        check([margin(LIMIT_V - 0.001)])


@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_is_the_least_in_either_order(order):
    margins = [margin(order[0], "mc1", "cascode"), margin(order[1], "mp1")]
    assert worst(margins).volts == pytest.approx(0.2)


def test_one_short_device_among_good_ones_is_named():
    margins = [margin(0.4, "mc1", "cascode"), margin(0.1, "mpc1", "cascode"), margin(0.3)]
    with pytest.raises(HeadroomError, match="mpc1"):
        check(margins)


def test_no_margins_fail():
    with pytest.raises(HeadroomError):
        check([])


def test_missing_operating_point_fails():
    with pytest.raises(HeadroomError, match="no operating point"):
        check([Margin("mc1", "cascode", "tt", "quiescent", float("nan"), 0.2)])


def test_unknown_role_fails():
    with pytest.raises(HeadroomError, match="role"):
        check([margin(0.3, role="switch")])
