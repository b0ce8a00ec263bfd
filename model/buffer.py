"""Output buffer and offset trim."""

from dataclasses import asdict, dataclass

import numpy as np

TRIM_ZERO = 64
TRIM_CODES = 128


@dataclass
class Buffer:
    # Effective gain from the end points, which also holds the input pair's
    # common-mode error, so under mismatch it can come out negative.
    open_loop_gain: float
    feedback: float = 0.5
    offset: float = 0.0
    trim_step: float = 0.0
    trim_code: int = TRIM_ZERO

    @classmethod
    def ideal(cls):
        return cls(open_loop_gain=np.inf)

    def as_dict(self):
        return {name: float(value) if name != "trim_code" else int(value) for name, value in asdict(self).items()}

    @classmethod
    def from_dict(cls, values):
        return cls(**values)


# Terms


def closed_loop_gain(buffer):
    """Non-inverting gain with finite open-loop gain, 1 / (beta + 1/A)."""
    return 1 / (buffer.feedback + 1 / buffer.open_loop_gain)


def gain_error(buffer):
    """Closed-loop gain against the ideal gain of 2, as a fraction."""
    return closed_loop_gain(buffer) / 2 - 1


def trim_shift(buffer, trim_code=None):
    """Output shift of the trim DAC, zero at code 64."""
    code = buffer.trim_code if trim_code is None else trim_code
    if not 0 <= code < TRIM_CODES:
        raise ValueError(f"trim code {code} out of range")
    return (code - TRIM_ZERO) * buffer.trim_step


def input_offset(buffer):
    """Output offset at trim code 64 referred to the buffer's input."""
    return buffer.offset / closed_loop_gain(buffer)


def transfer(buffer, tap, trim_code=None):
    """VOUT for an open-circuit ladder tap voltage."""
    return closed_loop_gain(buffer) * np.asarray(tap, dtype=float) + buffer.offset + trim_shift(buffer, trim_code)


# Operating points


def from_operating_points(source, output, inverting, trim_outputs):
    """Buffer terms from operating points at trim code 64 and at trim codes 0 and 127.

    source, output and inverting hold the source voltage behind the ladder's
    resistance, VOUT and the inverting input at two or more source levels.
    trim_outputs holds VOUT at trim codes 0 and 127 at one source level.
    """
    source, output, inverting = (np.asarray(values, dtype=float) for values in (source, output, inverting))
    if not (source.shape == output.shape == inverting.shape) or source.size < 2:
        raise ValueError("operating points need two or more matching source levels")
    if not np.all(np.isfinite(np.concatenate([source, output, inverting, np.asarray(trim_outputs, dtype=float)]))):
        raise ValueError("an operating point is not finite")
    order = np.argsort(source)
    low, high = order[0], order[-1]
    if not source[high] > source[low]:
        raise ValueError("operating points need two different source levels")

    # gain and feedback from the end points
    differential = (source - inverting)
    open_loop_gain = (output[high] - output[low]) / (differential[high] - differential[low])
    feedback = (inverting[high] - inverting[low]) / (output[high] - output[low])
    buffer = Buffer(open_loop_gain=float(open_loop_gain), feedback=float(feedback))
    if not closed_loop_gain(buffer) > 0:
        raise ValueError(f"closed-loop gain {closed_loop_gain(buffer)} is not positive")

    # offset from both ends, step from the two trim extremes
    buffer.offset = float(np.mean(output[[low, high]] - closed_loop_gain(buffer) * source[[low, high]]))
    zero, full = trim_outputs
    buffer.trim_step = float((full - zero) / (TRIM_CODES - 1))
    return buffer
