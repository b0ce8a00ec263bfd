"""Known answers of the R-2R ladder model."""

import numpy as np
import pytest

from model.ladder import (
    CODES,
    INL_FIRST_CODE,
    INL_LAST_CODE,
    Ladder,
    dnl,
    inl,
    solve,
    tap_voltages,
    with_wiring,
    worst_dnl,
    worst_inl,
)


def ladder_with_legs(errors):
    ladder = Ladder.ideal()
    for k, error in errors.items():
        ladder.leg[k] *= 1 + error
    return ladder


def carry_dnl(k, error):
    # Leg k high by a fraction e: node Nk takes (1 + e)/(2 + e) of the ladder
    # below it and 1/(2 + e) of bit k, so bit k loses e/2 of its weight and the
    # bits below gain e/2. The carry step is then
    # 2^k (1 - e/2) - (2^k - 1)(1 + e/2) = 1 - e (2^k - 1/2) LSB.
    # The gain change this leaves for the bits above, and the shift of the LSB
    # itself, stay below e/2 LSB.
    return -error * (2**k - 0.5)


def test_ideal_ladder_is_exact():
    print("solving the ideal ladder at all codes")
    tap = tap_voltages(Ladder.ideal())
    assert tap == pytest.approx(1.2 * np.arange(CODES) / 2048, abs=1e-12)
    assert np.max(np.abs(dnl(tap))) < 1e-9
    assert np.max(np.abs(inl(tap))) < 1e-9


@pytest.mark.parametrize("k", [9, 8, 5])
@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_leg_error_moves_its_carry(k, error):
    print(f"leg {k} off by {error:+.1%}")
    tap = tap_voltages(ladder_with_legs({k: error}))
    steps = dnl(tap)
    assert steps[2**k - 1] == pytest.approx(carry_dnl(k, error), abs=0.5 * abs(error))
    value, code = worst_dnl(tap)
    assert value == pytest.approx(carry_dnl(k, error), abs=0.5 * abs(error))
    assert code % 2 ** (k + 1) == 2**k


@pytest.mark.parametrize(
    "errors, expected, bit",
    [
        ({9: 1e-3, 4: -1e-2}, carry_dnl(9, 1e-3), 9),
        ({9: -2e-4, 4: 4e-2}, carry_dnl(4, 4e-2), 4),
    ],
)
def test_larger_carry_error_wins(errors, expected, bit):
    # A leg error also moves the next carries up, by a quarter of its ratio at each node.
    print(f"leg errors {errors}")
    value, code = worst_dnl(tap_voltages(ladder_with_legs(errors)))
    assert value == pytest.approx(expected, abs=0.02)
    assert code % 2 ** (bit + 1) == 2**bit


def curve_with_steps(step_errors):
    steps = np.ones(CODES - 1)
    for code, error in step_errors.items():
        steps[code - 1] += error
    return np.concatenate([[0.0], np.cumsum(steps)]) * 1e-3


@pytest.mark.parametrize(
    "step_errors, expected",
    [
        ({1: 0.3, 1023: -0.5}, (-0.5, 1023)),
        ({1: -0.5, 1023: 0.3}, (-0.5, 1)),
        ({1: 0.5, 1023: -0.3}, (0.5, 1)),
        ({1: -0.3, 1023: 0.5}, (0.5, 1023)),
    ],
)
def test_worst_dnl_at_either_end(step_errors, expected):
    print(f"step errors {step_errors}")
    value, code = worst_dnl(curve_with_steps(step_errors))
    assert code == expected[1]
    assert value == pytest.approx(expected[0], abs=2e-3)


@pytest.mark.parametrize(
    "offsets, expected",
    [
        ({100: 0.4, 900: -0.7}, (-0.7, 900)),
        ({100: -0.7, 900: 0.4}, (-0.7, 100)),
    ],
)
def test_worst_inl_at_either_end(offsets, expected):
    print(f"code offsets {offsets}")
    tap = np.arange(CODES) * 1e-3
    for code, offset in offsets.items():
        tap[code] += offset * 1e-3
    value, code = worst_inl(tap)
    assert code == expected[1]
    assert value == pytest.approx(expected[0], abs=1e-9)


def test_inl_endpoints_are_zero():
    tap = np.arange(CODES) * 1e-3 + 1e-9 * np.arange(CODES) ** 2
    values = inl(tap)
    assert len(values) == INL_LAST_CODE - INL_FIRST_CODE + 1
    assert values[0] == pytest.approx(0, abs=1e-12)
    assert values[-1] == pytest.approx(0, abs=1e-12)
    assert np.all(values[1:-1] < 0)


def test_source_resistance_bow():
    print("2 ohm VREF source against the input current of the ideal ladder")
    ideal = solve(Ladder.ideal())
    ladder = Ladder.ideal()
    ladder.source_resistance = 2.0
    tap = tap_voltages(ladder)

    # first order: the pin sags by the source resistance times each code's input current
    predicted = ideal.tap * (1 - 2.0 * ideal.input_current / 1.2)
    lsb = 1.2 / 2048
    assert np.max(np.abs(tap - predicted)) / lsb < 1e-4
    assert np.all(tap <= ideal.tap + 1e-15)
    assert np.max(np.abs(inl(tap) - inl(predicted))) < 1e-4
    assert 0.02 < abs(worst_inl(tap)[0]) < 0.1


def test_wiring_adds_in_series():
    print("1 ohm of wiring on leg 9")
    ladder = Ladder.nominal()
    base = dnl(tap_voltages(ladder))[511]
    wired = dnl(tap_voltages(ladder, {"leg9": 1.0}))[511]
    assert wired - base == pytest.approx(carry_dnl(9, 1.0 / 40e3), abs=0.002)
    assert with_wiring(ladder, {"rung3": 0.5}).rung_metal[2] == pytest.approx(ladder.rung_metal[2] + 0.5)
    assert with_wiring(ladder, {"legT": 2.0}).termination == pytest.approx(ladder.termination + 2.0)


def test_unknown_wiring_path_fails():
    with pytest.raises(ValueError):
        with_wiring(Ladder.nominal(), {"leg10": 1.0})


def test_nominal_switches_cancel():
    # Rung metal of half the switch resistance keeps every node's 2:1 ratio.
    ladder = Ladder.nominal()
    ladder.source_resistance = 0.0
    tap = tap_voltages(ladder)
    assert abs(worst_dnl(tap)[0]) < 1e-6
    ladder.rung_metal[:] = 0.0
    assert abs(worst_dnl(tap_voltages(ladder))[0]) > 0.05
