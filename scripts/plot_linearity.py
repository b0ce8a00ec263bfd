#!/usr/bin/env python3
"""Plot DNL and INL of the worst linearity sample on the model."""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ladder import INL_FIRST_CODE, INL_LAST_CODE, Ladder, dnl, inl, solve, with_wiring  # noqa: E402

RUN = "signoff sim signoff/dac10.toml linearity --corner tt"
PARAMETERS = "ladder_parameters.json"


def read_sample(path):
    """Ladder of one sample, with its wiring, from the linearity bench's record."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no ladder parameters")
    try:
        record = json.loads(path.read_text())
        ladder = with_wiring(Ladder.from_dict(record["ladder"]), record.get("wiring") or None)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a ladder record ({error})") from error
    return ladder, record


def linearity(ladder):
    """DNL of transitions 1 to 1023 and endpoint INL of codes 86 to 938."""
    tap = solve(ladder).tap
    return dnl(tap), inl(tap)


def worst_sample(paths):
    """The record whose DNL has the largest magnitude; the first of equals wins."""
    paths = list(paths)
    if not paths:
        raise FileNotFoundError("no linearity samples found")
    best = None
    for path in paths:
        ladder, record = read_sample(path)
        dnl_values, inl_values = linearity(ladder)
        size = float(np.max(np.abs(dnl_values)))
        print(f"{path.parent.name}: worst DNL {size:.4f} LSB")
        if best is None or size > best[0]:
            best = (size, path, record, dnl_values, inl_values)
    return best[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="linearity bench folder holding one folder per sample")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", default=RUN, help="the command that made the run, for the title")
    arguments = parser.parse_args(argv)

    # Pick the worst sample
    print(f"reading {arguments.run_folder}")
    paths = sorted(pathlib.Path(arguments.run_folder).rglob(PARAMETERS))
    try:
        path, record, dnl_values, inl_values = worst_sample(paths)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    dnl_code = 1 + int(np.argmax(np.abs(dnl_values)))
    inl_code = INL_FIRST_CODE + int(np.argmax(np.abs(inl_values)))
    print(f"worst sample {path.parent.name}: DNL {dnl_values[dnl_code - 1]:+.4f} LSB at code {dnl_code}, "
          f"INL {inl_values[inl_code - INL_FIRST_CODE]:+.4f} LSB at code {inl_code}")

    # Draw
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    dnl_axis.plot(np.arange(1, len(dnl_values) + 1), dnl_values, linewidth=0.7)
    dnl_axis.plot(dnl_code, dnl_values[dnl_code - 1], "o", color="C3")
    for limit in (-0.9, 0.9):
        dnl_axis.axhline(limit, color="red", linewidth=0.8)
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlim(0, 1024)
    dnl_axis.set_title(f"dac10 DNL and INL, model, worst of the samples: {path.parent.name}\n"
                       f"ladder solved from the extracted array (run: {arguments.run})", fontsize=9)
    inl_axis.plot(np.arange(INL_FIRST_CODE, INL_LAST_CODE + 1), inl_values, linewidth=0.8)
    for limit in (-1.5, 1.5):
        inl_axis.axhline(limit, color="red", linewidth=0.8)
    inl_axis.set_xlim(0, 1024)
    inl_axis.set_xlabel("code")
    inl_axis.set_ylabel("INL, endpoint fit (LSB)")
    figure.tight_layout()
    pathlib.Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=100)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
