"""Ladder linearity from operating points and the nodal model."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ladder import (  # noqa: E402
    BITS,
    RUNGS,
    WIRING_PATHS,
    Ladder,
    code_bits,
    dnl,
    solve,
    with_wiring,
    worst,
    worst_dnl,
    worst_inl,
)

# Every leg is seen with its PMOS on and with its NMOS on, each at least twice
CODES = (0, 1023, 341, 682, 511, 512)

LADDER_NODES = (
    [f"n{k}" for k in range(BITS - 1)]
    + [f"r{k}_m" for k in range(1, RUNGS + 1)]
    + [f"s{k}" for k in range(BITS)]
    + ["st"]
)
PROBES = ["vref", "tap"] + LADDER_NODES
SOURCE_RESISTANCE = 2.0
UNIT = 20e3
SWITCH = 7.8
METAL = 3.9

# Solve gates, in ppm of a nominal leg current and in LSB of the tap
RESIDUAL_LIMIT_PPM = 0.01
TAP_ERROR_LIMIT_LSB = 0.005

PROBE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
CODE_LINE = re.compile(r"^code (\d+)$")


class BenchError(Exception):
    pass


# Deck


def deck_text(header, netlist, vdd, vref, codes):
    lines = [
        "dac10 ladder linearity operating points",
        f".include {header}",
        f".include {netlist}",
        "* Tighter tolerances lose the operating point at -40 C, and these resolve 1e-5 LSB.",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-14",
        "",
        "* supplies and reference",
        f"VAVDD avdd 0 {vdd}",
        f"VREFSRC vref_src 0 {vref}",
        f"RREF vref_src vref {SOURCE_RESISTANCE}",
        "VLADDER vref vref_pin 0",
        "IBIAS avdd ibias 5u",
        "",
        "* bias, with the branches of the buffer and trim DAC returned to AVDD",
        "XBIAS ibias avdd ib_ota avdd avdd 0 bias",
        "",
        "* replica loop",
        "XREP vref vs 0 m half vs_replica",
        "XOTA m half vs ib_ota avdd 0 vs_ota",
        "",
        "* code inputs through 1 kOhm",
    ]
    for k in range(BITS):
        lines.append(f"VC{k} c{k}_src 0 0")
        lines.append(f"RC{k} c{k}_src c{k} 1k")
    lines += ["", "* drivers, the termination's held low"]
    for k in range(BITS):
        lines.append(f"XDRV{k} c{k} gp{k} gn{k} avdd vs 0 switch_driver")
    lines.append("XDRVT 0 gpt gnt avdd vs 0 switch_driver")
    gates_p = " ".join(f"gp{k}" for k in range(BITS))
    gates_n = " ".join(f"gn{k}" for k in range(BITS))
    lines += [
        "",
        "* ladder",
        f"XLAD vref_pin 0 tap {gates_p} gpt {gates_n} gnt ladder_array",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
    ]
    vectors = " ".join(
        ["v(vref_pin)", "v(tap)", "i(vladder)", "v(vs)"] + [f"v(xlad.{node})" for node in LADDER_NODES]
    )
    redirect = ">"
    for code in codes:
        lines.append(f"* code {code}")
        for k in range(BITS):
            level = vdd if code >> k & 1 else 0
            lines.append(f"alter vc{k} dc={level}")
        lines.append("op")
        lines.append(f'echo "code {code}" {redirect} probes.txt')
        lines.append(f"print {vectors} >> probes.txt")
        redirect = ">>"
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(directory, codes):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    deck = directory / "linearity.sp"
    deck.write_text(deck_text(header, netlist, vdd, vref, codes))
    probes = directory / "probes.txt"
    if probes.exists():
        probes.unlink()
    log = directory / "linearity.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    # A failed operating point falls back to a transient one, which is not trusted here
    for pattern in ("error", "singular matrix", "timestep too small", "iteration limit", "no convergence",
                    "transient op"):
        if pattern in text.lower():
            line = next(item for item in text.splitlines() if pattern in item.lower())
            raise BenchError(f"ngspice reported '{line.strip()}', see {log}")
    return probes


# Probe file


def probe_name(vector):
    """v(xlad.n0) is n0, v(tap) is tap, v(vref_pin) is vref, i(vladder) is current."""
    match = re.fullmatch(r"([vi])\((.+)\)", vector.lower())
    if not match:
        raise BenchError(f"unknown probe {vector}")
    kind, name = match.groups()
    if kind == "i":
        if name != "vladder":
            raise BenchError(f"unknown current probe {vector}")
        return "current"
    name = name.split(".")[-1]
    return "vref" if name == "vref_pin" else name


def read_probes(path):
    """Node voltages and the ladder's input current of each code."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"probe file {path} is missing")
    table = {}
    code = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        header = CODE_LINE.match(line.strip())
        if header:
            code = int(header.group(1))
            if code in table:
                raise BenchError(f"{path}:{number}: code {code} appears twice")
            table[code] = {}
            continue
        match = PROBE_LINE.match(line)
        if not match or code is None:
            raise BenchError(f"{path}:{number}: unreadable line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable value '{match.group(2)}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: value {value}")
        table[code][probe_name(match.group(1))] = value
    if not table:
        raise BenchError(f"probe file {path} holds no code")
    for code, values in table.items():
        missing = [name for name in PROBES + ["current"] if name not in values]
        if missing:
            raise BenchError(f"{path}: code {code} lacks {', '.join(missing)}")
        if not 0 <= code < 1 << BITS:
            raise BenchError(f"{path}: code {code} out of range")
    return table


