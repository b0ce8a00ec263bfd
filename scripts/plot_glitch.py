#!/usr/bin/env python3
"""Measure and plot the glitch at the 511 to 512 carry."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.plot_function import read_waveform  # noqa: E402

RUN = "signoff sim signoff/dac10.toml function --corner tt"
VREF = 1.2

# Code change from 511 to 512 in the function bench, and the settled levels either side
EDGE = 80e-6
BEFORE = 79.5e-6
AFTER = 99.5e-6
WINDOW = 5e-6


def measure_glitch(time, value, edge=EDGE, before=BEFORE, after=AFTER, window=WINDOW, vref=VREF):
    """Peak excursion beyond the two settled levels, its area and the settling time to 0.5 LSB."""
    if before < time[0] or after > time[-1] or edge + window > after:
        raise ValueError("waveform does not cover the carry and both settled levels")
    lsb = vref / 1024
    low_level, high_level = np.interp([before, after], time, value)
    inside = (time >= edge) & (time <= edge + window)
    window_time, window_value = time[inside], value[inside]
    if len(window_time) < 3:
        raise ValueError("too few points after the carry")

    # Excursion outside the band between the two levels, signed
    bottom, top = min(low_level, high_level), max(low_level, high_level)
    excursion = np.where(window_value > top, window_value - top, 0.0)
    excursion += np.where(window_value < bottom, window_value - bottom, 0.0)
    peak_index = int(np.argmax(np.abs(excursion)))
    area = np.sum(0.5 * (np.abs(excursion[1:]) + np.abs(excursion[:-1])) * np.diff(window_time))

    # Last exit from half an LSB about the new level
    away = np.flatnonzero(np.abs(window_value - high_level) > lsb / 2)
    settle = window_time[away[-1]] - edge if len(away) else 0.0
    return {
        "step_lsb": (high_level - low_level) / lsb,
        "peak_lsb": excursion[peak_index] / lsb,
        "peak_time": window_time[peak_index],
        "area_nvs": area * 1e9,
        "settle_us": settle * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="function bench run folder holding function_vout.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", default=RUN, help="the command that made the run, for the title")
    arguments = parser.parse_args(argv)

    # Read and measure
    print(f"reading {arguments.run_folder}")
    try:
        time, value = read_waveform(pathlib.Path(arguments.run_folder) / "function_vout.txt")
        glitch = measure_glitch(time, value)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in glitch.items():
        print(f"glitch_{name} = {number:.4g}")

    # Draw
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lsb = VREF / 1024
    low_level = np.interp(BEFORE, time, value)
    shown = (time >= EDGE - 0.3e-6) & (time <= EDGE + 2e-6)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot((time[shown] - EDGE) * 1e6, (value[shown] - low_level) / lsb + 511, linewidth=1)
    axis.axhline(511, color="gray", linewidth=0.8)
    axis.axhline(511 + glitch["step_lsb"], color="gray", linewidth=0.8)
    axis.set_xlabel("time after the code change (us)")
    axis.set_ylabel("VOUT (LSB, code 511 level at 511)")
    axis.set_title(f"dac10 glitch at the 511 to 512 carry, tt, extracted ladder array with schematic blocks\n"
                   f"peak {glitch['peak_lsb']:+.2f} LSB, area {glitch['area_nvs']:.3g} nV s "
                   f"(run: {arguments.run})", fontsize=8)
    figure.tight_layout()
    pathlib.Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=100)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
