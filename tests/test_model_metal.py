"""Known answers of the rung metal over temperature."""

import numpy as np
import pytest

from model.ladder import Ladder, dnl, tap_voltages
from model.metal import ladder_at, resistance_at, temperature_coefficient, wiring_at

TC1 = 3.2e-3


@pytest.mark.parametrize("delta", [58.0, -67.0])
def test_metal_moves_a_rung_by_r_tc1_dt(delta):
    print(f"rung metal moved by {delta:+.0f} K")
    ladder = Ladder.nominal(metal=4.3)
    moved = ladder_at(ladder, TC1, 27.0, 27.0 + delta)
    assert moved.rung_metal - ladder.rung_metal == pytest.approx(np.full(9, 4.3 * TC1 * delta), rel=1e-12)
    assert moved.rung_poly == pytest.approx(ladder.rung_poly)
    assert moved.leg == pytest.approx(ladder.leg)


def test_moving_there_and_back_is_exact():
    there = resistance_at(5.0, TC1, -40.0, 85.0)
    assert resistance_at(there, TC1, 85.0, -40.0) == pytest.approx(5.0, rel=1e-14)
    assert there > 5.0


def test_wiring_moves_with_the_metal():
    wiring = {"leg9": 2.0, "rung9": 1.0}
    cold = wiring_at(wiring, TC1, 27.0, -40.0)
    assert cold["leg9"] == pytest.approx(2.0 * (1 - 67 * TC1), rel=1e-12)
    assert cold["rung9"] == pytest.approx(1.0 * (1 - 67 * TC1), rel=1e-12)
    assert wiring_at({}, TC1, 27.0, -40.0) == {}


@pytest.mark.parametrize("reference", [27.0, -40.0])
def test_coefficient_from_two_temperatures(reference):
    print(f"coefficient of a known line, referred to {reference} C")
    resistance = lambda temperature: 4.0 * (1 + TC1 * (temperature - reference))  # noqa: E731
    tc1 = temperature_coefficient((-40.0, 85.0), (resistance(-40.0), resistance(85.0)), reference=reference)
    assert tc1 == pytest.approx(TC1, rel=1e-12)


@pytest.mark.parametrize(
    "temperatures, resistances",
    [((85.0, -40.0), (3.4, 5.1)), ((27.0, 27.0), (4.3, 4.3)), ((-40.0, 85.0), (0.0, 5.1)),
     ((-40.0, 85.0), (3.4, float("nan")))],
)
def test_bad_coefficient_inputs_fail(temperatures, resistances):
    with pytest.raises(ValueError):
        temperature_coefficient(temperatures, resistances)


def test_cold_metal_moves_the_major_carry_down():
    # Rung metal cancels half the switch resistance; cold metal undercuts it, as at sf_cold
    ladder = Ladder.nominal(metal=3.9, switch=7.8)
    ladder.source_resistance = 0.0
    warm = dnl(tap_voltages(ladder))[511]
    cold = dnl(tap_voltages(ladder_at(ladder, TC1, 27.0, -40.0)))[511]
    assert abs(warm) < 1e-6
    assert cold < -0.005
