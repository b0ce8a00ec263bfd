"""Sampling and input checks of the function plot."""

import numpy as np
import pytest

from scripts.plot_function import read_waveform, sample_codes


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{item:.9e}" for item in row) for row in rows) + "\n")


def ideal_staircase(time):
    # VOUT steps through the sampled codes, with a known 2 LSB error on code 512
    lsb = 1.2 / 1024
    value = np.zeros_like(time)
    for code, start in ((86, 0), (128, 40e-6), (511, 60e-6), (512, 80e-6), (938, 100e-6)):
        extra = 2 if code == 512 else 0
        value[time >= start] = (code + extra) * lsb
    return value


def test_known_errors(tmp_path):
    print("sampling a staircase with a known error at code 512")
    time = np.linspace(0, 120e-6, 1201)
    write_table(tmp_path / "vout.txt", np.column_stack([time, ideal_staircase(time)]))
    codes, vout, error = sample_codes(*read_waveform(tmp_path / "vout.txt"))
    assert list(codes) == [86, 128, 511, 512, 938]
    assert error == pytest.approx([0, 0, 0, 2, 0], abs=1e-6)
    assert vout[4] == pytest.approx(938 * 1.2 / 1024)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_waveform(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "vout.txt").write_text("time value\n0 0.1\n1e-6 x\n")
    with pytest.raises(ValueError):
        read_waveform(tmp_path / "vout.txt")


def test_short_waveform_fails(tmp_path):
    time = np.linspace(0, 50e-6, 51)
    write_table(tmp_path / "vout.txt", np.column_stack([time, time]))
    with pytest.raises(ValueError):
        sample_codes(*read_waveform(tmp_path / "vout.txt"))
