"""R-2R ladder nodal model."""

from dataclasses import dataclass, replace

import numpy as np

BITS = 10
CODES = 1 << BITS
RUNGS = 9

# Output span of 0.1 V to 1.1 V at VOUT
INL_FIRST_CODE = 86
INL_LAST_CODE = 938

# Node order of the nodal equations; ladder node k is N0..N8, and TAP is N9
PIN = 0
TAP = BITS

WIRING_PATHS = (
    [f"leg{k}" for k in range(BITS)]
    + ["legT"]
    + [f"rung{k}" for k in range(1, RUNGS + 1)]
    + ["shunt"]
)


@dataclass
class Ladder:
    leg: np.ndarray
    termination: float
    rung_poly: np.ndarray
    rung_metal: np.ndarray
    shunt: float
    pmos: np.ndarray
    nmos: np.ndarray
    termination_nmos: float
    vref: float = 1.2
    source_resistance: float = 2.0

    def __post_init__(self):
        for name in ("leg", "pmos", "nmos"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float).reshape(BITS))
        for name in ("rung_poly", "rung_metal"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float).reshape(RUNGS))

    @classmethod
    def nominal(cls, unit=20e3, metal=3.9, switch=7.8, vref=1.2, source_resistance=2.0):
        return cls(
            leg=np.full(BITS, 2 * unit),
            termination=2 * unit,
            rung_poly=np.full(RUNGS, unit),
            rung_metal=np.full(RUNGS, metal),
            shunt=unit,
            pmos=np.full(BITS, switch),
            nmos=np.full(BITS, switch),
            termination_nmos=switch,
            vref=vref,
            source_resistance=source_resistance,
        )

    @classmethod
    def ideal(cls, unit=20e3, vref=1.2):
        return cls.nominal(unit=unit, metal=0.0, switch=0.0, vref=vref, source_resistance=0.0)

    def as_dict(self):
        return {
            "leg": self.leg.tolist(),
            "termination": float(self.termination),
            "rung_poly": self.rung_poly.tolist(),
            "rung_metal": self.rung_metal.tolist(),
            "shunt": float(self.shunt),
            "pmos": self.pmos.tolist(),
            "nmos": self.nmos.tolist(),
            "termination_nmos": float(self.termination_nmos),
            "vref": float(self.vref),
            "source_resistance": float(self.source_resistance),
        }

    @classmethod
    def from_dict(cls, values):
        return cls(**values)


def with_wiring(ladder, wiring=None):
    """Ladder with wiring resistance added in series with each leg, rung and the shunt."""
    if not wiring:
        return ladder
    unknown = sorted(set(wiring) - set(WIRING_PATHS))
    if unknown:
        raise ValueError(f"unknown wiring paths: {', '.join(unknown)}")
    leg = ladder.leg + np.array([wiring.get(f"leg{k}", 0.0) for k in range(BITS)])
    metal = ladder.rung_metal + np.array([wiring.get(f"rung{k}", 0.0) for k in range(1, RUNGS + 1)])
    return replace(
        ladder,
        leg=leg,
        termination=ladder.termination + wiring.get("legT", 0.0),
        rung_metal=metal,
        shunt=ladder.shunt + wiring.get("shunt", 0.0),
    )


def code_bits(codes=None):
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    return (codes[:, None] >> np.arange(BITS)) & 1 == 1


# Branch resistances


def leg_error(ladder):
    """Each leg's relative error against two mean rung units."""
    return ladder.leg / (2 * np.mean(ladder.rung_poly)) - 1


def switch_resistance(ladder, bits):
    """Switch in series with each leg for every code: the PMOS when the bit is set, else the NMOS."""
    return np.where(bits, ladder.pmos, ladder.nmos)


def switch_imbalance(ladder):
    """Residual Rn - Rp of each leg, left by the replica loop."""
    return ladder.nmos - ladder.pmos


def leg_path(ladder, bits):
    """Leg k from its switch's supply to node Nk."""
    return ladder.leg + switch_resistance(ladder, bits)


def termination_path(ladder):
    return ladder.termination + ladder.termination_nmos


def rung(ladder):
    """Rung k from N(k-1) to Nk, poly then metal."""
    return ladder.rung_poly + ladder.rung_metal


# Nodal equations