# Kirchhoff solve

# Resistors of the ladder: name, node a, node b, nominal ohms
RESISTORS = (
    [(f"leg{k}", f"s{k}", f"n{k}" if k < BITS - 1 else "tap", 2 * UNIT) for k in range(BITS)]
    + [("legT", "st", "n0", 2 * UNIT)]
    + [(f"poly{k}", f"n{k - 1}", f"r{k}_m", UNIT) for k in range(1, RUNGS + 1)]
    + [(f"metal{k}", f"r{k}_m", f"n{k}" if k < RUNGS else "tap", METAL) for k in range(1, RUNGS + 1)]
    + [("shunt", "tap", "0", UNIT)]
)
NETWORK_NODES = ["tap"] + [f"n{k}" for k in range(BITS - 1)] + [f"r{k}_m" for k in range(1, RUNGS + 1)]
REFERENCE = "shunt"

# Leg current in ppm of this
NOMINAL_CURRENT = 1.2 / (3 * UNIT)


def network_system(table):
    """KCL at every node between the legs, rungs and shunt, for each code.

    The unknowns are each resistor's conductance times its nominal resistance,
    and the shunt's is held at one: KCL of resistors alone fixes only ratios.
    Rows are in units of a nominal leg current.
    """
    rows = []
    for code, values in sorted(table.items()):
        voltage = dict(values, **{"0": 0.0})
        for node in NETWORK_NODES:
            row = np.zeros(len(RESISTORS))
            for index, (_, a, b, nominal) in enumerate(RESISTORS):
                current = (voltage[a] - voltage[b]) / nominal / NOMINAL_CURRENT
                if a == node:
                    row[index] += current
                elif b == node:
                    row[index] -= current
            rows.append(row)
    return np.array(rows)


def solve_network(table):
    """Resistor ratios from KCL, then the scale from the current into the VREF pin."""
    matrix = network_system(table)
    reference = [name for name, *_rest in RESISTORS].index(REFERENCE)
    free = [index for index in range(len(RESISTORS)) if index != reference]
    ratio, _, rank, _ = np.linalg.lstsq(matrix[:, free], -matrix[:, reference], rcond=None)
    if rank < len(free):
        raise BenchError(f"the probed codes fix only {rank} of {len(free)} resistor ratios")
    normalised = np.insert(ratio, reference, 1.0)
    if np.any(normalised <= 0):
        raise BenchError("the solve gave a resistance that is not positive")
    residual_ppm = 1e6 * float(np.sqrt(np.mean((matrix @ normalised) ** 2)))

    # leg currents at unit scale, and the scale that makes the on legs draw the pin's current
    codes = sorted(table)
    leg_current = np.array([leg_currents(table[code], normalised) for code in codes])
    bits = code_bits(codes)
    drawn = np.sum(np.where(bits, leg_current[:, :BITS], 0.0), axis=1)
    measured = np.array([table[code]["current"] for code in codes])
    if np.ptp(drawn) <= 0:
        raise BenchError("no probed code draws current from VREF")
    scale, leakage = np.polyfit(drawn, measured, 1)
    scale_residual = measured - (scale * drawn + leakage)
    scale_residual_ppm = 1e6 * float(np.sqrt(np.mean(scale_residual**2))) / NOMINAL_CURRENT
    resistance = {name: nominal / (scale * value) for (name, _, _, nominal), value in zip(RESISTORS, normalised)}
    currents = {code: scale * row for code, row in zip(codes, leg_current)}
    return resistance, currents, {
        "network_residual_ppm": residual_ppm,
        "scale_residual_ppm": scale_residual_ppm,
        "vref_leakage_na": 1e9 * float(leakage),
    }


