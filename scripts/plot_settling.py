#!/usr/bin/env python3
"""Plot the settling bench's full-scale steps."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.plot_function import read_waveform  # noqa: E402

RUN = "signoff sim signoff/dac10.toml settling --corner tt"
VREF = 1.2

# Step instants and the ends of each settled level, as in the bench
RISE = (40e-6, 49.9e-6)
FALL = (50e-6, 59.9e-6)


def settle_time(time, value, step, end, band):
    """Time from the step to the last exit from the band about the level at end."""
    if step < time[0] or end > time[-1]:
        raise ValueError("waveform does not cover the step and its settled level")
    final = np.interp(end, time, value)
    inside = (time >= step) & (time <= end)
    outside = np.abs(value[inside] - final) > band
    if not outside.any():
        return 0.0, final
    last = np.flatnonzero(outside)[-1]
    window_time, window_value = time[inside], value[inside]
    if last + 1 >= len(window_time):
        raise ValueError("the step does not settle before its level is read")

    # Interpolate the band crossing between the last sample outside and the next
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = abs(window_value[last] - final), abs(window_value[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1)
    return crossing - step, final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="settling bench run folder holding settling_vout.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", default=RUN, help="the command that made the run, for the title")
    arguments = parser.parse_args(argv)

    # Read and measure
    print(f"reading {arguments.run_folder}")
    try:
        time, value = read_waveform(pathlib.Path(arguments.run_folder) / "settling_vout.txt")
        lsb = VREF / 1024
        rise, rise_final = settle_time(time, value, *RISE, lsb / 2)
        fall, fall_final = settle_time(time, value, *FALL, lsb / 2)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"rising step to {rise_final:.5f} V settles in {rise * 1e6:.3f} us")
    print(f"falling step to {fall_final:.5f} V settles in {fall * 1e6:.3f} us")

    # Draw
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.4), sharex="col")
    for column, ((step, end), settle, final, name) in enumerate(
            ((RISE, rise, rise_final, "rising"), (FALL, fall, fall_final, "falling"))):
        shown = (time >= step - 0.2e-6) & (time <= step + 2.5e-6)
        offset = (time[shown] - step) * 1e6
        axes[0, column].plot(offset, value[shown], linewidth=1)
        axes[0, column].set_title(f"{name} step, settled in {settle * 1e6:.2f} us", fontsize=9)
        axes[1, column].plot(offset, (value[shown] - final) / lsb, linewidth=1)
        axes[1, column].axhspan(-0.5, 0.5, color="green", alpha=0.2)
        axes[1, column].axvline(settle * 1e6, color="red", linewidth=0.8)
        axes[1, column].set_ylim(-4, 4)
        axes[1, column].set_xlabel("time after the code change (us)")
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("error (LSB)")
    figure.suptitle("dac10 code 86 to 938 and back, tt, extracted ladder array with schematic blocks\n"
                    f"(run: {arguments.run})", fontsize=9)
    figure.tight_layout()
    pathlib.Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=100)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