def stamp(matrix, a, b, conductance):
    """Conductance between nodes a and b; b None is ground."""
    matrix[..., a, a] += conductance
    if b is not None:
        matrix[..., b, b] += conductance
        matrix[..., a, b] -= conductance
        matrix[..., b, a] -= conductance


def nodal_system(ladder, bits):
    """G v = i over the pin and N0..N9 for every code; N9 is TAP."""
    count = len(bits)
    matrix = np.zeros((count, BITS + 1, BITS + 1))
    current = np.zeros((count, BITS + 1))

    # rungs and the two grounded branches
    for k, resistance in enumerate(rung(ladder), start=1):
        stamp(matrix, k, k + 1, 1 / resistance)
    stamp(matrix, 1, None, 1 / termination_path(ladder))
    stamp(matrix, TAP, None, 1 / ladder.shunt)

    # legs, to the pin when the bit is set and to ground when it is clear
    leg = 1 / leg_path(ladder, bits)
    for k in range(BITS):
        stamp(matrix, k + 1, PIN, np.where(bits[:, k], leg[:, k], 0.0))
        stamp(matrix, k + 1, None, np.where(bits[:, k], 0.0, leg[:, k]))

    # reference behind its source resistance; with none the pin is held at VREF
    if ladder.source_resistance > 0:
        stamp(matrix, PIN, None, 1 / ladder.source_resistance)
        current[:, PIN] = ladder.vref / ladder.source_resistance
    else:
        matrix[:, PIN, :] = 0.0
        matrix[:, PIN, PIN] = 1.0
        current[:, PIN] = ladder.vref
    return matrix, current


@dataclass
class Solution:
    codes: np.ndarray
    pin: np.ndarray
    node: np.ndarray
    switch: np.ndarray
    termination_switch: np.ndarray
    rung_middle: np.ndarray
    input_current: np.ndarray

    @property
    def tap(self):
        return self.node[:, BITS - 1]


def solve(ladder, codes=None):
    """Node voltages of every code, with the switch nodes and rung middles from the branch currents."""
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    bits = code_bits(codes)
    matrix, current = nodal_system(ladder, bits)
    voltage = np.linalg.solve(matrix, current[..., None])[..., 0]
    pin = voltage[:, PIN]
    node = voltage[:, 1:]

    # switch nodes from each leg's current
    supply = np.where(bits, pin[:, None], 0.0)
    leg_current = (supply - node) / leg_path(ladder, bits)
    switch = np.where(bits, pin[:, None] - leg_current * ladder.pmos, -leg_current * ladder.nmos)
    termination_current = node[:, 0] / termination_path(ladder)
    termination_switch = termination_current * ladder.termination_nmos

    # rung middles between poly and metal
    left = node[:, :RUNGS]
    rung_current = (left - node[:, 1:]) / rung(ladder)
    rung_middle = left - rung_current * ladder.rung_poly

    input_current = np.sum(np.where(bits, leg_current, 0.0), axis=1)
    return Solution(codes, pin, node, switch, termination_switch, rung_middle, input_current)


def tap_voltages(ladder, wiring=None):
    return solve(with_wiring(ladder, wiring)).tap


def vref_drop(ladder, codes=None):
    """Drop across the reference's source resistance with each code's input current."""
    return ladder.source_resistance * solve(ladder, codes).input_current


def tap_resistance(ladder, code=CODES // 2):
    """Thevenin resistance of the ladder at TAP, shunt included, for one code."""
    matrix, _ = nodal_system(ladder, code_bits([code]))
    return float(np.linalg.inv(matrix[0])[TAP, TAP])


# Linearity


def dnl(tap):
    """DNL of each transition c-1 to c, c = 1..1023."""
    # LSB: average step from code 0 to code 1023
    lsb = (tap[-1] - tap[0]) / (len(tap) - 1)
    return np.diff(tap) / lsb - 1


def inl(tap, first=INL_FIRST_CODE, last=INL_LAST_CODE):
    """INL of codes first..last against the line through both ends."""
    # LSB: endpoint fit over the output span
    lsb = (tap[last] - tap[first]) / (last - first)
    codes = np.arange(first, last + 1)
    return (tap[first:last + 1] - tap[first]) / lsb - (codes - first)


def worst(values, first_code):
    """Largest magnitude, signed, and the code it belongs to."""
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), first_code + index


def worst_dnl(tap):
    return worst(dnl(tap), 1)


def worst_inl(tap):
    return worst(inl(tap), INL_FIRST_CODE)
