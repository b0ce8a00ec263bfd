"""Sample choice and input checks of the linearity plot."""

import json

import numpy as np
import pytest

from model.ladder import Ladder
from scripts.plot_linearity import linearity, main, read_sample, reference_current, worst_sample


def write_record(folder, msb_error, wiring=None):
    ladder = Ladder.ideal()
    ladder.leg[9] *= 1 + msb_error
    folder.mkdir(parents=True)
    path = folder / "ladder_parameters.json"
    path.write_text(json.dumps({"corner": "tt", "wiring": wiring or {}, "ladder": ladder.as_dict()}))
    return path


def test_msb_leg_error_gives_its_carry(tmp_path):
    print("MSB leg 0.1 % high")
    ladder, _ = read_sample(write_record(tmp_path / "tt_sample_1", 1e-3))
    dnl_values, inl_values = linearity(ladder)
    # The carry loses the error times 2^9 - 1/2 LSB
    assert dnl_values[511] == pytest.approx(-1e-3 * 511.5, abs=5e-4)
    assert np.argmax(np.abs(dnl_values)) == 511
    assert len(inl_values) == 938 - 86 + 1
    assert inl_values[0] == pytest.approx(0) and inl_values[-1] == pytest.approx(0)


def test_reference_current_of_the_ideal_ladder():
    print("VREF current of the ideal ladder")
    current = reference_current(Ladder.ideal())
    # Code 512: 2R to VREF against R in parallel with 2R, so the tap is VREF/4
    assert current[512] == pytest.approx(3 * 1.2 / (8 * 20e3), rel=1e-9)
    assert current[0] == 0
    assert current[1023] > current[512]


def test_wiring_enters_the_ladder(tmp_path):
    print("MSB leg with 40 ohm of wiring")
    ladder, _ = read_sample(write_record(tmp_path / "tt_sample_1", 0.0, {"leg9": 40.0}))
    assert ladder.leg[9] == pytest.approx(40e3 + 40)
    assert linearity(ladder)[0][511] == pytest.approx(-1e-3 * 511.5, abs=5e-4)


@pytest.mark.parametrize("errors, worst", [((1e-3, 5e-4), "tt_sample_1"), ((5e-4, 1e-3), "tt_sample_2")])
def test_worst_sample_in_either_order(tmp_path, errors, worst):
    print(f"samples with MSB errors {errors}")
    paths = [write_record(tmp_path / f"tt_sample_{n}", error) for n, error in enumerate(errors, start=1)]
    path, record, dnl_values, _ = worst_sample(paths)
    assert path.parent.name == worst
    assert record["corner"] == "tt"
    assert np.min(dnl_values) == pytest.approx(-1e-3 * 511.5, abs=5e-4)


def test_plot_is_written(tmp_path):
    write_record(tmp_path / "run/tt_sample_1", 1e-3)
    assert main([str(tmp_path / "run"), str(tmp_path / "dnl.png")]) == 0
    assert (tmp_path / "dnl.png").read_bytes()[:4] == b"\x89PNG"


def test_missing_samples_fail(tmp_path):
    assert main([str(tmp_path), str(tmp_path / "dnl.png")]) == 1
    with pytest.raises(FileNotFoundError):
        read_sample(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{\"ladder\": ", "{\"corner\": \"tt\"}", "{\"ladder\": {\"leg\": [1, 2]}}"])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "ladder_parameters.json").write_text(text)
    with pytest.raises(ValueError):
        read_sample(tmp_path / "ladder_parameters.json")