def leg_currents(values, normalised):
    """Current from each switch node into its ladder node, legs 0 to 9 then the termination."""
    conductance = {name: value / nominal for (name, _, _, nominal), value in zip(RESISTORS, normalised)}
    legs = [(values[a] - values[b]) * conductance[name] for name, a, b, _ in RESISTORS[:BITS + 1]]
    return np.array(legs)


def solve_switches(table, currents):
    """On-resistance of each switch, a least-squares fit of its drop to its leg's current."""
    codes = sorted(table)
    bits = code_bits(codes)
    resistance, spread = {}, {}
    for k in range(BITS + 1):
        for name, on in ((f"pmos{k}", True), (f"nmos{k}", False)):
            if k == BITS:
                if on:
                    continue
                name, node, selected = "nmosT", "st", np.ones(len(codes), dtype=bool)
            else:
                node, selected = f"s{k}", bits[:, k] == on
            drop, current = [], []
            for code in np.array(codes)[selected]:
                values = table[code]
                if on:
                    drop.append(values["vref"] - values[node])
                    current.append(currents[code][k])
                else:
                    drop.append(values[node])
                    current.append(-currents[code][k])
            drop, current = np.array(drop), np.array(current)
            if not np.any(current > 0.1 * NOMINAL_CURRENT):
                raise BenchError(f"no probed code passes a leg current through {name}")
            resistance[name] = float(np.sum(drop * current) / np.sum(current**2))
            useful = current > 0.1 * NOMINAL_CURRENT
            chord = drop[useful] / current[useful]
            spread[name] = float(np.ptp(chord))
    return resistance, spread


def solve_resistances(table):
    """Every resistor and switch of the ladder, with the fit's figures of merit."""
    resistance, currents, figures = solve_network(table)
    switches, spread = solve_switches(table, currents)
    resistance.update(switches)
    figures["switch_spread_ohm"] = max(spread.values())
    return resistance, figures


def fit_source(table):
    """VREF behind its source resistance, from the pin voltage against the ladder's current."""
    current = np.array([values["current"] for values in table.values()])
    pin = np.array([values["vref"] for values in table.values()])
    if np.ptp(current) <= 0:
        raise BenchError("the probed codes draw one current from VREF, so its source resistance is unknown")
    slope, vref = np.polyfit(current, pin, 1)
    return float(vref), float(-slope)


def ladder_from(resistance, vref, source_resistance):
    return Ladder(
        leg=[resistance[f"leg{k}"] for k in range(BITS)],
        termination=resistance["legT"],
        rung_poly=[resistance[f"poly{k}"] for k in range(1, RUNGS + 1)],
        rung_metal=[resistance[f"metal{k}"] for k in range(1, RUNGS + 1)],
        shunt=resistance["shunt"],
        pmos=[resistance[f"pmos{k}"] for k in range(BITS)],
        nmos=[resistance[f"nmos{k}"] for k in range(BITS)],
        termination_nmos=resistance["nmosT"],
        vref=vref,
        source_resistance=source_resistance,
    )


def tap_error_lsb(ladder, table):
    """Model against the probed TAP at the simulated codes, in LSB of the tap."""
    codes = sorted(table)
    model = solve(ladder, codes).tap
    probed = np.array([table[code]["tap"] for code in codes])
    return float(np.max(np.abs(model - probed)) / (ladder.vref / 2048))


# Wiring


