"""Metal resistance over temperature."""

from dataclasses import replace

import numpy as np

# Wiring from the layout's sheet resistances, and tc1, are taken at this temperature
REFERENCE_TEMPERATURE = 27.0


def temperature_coefficient(temperatures, resistances, reference=REFERENCE_TEMPERATURE):
    """Linear coefficient through two simulated points, per kelvin of the value at the reference."""
    (cold, hot), (low, high) = temperatures, resistances
    if not hot > cold:
        raise ValueError(f"temperatures {cold} and {hot} do not rise")
    if not (np.isfinite(low) and np.isfinite(high) and low > 0 and high > 0):
        raise ValueError(f"resistances {low} and {high} are not positive")
    slope = (high - low) / (hot - cold)
    at_reference = low + slope * (reference - cold)
    return slope / at_reference


def resistance_at(resistance, tc1, from_temperature, to_temperature, reference=REFERENCE_TEMPERATURE):
    """Move a metal resistance taken at one temperature to another."""
    scale = (1 + tc1 * (to_temperature - reference)) / (1 + tc1 * (from_temperature - reference))
    return np.asarray(resistance, dtype=float) * scale


def ladder_at(ladder, tc1, from_temperature, to_temperature):
    """Ladder with its rung metal moved to another temperature, poly and switches unchanged."""
    metal = resistance_at(ladder.rung_metal, tc1, from_temperature, to_temperature)
    return replace(ladder, rung_metal=metal)


def wiring_at(wiring, tc1, from_temperature, to_temperature):
    """Wiring resistance of every path moved to another temperature."""
    if not wiring:
        return wiring
    return {
        path: float(resistance_at(ohms, tc1, from_temperature, to_temperature))
        for path, ohms in wiring.items()
    }
