"""Known answers of the buffer and trim model."""

import numpy as np
import pytest

from model.buffer import (
    TRIM_ZERO,
    Buffer,
    closed_loop_gain,
    from_operating_points,
    gain_error,
    input_offset,
    transfer,
    trim_shift,
)
from model.ladder import inl, worst_inl

LSB = 1.2 / 1024


def ideal_tap():
    return 1.2 * np.arange(1024) / 2048


def test_ideal_buffer_doubles_the_tap():
    print("ideal buffer at trim code 64")
    assert transfer(Buffer.ideal(), ideal_tap()) == pytest.approx(LSB * np.arange(1024), abs=1e-15)


@pytest.mark.parametrize("gain_db, expected", [(80, -1 / (0.5 * 1e4) / 2), (60, -1 / (0.5 * 1e3) / 2)])
def test_finite_gain_lowers_the_closed_loop_gain(gain_db, expected):
    print(f"open-loop gain {gain_db} dB")
    buffer = Buffer(open_loop_gain=10 ** (gain_db / 20))
    assert closed_loop_gain(buffer) == pytest.approx(1 / (0.5 + 10 ** (-gain_db / 20)), rel=1e-12)
    # 1 / (beta (1 + 1/(A beta))) is 2 (1 - 2/A) to first order
    assert gain_error(buffer) == pytest.approx(expected * 2, rel=2e-3)


@pytest.mark.parametrize("gain_db", [60, 80])
def test_gain_error_leaves_endpoint_inl_at_zero(gain_db):
    print(f"gain error of {gain_db} dB open loop, endpoint INL")
    vout = transfer(Buffer(open_loop_gain=10 ** (gain_db / 20), feedback=0.5003), ideal_tap())
    assert np.max(np.abs(inl(vout))) < 1e-9
    assert vout[938] < LSB * 938


@pytest.mark.parametrize("offset", [1.3e-3, -0.7e-3])
def test_offset_shifts_vout_by_itself(offset):
    print(f"offset {offset * 1e3:+.1f} mV at VOUT")
    base = Buffer(open_loop_gain=5e3)
    shifted = Buffer(open_loop_gain=5e3, offset=offset)
    assert transfer(shifted, ideal_tap()) - transfer(base, ideal_tap()) == pytest.approx(
        np.full(1024, offset), abs=1e-15)
    assert input_offset(shifted) == pytest.approx(offset / closed_loop_gain(shifted), rel=1e-12)


@pytest.mark.parametrize("code", [0, 63, 65, 127])
def test_trim_step_times_code(code):
    print(f"trim code {code}")
    buffer = Buffer(open_loop_gain=1e4, trim_step=0.3 * LSB)
    shift = transfer(buffer, ideal_tap(), trim_code=code) - transfer(buffer, ideal_tap())
    assert shift == pytest.approx(np.full(1024, (code - TRIM_ZERO) * 0.3 * LSB), abs=1e-15)
    assert trim_shift(buffer, TRIM_ZERO) == 0


@pytest.mark.parametrize("code", [-1, 128])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        trim_shift(Buffer(open_loop_gain=1e4, trim_step=LSB), code)


def operating_points(buffer, vos, levels):
    """Synthetic operating points of a buffer with input offset vos and a feedback offset."""
    feedback_shift = 0.2e-3
    output = (np.asarray(levels) + vos - feedback_shift) / (buffer.feedback + 1 / buffer.open_loop_gain)
    inverting = buffer.feedback * output + feedback_shift
    return output, inverting


@pytest.mark.parametrize("levels", [[0.05, 0.3, 0.55], [0.55, 0.05, 0.3]])
@pytest.mark.parametrize("vos", [0.8e-3, -1.1e-3])
def test_terms_from_operating_points(levels, vos):
    print(f"fitting operating points at {levels} with {vos * 1e3:+.1f} mV offset")
    truth = Buffer(open_loop_gain=12e3, feedback=0.5002)
    output, inverting = operating_points(truth, vos, levels)
    step = 0.31 * LSB
    trim = [output[1] - 64 * step, output[1] + 63 * step]
    fitted = from_operating_points(levels, output, inverting, trim)
    assert fitted.open_loop_gain == pytest.approx(12e3, rel=1e-6)
    assert fitted.feedback == pytest.approx(0.5002, rel=1e-9)
    assert fitted.offset == pytest.approx((vos - 0.2e-3) * closed_loop_gain(truth), rel=1e-6)
    assert fitted.trim_step == pytest.approx(step, rel=1e-9)
    assert transfer(fitted, levels) == pytest.approx(output, abs=1e-12)


@pytest.mark.parametrize(
    "source, output, inverting, trim",
    [
        ([0.05], [0.1], [0.05], [0.1, 0.12]),
        ([0.3, 0.3], [0.6, 0.6], [0.3, 0.3], [0.6, 0.62]),
        ([0.05, 0.55], [0.1, float("nan")], [0.05, 0.55], [0.1, 0.12]),
        ([0.05, 0.55], [0.1, 1.1], [0.05], [0.1, 0.12]),
        ([0.05, 0.55], [1.1, 0.1], [0.55, 0.05], [0.1, 0.12]),
    ],
)
def test_garbled_operating_points_fail(source, output, inverting, trim):
    with pytest.raises(ValueError):
        from_operating_points(source, output, inverting, trim)


def test_worst_inl_of_a_gain_error_is_zero_at_both_ends():
    vout = transfer(Buffer(open_loop_gain=3e3), ideal_tap())
    value, code = worst_inl(vout)
    assert abs(value) < 1e-9
