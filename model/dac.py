"""Ladder and buffer composed to VOUT."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import buffer as output_buffer
from model.ladder import (
    BITS,
    INL_FIRST_CODE,
    RUNGS,
    Ladder,
    dnl,
    inl,
    solve,
    unknown_wiring_paths,
    with_wiring,
    worst,
)
from model.metal import REFERENCE_TEMPERATURE, wiring_at

VREF = 1.2
VOUT_LSB = VREF / 1024


class ParameterError(ValueError):
    pass


@dataclass
class Dac:
    ladder: Ladder
    buffer: output_buffer.Buffer
    wiring: dict = None


def vout(dac, trim_code=None):
    """VOUT of every code: the buffer's transfer of the ladder tap."""
    tap = solve(with_wiring(dac.ladder, dac.wiring)).tap
    return output_buffer.transfer(dac.buffer, tap, trim_code)


def dnl_vout(dac):
    return dnl(vout(dac))


def inl_vout(dac):
    return inl(vout(dac))


def worst_dnl_vout(dac):
    return worst(dnl_vout(dac), 1)


def worst_inl_vout(dac):
    return worst(inl_vout(dac), INL_FIRST_CODE)


def error_lsb(dac, codes, trim_code=None):
    """VOUT against VREF code / 1024 at the given codes, in LSB."""
    codes = np.asarray(codes)
    return (vout(dac, trim_code)[codes] - VREF * codes / 1024) / VOUT_LSB


# Parameter file

LADDER_SIZES = {"leg": BITS, "rung_poly": RUNGS, "rung_metal": RUNGS, "pmos": BITS, "nmos": BITS}
LADDER_SCALARS = ("termination", "shunt", "termination_nmos", "vref", "source_resistance")
BUFFER_FIELDS = ("open_loop_gain", "feedback", "offset", "trim_step", "trim_code")


def number(record, key, where):
    if key not in record:
        raise ParameterError(f"{where} lacks {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}.{key} is not a finite number: {value!r}")
    return float(value)


def numbers(record, key, size, where):
    if key not in record:
        raise ParameterError(f"{where} lacks {key}")
    values = record[key]
    if not isinstance(values, list) or len(values) != size:
        raise ParameterError(f"{where}.{key} is not a list of {size} numbers")
    return [number({key: value}, key, where) for value in values]


def read_ladder(record):
    values = {key: numbers(record, key, size, "ladder") for key, size in LADDER_SIZES.items()}
    values.update({key: number(record, key, "ladder") for key in LADDER_SCALARS})
    resistances = [value for key in LADDER_SIZES for value in values[key]]
    resistances += [values[key] for key in ("termination", "shunt")]
    if min(resistances) < 0:
        raise ParameterError("ladder holds a negative resistance")
    return Ladder(**values)


def read_buffer(record):
    values = {key: number(record, key, "buffer") for key in BUFFER_FIELDS}
    values["trim_code"] = int(values["trim_code"])
    if values["open_loop_gain"] == 0 or values["feedback"] <= 0:
        raise ParameterError("buffer gain is zero or feedback is not positive")
    buffer = output_buffer.Buffer(**values)
    if not output_buffer.closed_loop_gain(buffer) > 0:
        raise ParameterError("buffer closed-loop gain is not positive")
    return buffer


def read_wiring(record):
    wiring = record.get("wiring", {})
    if not isinstance(wiring, dict) or unknown_wiring_paths(wiring):
        raise ParameterError("wiring is not a map of known paths and rail edges")
    return {path: number(wiring, path, "wiring") for path in wiring}


def load(path):
    """Dac from a model parameter file, with the wiring moved to the corner's temperature."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise ParameterError(f"{path} holds no parameter record")
    for key in ("ladder", "buffer", "metal"):
        if not isinstance(record.get(key), dict):
            raise ParameterError(f"{path} lacks its {key} section")
    ladder = read_ladder(record["ladder"])
    buffer = read_buffer(record["buffer"])
    tc1 = number(record["metal"], "tc1_per_k", "metal")
    temperature = number(record, "temperature", "record")
    wiring = wiring_at(read_wiring(record), tc1, REFERENCE_TEMPERATURE, temperature)
    return Dac(ladder, buffer, wiring or None)
