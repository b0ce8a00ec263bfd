"""Known answers of the noise integral."""

import math

import numpy as np
import pytest

from model.noise import integrate, read_spectrum, thermal_density


def test_flat_density_over_a_known_band():
    print("100 nV/rtHz from 10 Hz to 1 MHz")
    frequency = np.logspace(0, 7, 141)
    density = np.full(frequency.size, 100e-9)
    expected = 100e-9 * math.sqrt(1e6 - 10)
    assert integrate(frequency, density, (10, 1e6)) == pytest.approx(expected, rel=1e-9)


def test_flicker_density_over_decades():
    print("1 uV/rtHz at 1 Hz falling as 1/f over six decades")
    frequency = np.logspace(0, 7, 141)
    density = 1e-6 / np.sqrt(frequency)
    expected = 1e-6 * math.sqrt(math.log(1e6))
    assert integrate(frequency, density, (1, 1e6)) == pytest.approx(expected, rel=1e-2)


def test_band_edges_count():
    frequency = np.array([1.0, 1e3, 1e6])
    density = np.full(3, 1e-7)
    assert integrate(frequency, density, (1, 1e6)) > 2 * integrate(frequency, density, (1, 1e5))


@pytest.mark.parametrize(
    "frequency, density",
    [
        ([10.0, 1e6], [1e-7, 1e-7]),
        ([1.0, 1e5], [1e-7, 1e-7]),
        ([1.0, 1e6, 1e3], [1e-7, 1e-7, 1e-7]),
        ([1.0, 1e6], [1e-7, float("nan")]),
        ([1.0, 1e6], [1e-7, -1e-7]),
        ([1.0], [1e-7]),
    ],
)
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        integrate(frequency, density, (1, 1e6))


def test_thermal_density_of_20_kohm():
    assert thermal_density(20e3, 27.0) == pytest.approx(18.2e-9, rel=2e-3)


def test_spectrum_file_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e+00  2.0e-07 \n 1.0e+01  1.0e-07 \n")
    frequency, density = read_spectrum(path)
    assert list(frequency) == [1.0, 10.0]
    assert list(density) == [2e-7, 1e-7]


@pytest.mark.parametrize("text", ["", " 1.0e+00  2.0e-07 \n", " 1.0e+00 \n 2.0 3.0\n", "1.0 abc\n2.0 3.0\n"])
def test_garbled_spectrum_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_spectrum(path)


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_spectrum(tmp_path / "absent.txt")
