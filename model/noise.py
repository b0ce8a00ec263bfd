"""Output noise from a .noise spectrum."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Band of the estimate
# The output noise of the buffer into 10 pF runs on to about 30 MHz, so the band
# ends at 100 MHz, which leaves out about 2 % of the noise power.
BAND = (1.0, 100e6)


def integrate(frequency, density, band=BAND):
    """RMS voltage of a density in V/sqrt(Hz) over a band, trapezoids in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("a spectrum needs two or more matching points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise ValueError("a spectrum point is not finite or is negative")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("spectrum frequencies do not rise")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    # clip to the band, interpolating the power density at its edges
    inside = (frequency > low) & (frequency < high)
    power = density**2
    edges = np.interp([low, high], frequency, power)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[edges[0]], power[inside], [edges[1]]])
    return math.sqrt(float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)))


def thermal_density(resistance, temperature):
    """Open-circuit thermal noise of a resistor in V/sqrt(Hz), temperature in C."""
    return math.sqrt(4 * BOLTZMANN * (temperature + KELVIN) * resistance)


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"noise spectrum {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
        if len(values) != 2:
            raise ValueError(f"{path}:{number}: expected frequency and density")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"noise spectrum {path} holds fewer than two points")
    frequency, density = np.array(rows).T
    return frequency, density
