"""Settling time and input checks of the settling plot."""

import math

import numpy as np
import pytest

from scripts.plot_settling import FALL, RISE, main, settle_time

LSB = 1.2 / 1024


def steps(tau):
    # 0.1 V, a step to 1.1 V at the rising window's start and back at the falling one's, each with time constant tau
    up, down = RISE[0], FALL[0]
    time = np.linspace(0, FALL[1] + 0.1e-6, 300001)
    value = np.full_like(time, 0.1)
    rising = (time >= up) & (time < down)
    value[rising] = 1.1 - 1.0 * np.exp(-(time[rising] - up) / tau)
    falling = time >= down
    high = 1.1 - 1.0 * math.exp(-(down - up) / tau)
    value[falling] = 0.1 + (high - 0.1) * np.exp(-(time[falling] - down) / tau)
    return time, value


def write_table(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), fmt="%.12e")


@pytest.mark.parametrize("tau", [100e-9, 200e-9])
def test_exponential_settles_on_time(tau):
    print(f"one-pole steps, tau {tau * 1e9:.0f} ns")
    time, value = steps(tau)
    expected = tau * math.log(1.0 / (LSB / 2))
    rise, final = settle_time(time, value, *RISE, LSB / 2)
    assert rise == pytest.approx(expected, rel=2e-3)
    assert final == pytest.approx(1.1, abs=1e-6)
    fall, _ = settle_time(time, value, *FALL, LSB / 2)
    assert fall == pytest.approx(expected, rel=2e-3)


def test_waveform_short_of_the_level_fails():
    time, value = steps(100e-9)
    keep = time <= (RISE[0] + RISE[1]) / 2
    with pytest.raises(ValueError):
        settle_time(time[keep], value[keep], *RISE, LSB / 2)


def test_plot_is_written(tmp_path):
    write_table(tmp_path / "settling_vout.txt", *steps(100e-9))
    assert main([str(tmp_path), str(tmp_path / "settling.png")]) == 0
    assert (tmp_path / "settling.png").read_bytes()[:4] == b"\x89PNG"


def test_missing_or_garbled_waveform_fails(tmp_path):
    assert main([str(tmp_path), str(tmp_path / "settling.png")]) == 1
    (tmp_path / "settling_vout.txt").write_text("0 0.1\n1e-6 x\n")
    assert main([str(tmp_path), str(tmp_path / "settling.png")]) == 1
    short_time = np.linspace(0, (RISE[0] + RISE[1]) / 2, 451)
    write_table(tmp_path / "settling_vout.txt", short_time, short_time)
    assert main([str(tmp_path), str(tmp_path / "settling.png")]) == 1