def read_wiring(path):
    """Series wiring resistance of each path, from a CSV of path,ohms."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"wiring file {path} is missing")
    wiring = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = [item.strip() for item in line.split(",")]
        if not line.strip() or (number == 1 and fields == ["path", "ohms"]):
            continue
        if len(fields) != 2 or fields[0] not in WIRING_PATHS:
            raise BenchError(f"{path}:{number}: unreadable line '{line.strip()}'")
        try:
            ohms = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable resistance '{fields[1]}'") from None
        if not math.isfinite(ohms) or ohms < 0:
            raise BenchError(f"{path}:{number}: resistance {ohms}")
        if fields[0] in wiring:
            raise BenchError(f"{path}:{number}: {fields[0]} appears twice")
        wiring[fields[0]] = ohms
    if not wiring:
        raise BenchError(f"wiring file {path} holds no path")
    return wiring


# Report


def report(table, directory, wiring=None):
    resistance, figures = solve_resistances(table)
    vref, source_resistance = fit_source(table)
    ladder = ladder_from(resistance, vref, source_resistance)
    figures["fit_tap_error_lsb"] = tap_error_lsb(ladder, table)
    print(f"solved {len(resistance)} resistances from {len(table)} codes")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"source_resistance_ohm = {source_resistance:.5g}")
    if figures["network_residual_ppm"] > RESIDUAL_LIMIT_PPM or figures["fit_tap_error_lsb"] > TAP_ERROR_LIMIT_LSB:
        raise BenchError(
            f"the solve does not fit the probes ({figures['network_residual_ppm']:.3g} ppm, "
            f"{figures['fit_tap_error_lsb']:.3g} LSB of the tap)"
        )

    # all codes on the model
    tap = solve(with_wiring(ladder, wiring)).tap
    dnl_value, dnl_code = worst_dnl(tap)
    inl_value, inl_code = worst_inl(tap)
    carry = dnl(tap)[511]
    low_value, low_code = worst(dnl(tap)[:511], 1)
    high_value, high_code = worst(dnl(tap)[511:], 512)
    print(f"worst DNL {dnl_value:+.4f} LSB at code {dnl_code}, worst INL {inl_value:+.4f} LSB at code {inl_code}")
    print(f"worst DNL below the major carry {low_value:+.4f} LSB at {low_code}, above it {high_value:+.4f} LSB at {high_code}")
    print(f"dnl_lsb = {abs(dnl_value):.5f}")
    print(f"inl_lsb = {abs(inl_value):.5f}")
    print(f"dnl_signed_lsb = {dnl_value:.5f}")
    print(f"dnl_code = {dnl_code}")
    print(f"inl_signed_lsb = {inl_value:.5f}")
    print(f"inl_code = {inl_code}")
    print(f"carry_512_dnl_lsb = {carry:.5f}")
    if wiring:
        # Extraction is capacitance-only, so only the model sees the wiring
        bare = dnl(solve(ladder).tap)[511]
        print(f"carry_512_wiring_shift_lsb = {carry - bare:.5f}")
    if {0, 511, 512, 1023} <= set(table):
        lsb = (table[1023]["tap"] - table[0]["tap"]) / 1023
        print(f"carry_512_transistor_lsb = {(table[512]['tap'] - table[511]['tap']) / lsb - 1:.5f}")
    print(f"rn_minus_rp_ohm = {np.mean(ladder.nmos - ladder.pmos):.4f}")
    print(f"rp_mean_ohm = {np.mean(ladder.pmos):.4f}")
    print(f"unit_mean_ohm = {np.mean(ladder.rung_poly):.2f}")

    # parameters for later runs
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "seed": os.environ.get("SIGNOFF_SEED"),
        "codes": sorted(table),
        "fit": figures,
        "wiring": wiring or {},
        "ladder": ladder.as_dict(),
    }
    (directory / "ladder_parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    return ladder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ladder DNL and INL from operating points and the nodal model")
    parser.add_argument("--wiring", help="CSV of path,ohms added in series before the 1024-code solve")
    parser.add_argument("--probes", help="solve from a probe file already written, without simulating")
    args = parser.parse_args(argv)
    try:
        directory = Path(os.environ.get("SIGNOFF_DIR", "."))
        directory.mkdir(parents=True, exist_ok=True)
        wiring = read_wiring(args.wiring) if args.wiring else None
        if args.probes:
            probes = Path(args.probes)
        else:
            print(f"simulating codes {', '.join(map(str, CODES))} at {os.environ.get('SIGNOFF_CORNER')}, "
                  f"sample {os.environ.get('SIGNOFF_SEED')}")
            start = time.process_time()
            wall = time.time()
            probes = simulate(directory, CODES)
            child = os.times()
            print(f"simulated in {time.time() - wall:.1f} s, "
                  f"{child.children_user + child.children_system + time.process_time() - start:.1f} CPU-seconds")
        table = read_probes(probes)
        if not args.probes:
            if sorted(table) != sorted(CODES):
                raise BenchError(f"{probes} holds codes {sorted(table)}, not {sorted(CODES)}")
            print(f"vs_v = {table[CODES[1]].get('vs', float('nan')):.5f}")
        report(table, directory, wiring)
    except (BenchError, KeyError, OSError) as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
