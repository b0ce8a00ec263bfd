"""Glitch measurement and input checks of the carry glitch plot."""

import numpy as np
import pytest

from scripts.plot_glitch import main, measure_glitch

LSB = 1.2 / 1024


def carry(spikes):
    # Code 511 level, then 512 from 80 us, with triangular spikes of (start, height in LSB, width)
    time = np.linspace(0, 120e-6, 1200001)
    value = np.where(time < 80e-6, 511.0, 512.0)
    for start, height, width in spikes:
        middle = start + width / 2
        shape = np.clip(1 - np.abs(time - middle) / (width / 2), 0, None)
        value += height * shape
    return time, value * LSB


def test_known_spike():
    print("a 5 LSB spike, 100 ns wide, on the new level")
    glitch = measure_glitch(*carry([(80.1e-6, 5.0, 100e-9)]))
    assert glitch["step_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert glitch["peak_lsb"] == pytest.approx(5.0, abs=0.01)
    assert glitch["peak_time"] == pytest.approx(80.15e-6, abs=1e-9)
    assert glitch["area_nvs"] == pytest.approx(0.5 * 100e-9 * 5 * LSB * 1e9, rel=1e-3)
    # The spike falls back inside half an LSB at 80.195 us
    assert glitch["settle_us"] == pytest.approx(0.195, abs=1e-3)


def test_spike_below_the_old_level_is_negative():
    print("a -3 LSB spike below the code 511 level")
    glitch = measure_glitch(*carry([(80.0e-6, -4.0, 100e-9)]))
    # The spike starts on the 512 level, so it reaches 3 LSB below 511
    assert glitch["peak_lsb"] == pytest.approx(-3.0, abs=0.01)


@pytest.mark.parametrize("spikes", [[(80.1e-6, 3.0, 100e-9), (81.0e-6, -6.0, 100e-9)],
                                    [(80.1e-6, -6.0, 100e-9), (81.0e-6, 3.0, 100e-9)]])
def test_larger_excursion_wins_in_either_order(spikes):
    glitch = measure_glitch(*carry(spikes))
    assert glitch["peak_lsb"] == pytest.approx(-5.0, abs=0.01)


def test_plot_is_written(tmp_path):
    time, value = carry([(80.1e-6, 5.0, 100e-9)])
    np.savetxt(tmp_path / "function_vout.txt", np.column_stack([time[::10], value[::10]]), fmt="%.12e")
    assert main([str(tmp_path), str(tmp_path / "glitch.png")]) == 0
    assert (tmp_path / "glitch.png").read_bytes()[:4] == b"\x89PNG"


def test_missing_or_short_waveform_fails(tmp_path):
    assert main([str(tmp_path), str(tmp_path / "glitch.png")]) == 1
    time = np.linspace(0, 90e-6, 901)
    np.savetxt(tmp_path / "function_vout.txt", np.column_stack([time, time]))
    assert main([str(tmp_path), str(tmp_path / "glitch.png")]) == 1
    (tmp_path / "function_vout.txt").write_text("0 0.1\n1e-6 nonsense\n")
    assert main([str(tmp_path), str(tmp_path / "glitch.png")]) == 1
