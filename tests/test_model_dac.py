"""Known answers of the composed VOUT model and its parameter file."""

import json

import numpy as np
import pytest

from model import dac as dac_model
from model.buffer import Buffer, closed_loop_gain
from model.dac import VOUT_LSB, Dac, ParameterError, error_lsb, load, vout, worst_dnl_vout, worst_inl_vout
from model.ladder import (
    BITS,
    Ladder,
    dnl,
    inl,
    leg_error,
    solve,
    switch_imbalance,
    tap_resistance,
    vref_drop,
    worst_inl,
)


def test_ideal_dac_is_exact():
    print("ideal ladder and buffer at all codes")
    dac = Dac(Ladder.ideal(), Buffer.ideal())
    assert vout(dac) == pytest.approx(VOUT_LSB * np.arange(1024), abs=1e-14)
    assert np.max(np.abs(dac_model.dnl_vout(dac))) < 1e-9
    assert np.max(np.abs(dac_model.inl_vout(dac))) < 1e-9
    assert np.max(np.abs(error_lsb(dac, [86, 128, 938]))) < 1e-9


@pytest.mark.parametrize("k", [9, 6])
@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_leg_error_moves_its_carry_at_vout(k, error):
    print(f"leg {k} off by {error:+.1%}, seen at VOUT through a buffer of 70 dB")
    ladder = Ladder.ideal()
    ladder.leg[k] *= 1 + error
    assert leg_error(ladder)[k] == pytest.approx(error, rel=1e-9)
    dac = Dac(ladder, Buffer(open_loop_gain=10 ** 3.5, offset=2e-3))
    steps = dac_model.dnl_vout(dac)
    assert steps[2**k - 1] == pytest.approx(-error * (2**k - 0.5), abs=0.5 * abs(error))
    value, code = worst_dnl_vout(dac)
    assert code == 2**k or code % 2 ** (k + 1) == 2**k
    assert np.sign(value) == -np.sign(error)


def test_vref_drop_gives_the_predicted_bow():
    print("2 ohm VREF source, bow from the ladder's input current")
    ideal = solve(Ladder.ideal())
    ladder = Ladder.ideal()
    ladder.source_resistance = 2.0
    drop = vref_drop(ladder)
    assert drop == pytest.approx(2.0 * solve(ladder).input_current, rel=1e-12)
    predicted = ideal.tap * (1 - drop / 1.2)
    tap = solve(ladder).tap
    assert np.max(np.abs(inl(tap) - inl(predicted))) < 1e-3
    assert 0.02 < abs(worst_inl(tap)[0]) < 0.1
    dac = Dac(ladder, Buffer.ideal())
    assert dac_model.inl_vout(dac) == pytest.approx(inl(tap), abs=1e-9)


def test_switch_imbalance_and_tap_resistance():
    ladder = Ladder.nominal(switch=7.8)
    ladder.nmos = ladder.nmos + np.arange(BITS) * 0.1
    assert switch_imbalance(ladder) == pytest.approx(np.arange(BITS) * 0.1)
    assert tap_resistance(Ladder.ideal()) == pytest.approx(10e3, rel=1e-12)
    assert tap_resistance(Ladder.nominal()) > 10e3


def curve(points):
    values = VOUT_LSB * np.arange(1024, dtype=float)
    for code, error in points.items():
        values[code] += error * VOUT_LSB
    return values


@pytest.mark.parametrize(
    "points, expected",
    [
        ({86 + 1: 0.3, 937: -0.6}, (-0.6, 937)),
        ({86 + 1: -0.6, 937: 0.3}, (-0.6, 87)),
    ],
)
def test_worst_inl_at_either_end(monkeypatch, points, expected):
    print(f"INL points {points}")
    monkeypatch.setattr(dac_model, "vout", lambda dac, trim_code=None: curve(points))
    value, code = worst_inl_vout(None)
    assert code == expected[1]
    assert value == pytest.approx(expected[0], abs=1e-9)


def steps(errors):
    values = np.ones(1023)
    for code, error in errors.items():
        values[code - 1] += error
    return VOUT_LSB * np.concatenate([[0.0], np.cumsum(values)])


@pytest.mark.parametrize(
    "errors, expected",
    [
        ({1: 0.4, 1023: -0.7}, (-0.7, 1023)),
        ({1: -0.7, 1023: 0.4}, (-0.7, 1)),
    ],
)
def test_worst_dnl_at_either_end(monkeypatch, errors, expected):
    print(f"step errors {errors}")
    monkeypatch.setattr(dac_model, "vout", lambda dac, trim_code=None: steps(errors))
    value, code = worst_dnl_vout(None)
    assert code == expected[1]
    assert value == pytest.approx(expected[0], abs=2e-3)


# Parameter file


def record(temperature=-40.0):
    return {
        "corner": "sf_cold",
        "seed": "3",
        "temperature": temperature,
        "ladder": Ladder.nominal().as_dict(),
        "wiring": {"leg9": 2.0, "rung9": 1.0},
        "buffer": Buffer(open_loop_gain=8e3, feedback=0.5001, offset=1e-3, trim_step=0.35e-3).as_dict(),
        "metal": {"tc1_per_k": 3.2e-3},
    }


def write(tmp_path, values):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values))
    return path


def test_parameter_file_round_trip(tmp_path):
    print("loading a parameter file at -40 C")
    dac = load(write(tmp_path, record()))
    assert dac.ladder.leg == pytest.approx(Ladder.nominal().leg)
    assert closed_loop_gain(dac.buffer) == pytest.approx(1 / (0.5001 + 1 / 8e3))
    assert dac.wiring["leg9"] == pytest.approx(2.0 * (1 - 67 * 3.2e-3), rel=1e-12)
    assert dnl(vout(dac)).shape == (1023,)


def garble(kind):
    values = record()
    if kind == "no buffer":
        del values["buffer"]
    elif kind == "short legs":
        values["ladder"]["leg"] = values["ladder"]["leg"][:9]
    elif kind == "text gain":
        values["buffer"]["open_loop_gain"] = "8e3"
    elif kind == "nan offset":
        values["buffer"]["offset"] = float("nan")
    elif kind == "zero gain":
        values["buffer"]["open_loop_gain"] = 0.0
    elif kind == "reversing gain":
        values["buffer"]["open_loop_gain"] = -1.0
    elif kind == "no coefficient":
        values["metal"] = {}
    elif kind == "no temperature":
        del values["temperature"]
    elif kind == "unknown wiring":
        values["wiring"] = {"leg10": 1.0}
    elif kind == "negative leg":
        values["ladder"]["leg"][3] = -40e3
    return values


@pytest.mark.parametrize(
    "kind",
    ["no buffer", "short legs", "text gain", "nan offset", "zero gain", "reversing gain", "no coefficient",
     "no temperature", "unknown wiring", "negative leg"],
)
def test_garbled_parameter_file_fails(tmp_path, kind):
    print(f"garbling the parameter file: {kind}")
    with pytest.raises(ParameterError):
        load(write(tmp_path, garble(kind)))


def test_negative_effective_gain_is_read(tmp_path):
    print("reading a buffer whose common-mode error outweighs its finite gain")
    values = garble("none")
    values["buffer"]["open_loop_gain"] = -8e3
    buffer = load(write(tmp_path, values)).buffer
    assert 1 / (buffer.feedback + 1 / buffer.open_loop_gain) == pytest.approx(1 / (buffer.feedback - 1 / 8e3))


def test_unparsable_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"ladder": {"leg": [40000.0, ')
    with pytest.raises(ParameterError):
        load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        load(tmp_path / "absent.json")
