import pytest

from orapa60.cascade import cascade_op1db


def test_three_stage_chain():
    # input, driver and output stages; the input stage's gain does not enter
    assert cascade_op1db([-4, 2, 6], [12, 7, 8]) == pytest.approx(3.66, abs=0.01)
    assert cascade_op1db([-4, 2, 6], [30, 7, 8]) == pytest.approx(3.66, abs=0.01)


def test_single_and_equal_stages():
    assert cascade_op1db([5.0], [10.0]) == pytest.approx(5.0)

    # two equal stages at 0 dB gain share the compression, 3 dB below either
    assert cascade_op1db([0, 0], [0, 0]) == pytest.approx(-3.0103, abs=1e-4)


def test_gain_order_matters():
    # swapping G2 and G3 moves the answer, so the gains are not summed blindly
    assert abs(cascade_op1db([-4, 2, 6], [0, 8, 7]) - 3.66) > 0.05


def test_mismatched_lists_fail():
    with pytest.raises(ValueError):
        cascade_op1db([-4, 2, 6], [7, 8])
