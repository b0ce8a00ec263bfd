"""Fit and input checks of the trim plot."""

import numpy as np
import pytest

from scripts.plot_trim import main, read_sweep, transfer

LSB = 1.2 / 1024
CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]


def write_sweep(path, codes, step_lsb):
    lines = ["* trim code, VOUT (V)"]
    lines += [f"{code} {0.15 + (code - 64) * step_lsb * LSB:.9e}" for code in codes]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_known_step_and_span(tmp_path, step):
    print(f"sweep with a step of {step} LSB")
    write_sweep(tmp_path / "trim_transfer.txt", CODES, step)
    codes, vout = read_sweep(tmp_path / "trim_transfer.txt")
    shift, fitted, span = transfer(codes, vout)
    assert fitted == pytest.approx(step, rel=1e-6)
    assert span == pytest.approx(127 * step, rel=1e-6)
    assert shift[list(codes).index(64)] == 0


def test_order_of_lines_does_not_matter(tmp_path):
    write_sweep(tmp_path / "trim_transfer.txt", CODES[::-1], 0.3)
    codes, vout = read_sweep(tmp_path / "trim_transfer.txt")
    assert list(codes) == CODES
    assert np.all(np.diff(vout) > 0)


def test_plot_is_written(tmp_path):
    write_sweep(tmp_path / "trim_transfer.txt", CODES, 0.3)
    assert main([str(tmp_path), str(tmp_path / "trim.png")]) == 0
    assert (tmp_path / "trim.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("text", ["0 0.1\n64 x\n127 0.2\n", "0 0.1\n64 0.15\n", "0 0.1\n64.5 0.15\n127 0.2\n",
                                  "0 0.1\n64 0.15\n64 0.15\n127 0.2\n", "0 0.1 3\n64 0.15 3\n127 0.2 3\n"])
def test_garbled_sweep_fails(tmp_path, text):
    (tmp_path / "trim_transfer.txt").write_text(text)
    with pytest.raises(ValueError):
        read_sweep(tmp_path / "trim_transfer.txt")


def test_missing_codes_fail(tmp_path):
    assert main([str(tmp_path), str(tmp_path / "trim.png")]) == 1
    write_sweep(tmp_path / "trim_transfer.txt", [0, 16, 32], 0.3)
    assert main([str(tmp_path), str(tmp_path / "trim.png")]) == 1
