import pytest

from milan.centroid import CentroidError, centroid, spread


def test_centre_is_weighted_by_area():
    assert centroid([(3.0, 0.0, 0.0), (1.0, 4.0, 8.0)]) == pytest.approx((1.0, 2.0))


def test_common_centroid_has_no_spread():
    outer = [(1.0, 0.0, 0.0), (1.0, 4.0, 0.0), (1.0, 0.0, 6.0), (1.0, 4.0, 6.0)]
    middle = [(2.0, 2.0, 3.0)]
    assert spread({"outer": outer, "middle": middle}) == pytest.approx((0.0, 0.0))


def test_spread_keeps_its_sign_out_and_either_order():
    low = [(1.0, 1.0, -2.0)]
    high = [(1.0, 4.0, 3.0)]
    assert spread({"low": low, "high": high}) == pytest.approx((3.0, 5.0))
    assert spread({"high": high, "low": low}) == pytest.approx((3.0, 5.0))


def test_widest_gap_of_three_members():
    members = {"a": [(1.0, 0.0, 1.0)], "b": [(1.0, 2.5, 0.0)], "c": [(1.0, 1.0, 7.0)]}
    assert spread(members) == pytest.approx((2.5, 7.0))
    assert spread(dict(reversed(list(members.items())))) == pytest.approx((2.5, 7.0))


def test_missing_or_empty_members_fail():
    with pytest.raises(CentroidError):
        spread({"alone": [(1.0, 0.0, 0.0)]})
    with pytest.raises(CentroidError):
        spread({"a": [(1.0, 0.0, 0.0)], "b": []})
    with pytest.raises(CentroidError):
        spread({"a": [(1.0, 0.0, 0.0)], "b": [(0.0, 5.0, 5.0)]})
