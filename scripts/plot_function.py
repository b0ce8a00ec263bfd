#!/usr/bin/env python3
"""Plot the function bench: VOUT against time and code, and the error at each sampled code."""

import argparse
import pathlib
import sys

import numpy as np

SAMPLES = ((86, 39.5e-6), (128, 59.5e-6), (511, 79.5e-6), (512, 99.5e-6), (938, 119.5e-6))
VREF = 1.2


def read_waveform(path):
    """Read an ngspice wrdata file of one vector: time and value columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a wrdata table ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns and several rows, got {data.shape}")
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, value


def sample_codes(time, value, samples=SAMPLES, vref=VREF):
    """Return codes, sampled VOUT and error in LSB at each sample time."""
    codes = np.array([code for code, _ in samples])
    instants = np.array([instant for _, instant in samples])
    if instants.max() > time[-1] or instants.min() < time[0]:
        raise ValueError("waveform does not cover every sample time")
    vout = np.interp(instants, time, value)
    lsb = vref / 1024
    return codes, vout, vout / lsb - codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="function bench run folder holding function_vout.txt")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args(argv)

    # Read and sample
    print(f"reading {arguments.run_folder}")
    time, value = read_waveform(pathlib.Path(arguments.run_folder) / "function_vout.txt")
    codes, vout, error = sample_codes(time, value)
    for code, volts, lsb in zip(codes, vout, error):
        print(f"code {code:4d}: {volts:.5f} V, error {lsb:+.3f} LSB")

    # Draw
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (trace, transfer, errors) = plt.subplots(3, 1, figsize=(6.4, 7.6))
    trace.plot(time * 1e6, value, linewidth=1)
    trace.plot([instant * 1e6 for _, instant in SAMPLES], vout, "o")
    trace.set_xlabel("time (us)")
    trace.set_ylabel("VOUT (V)")
    trace.set_title("dac10 function bench, tt, extracted ladder array with schematic blocks\n"
                    "(run: signoff sim signoff/dac10.toml function --corner tt)", fontsize=9)
    transfer.plot([0, 1023], [0, 1023 * VREF / 1024], linewidth=0.8, color="gray", label="VREF x code / 1024")
    transfer.plot(codes, vout, "o", label="sampled VOUT")
    transfer.set_xlabel("code")
    transfer.set_ylabel("VOUT (V)")
    transfer.legend(fontsize=8)
    errors.bar([str(code) for code in codes], error)
    errors.axhline(4, color="red", linewidth=0.8)
    errors.axhline(-4, color="red", linewidth=0.8)
    errors.set_xlabel("code")
    errors.set_ylabel("error (LSB)")
    figure.tight_layout()
    pathlib.Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=90)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
