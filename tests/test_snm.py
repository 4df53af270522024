# Hold SNM arithmetic
import numpy as np
import pytest

from issra.snm import hold_snm, lobes


def step_inverter(trip, supply=1.0, points=4001, steepness=2000.0):
    inputs = np.linspace(0.0, supply, points)
    exponent = np.clip(steepness * (inputs - trip), -50.0, 50.0)
    return np.column_stack([inputs, supply / (1.0 + np.exp(exponent))])


def test_symmetric_steps_give_half_the_supply():
    print("symmetric ideal inverters at 1.0 V")
    curve = step_inverter(0.5)
    assert hold_snm(curve, curve) == pytest.approx(0.5, abs=0.01)


def test_supply_scales_the_margin():
    print("symmetric ideal inverters at 0.7 V")
    curve = step_inverter(0.35, supply=0.7)
    assert hold_snm(curve, curve) == pytest.approx(0.35, abs=0.01)


def test_skewed_trip_points_in_both_orders():
    print("trip points 0.6 V and 0.5 V, each curve in each role")
    forward, backward = step_inverter(0.6), step_inverter(0.5)
    assert sorted(lobes(forward, backward)) == pytest.approx([0.4, 0.5], abs=0.01)
    assert hold_snm(forward, backward) == pytest.approx(0.4, abs=0.01)
    assert hold_snm(backward, forward) == pytest.approx(0.4, abs=0.01)


def test_lost_state_is_negative():
    print("a cell whose inverters cannot hold one state")
    forward, backward = step_inverter(0.95), step_inverter(0.95)
    forward[:, 1] = np.where(forward[:, 0] < 0.95, 1.0, 0.9)
    assert hold_snm(forward, backward) < 0.1


def test_garbled_curves_fail():
    print("missing, short and non-monotonic curves")
    curve = step_inverter(0.5)
    with pytest.raises(ValueError):
        hold_snm(curve[:2], curve)
    with pytest.raises(ValueError):
        hold_snm(curve[::-1], curve)
    broken = curve.copy()
    broken[10, 1] = np.nan
    with pytest.raises(ValueError):
        hold_snm(curve, broken)
