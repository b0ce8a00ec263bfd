#!/usr/bin/env python3
"""Plot the offset trim's transfer from the trim bench's sweep."""

import argparse
import pathlib
import sys

import numpy as np

RUN = "signoff sim signoff/dac10.toml trim --corner tt"
VREF = 1.2
ZERO_CODE = 64


def read_sweep(path):
    """Trim codes and VOUT from trim_transfer.txt, in code order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no trim sweep")
    try:
        data = np.loadtxt(path, comments="*", ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of code and VOUT ({error})") from error
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns and three rows or more, got {data.shape}")
    codes = data[:, 0]
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 127:
        raise ValueError(f"{path}: trim codes must be whole numbers from 0 to 127")
    if len(set(codes)) != len(codes):
        raise ValueError(f"{path}: a trim code appears twice")
    order = np.argsort(codes)
    return codes[order].astype(int), data[order, 1]


def transfer(codes, vout, vref=VREF):
    """Output shift from the zero code in LSB, the fitted step and the span from code 0 to 127."""
    if ZERO_CODE not in codes or 0 not in codes or 127 not in codes:
        raise ValueError("the sweep needs trim codes 0, 64 and 127")
    lsb = vref / 1024
    shift = (vout - vout[list(codes).index(ZERO_CODE)]) / lsb
    step = np.polyfit(codes, shift, 1)[0]
    span = shift[-1] - shift[0]
    return shift, step, span


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="trim bench run folder holding trim_transfer.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", default=RUN, help="the command that made the run, for the title")
    arguments = parser.parse_args(argv)

    # Read and fit
    print(f"reading {arguments.run_folder}")
    try:
        codes, vout = read_sweep(pathlib.Path(arguments.run_folder) / "trim_transfer.txt")
        shift, step, span = transfer(codes, vout)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for code, volts, lsb in zip(codes, vout, shift):
        print(f"trim {code:3d}: VOUT {volts:.5f} V, shift {lsb:+.2f} LSB")
    print(f"step {step:.4f} LSB, span {span:.2f} LSB")

    # Draw
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot(codes, shift, "o-", linewidth=1)
    axis.axvline(ZERO_CODE, color="gray", linewidth=0.8)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("VOUT shift from trim code 64 (LSB)")
    axis.set_xlim(0, 127)
    axis.text(2, shift.max() * 0.8, f"step {step:.3f} LSB\nspan {span:.1f} LSB", fontsize=9)
    axis.set_title("dac10 offset trim at code 128, tt, 27 C, 1.8 V, buffer and trim DAC schematics\n"
                   f"(run: {arguments.run})", fontsize=9)
    figure.tight_layout()
    pathlib.Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=100)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
