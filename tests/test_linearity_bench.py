"""Kirchhoff solve and inputs of the linearity bench."""

import importlib.util
import json
import pathlib
import re

import numpy as np
import pytest

from model.ladder import BITS, Ladder, dnl, solve, tap_voltages, worst_dnl, worst_inl

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "linearity"

spec = importlib.util.spec_from_file_location("linearity", ROOT / "benches" / "linearity.py")
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)


def known_ladder():
    rng = np.random.default_rng(7)
    ladder = Ladder.nominal()
    ladder.leg *= 1 + 1e-3 * rng.standard_normal(BITS)
    ladder.termination *= 1.0007
    ladder.rung_poly *= 1 + 1e-3 * rng.standard_normal(9)
    ladder.rung_metal *= 1 + 0.1 * rng.standard_normal(9)
    ladder.shunt *= 0.9994
    ladder.pmos = 7.8 + rng.uniform(-1, 1, BITS)
    ladder.nmos = 12.0 + rng.uniform(-3, 3, BITS)
    ladder.termination_nmos = 11.0
    ladder.vref = 1.1998
    return ladder


def probe_lines(ladder, codes):
    result = solve(ladder, codes)
    lines = []
    for index, code in enumerate(codes):
        lines.append(f"code {code}")
        lines.append(f"v(vref_pin) = {result.pin[index]:.15e}")
        lines.append(f"v(tap) = {result.tap[index]:.15e}")
        lines.append(f"i(vladder) = {result.input_current[index]:.15e}")
        lines.append(f"v(vs) = {1.0:.15e}")
        for k in range(BITS - 1):
            lines.append(f"v(xlad.n{k}) = {result.node[index, k]:.15e}")
        for k in range(1, 10):
            lines.append(f"v(xlad.r{k}_m) = {result.rung_middle[index, k - 1]:.15e}")
        for k in range(BITS):
            lines.append(f"v(xlad.s{k}) = {result.switch[index, k]:.15e}")
        lines.append(f"v(xlad.st) = {result.termination_switch[index]:.15e}")
    return lines


def write_probes(path, ladder, codes=linearity.CODES):
    path.write_text("\n".join(probe_lines(ladder, list(codes))) + "\n")
    return path


def run_bench(tmp_path, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    status = linearity.main(list(arguments))
    output = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M))
    return status, figures, output.err


def test_known_resistances_are_solved_back(tmp_path):
    print("solving a probe file made from the model with known resistances")
    ladder = known_ladder()
    table = linearity.read_probes(write_probes(tmp_path / "probes.txt", ladder))
    resistance, figures = linearity.solve_resistances(table)
    vref, source_resistance = linearity.fit_source(table)
    solved = linearity.ladder_from(resistance, vref, source_resistance)
    for name in ("leg", "rung_poly", "rung_metal", "pmos", "nmos"):
        assert getattr(solved, name) == pytest.approx(getattr(ladder, name), rel=1e-7), name
    assert solved.termination == pytest.approx(ladder.termination, rel=1e-7)
    assert solved.termination_nmos == pytest.approx(ladder.termination_nmos, rel=1e-7)
    assert solved.shunt == pytest.approx(ladder.shunt, rel=1e-7)
    assert vref == pytest.approx(1.1998, abs=1e-9)
    assert source_resistance == pytest.approx(2.0, rel=1e-5)
    assert figures["network_residual_ppm"] < 1e-3


def test_bench_reports_the_model(tmp_path, monkeypatch, capsys):
    print("running the bench on a synthetic probe file")
    ladder = known_ladder()
    probes = write_probes(tmp_path / "probes.txt", ladder)
    status, figures, _ = run_bench(tmp_path, monkeypatch, capsys, "--probes", str(probes))
    assert status == 0
    tap = tap_voltages(ladder)
    value, code = worst_dnl(tap)
    assert float(figures["dnl_lsb"]) == pytest.approx(abs(value), abs=1e-5)
    assert float(figures["dnl_signed_lsb"]) == pytest.approx(value, abs=1e-5)
    assert int(figures["dnl_code"]) == code
    assert float(figures["inl_lsb"]) == pytest.approx(abs(worst_inl(tap)[0]), abs=1e-5)
    assert float(figures["carry_512_dnl_lsb"]) == pytest.approx(dnl(tap)[511], abs=1e-5)
    assert float(figures["carry_512_transistor_lsb"]) == pytest.approx(dnl(tap)[511], abs=1e-5)
    assert float(figures["rn_minus_rp_ohm"]) == pytest.approx(np.mean(ladder.nmos - ladder.pmos), abs=1e-4)
    record = json.loads((tmp_path / "run" / "ladder_parameters.json").read_text())
    assert record["ladder"]["leg"] == pytest.approx(ladder.leg.tolist(), rel=1e-7)


def test_wiring_file_moves_the_carry(tmp_path, monkeypatch, capsys):
    print("adding 2 ohms of wiring to leg 9")
    ladder = known_ladder()
    probes = write_probes(tmp_path / "probes.txt", ladder)
    wiring = tmp_path / "wiring.csv"
    wiring.write_text("path,ohms\nleg9,2.0\nrung9,0.0\n")
    status, figures, _ = run_bench(tmp_path, monkeypatch, capsys, "--probes", str(probes), "--wiring", str(wiring))
    assert status == 0
    expected = dnl(tap_voltages(ladder, {"leg9": 2.0}))[511]
    assert float(figures["carry_512_dnl_lsb"]) == pytest.approx(expected, abs=1e-5)
    assert expected - dnl(tap_voltages(ladder))[511] == pytest.approx(-2.0 / 40e3 * 511.5, abs=0.003)


@pytest.mark.parametrize("text", ["leg10,1.0\n", "leg9\n", "leg9,abc\n", "leg9,-1\n", "leg9,1\nleg9,2\n", ""])
def test_bad_wiring_file_fails(tmp_path, monkeypatch, capsys, text):
    probes = write_probes(tmp_path / "probes.txt", known_ladder())
    wiring = tmp_path / "wiring.csv"
    wiring.write_text(text)
    status, figures, error = run_bench(tmp_path, monkeypatch, capsys, "--probes", str(probes), "--wiring", str(wiring))
    assert status == 1
    assert "dnl_lsb" not in figures
    assert "wiring" in error


def test_schematic_case(tmp_path, monkeypatch, capsys):
    print("solving recorded operating points of the schematic")
    status, figures, _ = run_bench(
        tmp_path, monkeypatch, capsys, "--probes", str(CASES / "schematic_tt_sample_4.txt"))
    assert status == 0
    assert float(figures["dnl_signed_lsb"]) == pytest.approx(-0.79917, abs=1e-4)
    assert int(figures["dnl_code"]) == 512
    assert float(figures["inl_signed_lsb"]) == pytest.approx(0.44476, abs=1e-4)
    assert float(figures["network_residual_ppm"]) < linearity.RESIDUAL_LIMIT_PPM
    assert float(figures["source_resistance_ohm"]) == pytest.approx(2.0, abs=1e-3)


def test_missing_probe_file_fails(tmp_path, monkeypatch, capsys):
    status, figures, error = run_bench(tmp_path, monkeypatch, capsys, "--probes", str(tmp_path / "absent.txt"))
    assert status == 1
    assert "dnl_lsb" not in figures
    assert "missing" in error


def test_empty_probe_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "probes.txt").write_text("")
    status, figures, _ = run_bench(tmp_path, monkeypatch, capsys, "--probes", str(tmp_path / "probes.txt"))
    assert status == 1
    assert "dnl_lsb" not in figures


def garble(lines, kind):
    if kind == "value":
        return [re.sub(r"= .*", "= 1.19996.7e+00", line) if "xlad.n4" in line else line for line in lines]
    if kind == "nan":
        return [re.sub(r"= .*", "= nan", line) if "xlad.s3" in line else line for line in lines]
    if kind == "missing node":
        return [line for line in lines if "xlad.r5_m" not in line]
    if kind == "truncated":
        return lines[: len(lines) - 5]
    if kind == "no code line":
        return lines[1:]
    if kind == "unknown probe":
        return [line.replace("v(xlad.n2)", "v(xlad.n2") for line in lines]
    if kind == "shifted voltage":
        return [re.sub(r"= (\S+)", lambda match: f"= {float(match.group(1)) + 1e-6:.15e}", line)
                if "xlad.n5" in line else line for line in lines]
    raise ValueError(kind)


@pytest.mark.parametrize(
    "kind", ["value", "nan", "missing node", "truncated", "no code line", "unknown probe", "shifted voltage"])
def test_garbled_probe_file_fails(tmp_path, monkeypatch, capsys, kind):
    print(f"garbling the probe file: {kind}")
    lines = garble(probe_lines(known_ladder(), list(linearity.CODES)), kind)
    (tmp_path / "probes.txt").write_text("\n".join(lines) + "\n")
    status, figures, error = run_bench(tmp_path, monkeypatch, capsys, "--probes", str(tmp_path / "probes.txt"))
    assert status == 1, error
    assert "dnl_lsb" not in figures


def test_codes_that_leave_a_switch_unseen_fail(tmp_path):
    # Code 341 turns on the NMOS of the odd legs only, and 1023 none.
    probes = write_probes(tmp_path / "probes.txt", known_ladder(), codes=[1023, 341, 0])
    with pytest.raises(linearity.BenchError):
        linearity.solve_resistances(linearity.read_probes(probes))


def test_bench_codes_see_every_switch():
    bits = (np.array(linearity.CODES)[:, None] >> np.arange(BITS)) & 1
    assert np.all(bits.sum(axis=0) >= 2)
    assert np.all((1 - bits).sum(axis=0) >= 3)


def test_deck_drives_each_code():
    print("reading the generated deck")
    text = linearity.deck_text("header.spice", "cells.spice", 1.8, 1.2, [341, 512])
    assert text.splitlines()[0] and not text.startswith("*")
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert "set num_threads=1" in text
    blocks = re.split(r"^\* code (?=\d)", text, flags=re.M)[1:]
    for block, code in zip(blocks, [341, 512]):
        levels = dict(re.findall(r"alter vc(\d) dc=(\S+)", block))
        assert [float(levels[str(k)]) > 0 for k in range(BITS)] == [bool(code >> k & 1) for k in range(BITS)]
        assert f'echo "code {code}"' in block
    for name in linearity.LADDER_NODES:
        assert f"v(xlad.{name})" in text
    assert "XDRVT 0 gpt gnt avdd vs 0 switch_driver" in text
    assert "RREF vref_src vref 2.0" in text


def test_decks_keep_their_tolerances():
    print("reading the options of both generated decks")
    ladder = linearity.deck_text("header.spice", "cells.spice", 1.8, 1.2, [341, 512])
    blocks = linearity.block_deck_text("header.spice", "cells.spice", 1.8, [0.05, 0.3, 0.55], 87.0)
    for text in (ladder, blocks):
        options = [line for line in text.splitlines() if line.startswith(".options")]
        assert len(options) == 1
        words = options[0].split()
        assert "noopiter" in words
        assert {"reltol=1e-6", "vntol=1e-9", "abstol=1e-14"} <= set(words)
    assert "klu" not in blocks


# Buffer, trim, rung metal and noise

MODEL_CASES = ROOT / "tests" / "cases" / "model"
BLOCKS = MODEL_CASES / "extracted_tt_blocks"


def copy_blocks(tmp_path, edit=None):
    folder = tmp_path / "blocks"
    folder.mkdir()
    for path in BLOCKS.iterdir():
        text = path.read_text()
        if edit and path.name in edit:
            text = edit[path.name](text)
        (folder / path.name).write_text(text)
    return folder


def scale_density(text, factor):
    rows = (line.split() for line in text.splitlines())
    return "\n".join(f"{frequency} {float(density) * factor:.12e}" for frequency, density in rows) + "\n"


def halve_density(text):
    return scale_density(text, 0.5)


def test_recorded_blocks_give_the_model(tmp_path, monkeypatch, capsys):
    print("solving recorded block runs of the extracted array at tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    status, figures, error = run_bench(
        tmp_path, monkeypatch, capsys,
        "--probes", str(MODEL_CASES / "extracted_tt_probes.txt"), "--blocks", str(BLOCKS))
    assert status == 0, error
    assert float(figures["buffer_open_loop_gain_db"]) == pytest.approx(84.913, abs=1e-3)
    assert float(figures["trim_step_lsb"]) == pytest.approx(0.3026, abs=1e-4)
    assert float(figures["rung_metal_tc1_per_k"]) == pytest.approx(3.1724e-3, rel=1e-4)
    assert float(figures["noise_lsb_rms"]) == pytest.approx(0.22587, abs=1e-5)
    assert float(figures["poly_noise_ratio"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["carry_512_metal_tc_lsb"]) == 0
    assert float(figures["dnl_vout_lsb"]) == pytest.approx(float(figures["dnl_lsb"]), abs=0.01)
    record = json.loads((tmp_path / "run" / "model_parameters.json").read_text())
    assert record["buffer"]["trim_code"] == 64
    assert record["noise"]["band_hz"] == [1.0, 100e6]
    assert (tmp_path / "run" / "ladder_parameters.json").is_file()


def test_buffer_figures_follow_the_probes(tmp_path, monkeypatch, capsys):
    # Hand-check of the recorded points: gain from the ends, step from the trim extremes
    table = linearity.read_block_probes(BLOCKS / "block_probes.txt")
    low, high = table["low"], table["high"]
    gain = (high["out"] - low["out"]) / (high["src"] - low["src"])
    step = (table["trim_high"]["out"] - table["trim_low"]["out"]) / 127
    buffer, _ = linearity.solve_blocks(table, BLOCKS, 27.0)
    assert 1 / (buffer.feedback + 1 / buffer.open_loop_gain) == pytest.approx(gain, rel=1e-9)
    assert buffer.trim_step == pytest.approx(step, rel=1e-12)
    assert 1.99 < gain < 2.0


def test_cold_corner_moves_the_metal(tmp_path, monkeypatch, capsys):
    print("the recorded runs read as if taken at -40 C")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    cold = (233.15 / 300.15) ** 0.5
    folder = copy_blocks(tmp_path, {"poly_noise.txt": lambda text: scale_density(text, cold)})
    status, figures, error = run_bench(
        tmp_path, monkeypatch, capsys,
        "--probes", str(MODEL_CASES / "extracted_tt_probes.txt"), "--blocks", str(folder))
    assert status == 0, error
    # Metal taken at -40 C sits below its 27 C value, so back at 27 C the rungs grow and the carry rises
    assert float(figures["carry_512_metal_tc_lsb"]) < -0.005


@pytest.mark.parametrize(
    "edit, message",
    [
        ({"block_probes.txt": lambda text: text.replace("point trim_high", "point trim_top")}, "points"),
        ({"block_probes.txt": lambda text: text.replace("v(xbuf.fbg) = 6.1597", "v(xbuf.fbg) = nan")}, "nan"),
        ({"block_probes.txt": lambda text: "\n".join(
            line for line in text.splitlines() if not line.startswith("v(mh)"))}, "lacks"),
        ({"block_probes.txt": lambda text: text.replace("v(out) = 1.0053", "v(out) = 1.00.53")}, "unreadable"),
        ({"poly_noise.txt": halve_density}, "thermal noise"),
        ({"buffer_noise.txt": lambda text: "\n".join(text.splitlines()[:100]) + "\n"}, "cover"),
        ({"buffer_noise.txt": lambda text: ""}, "fewer"),
    ],
)
def test_garbled_block_runs_fail(tmp_path, monkeypatch, capsys, edit, message):
    print(f"garbling the block runs: {message}")
    folder = copy_blocks(tmp_path, edit)
    status, figures, error = run_bench(
        tmp_path, monkeypatch, capsys,
        "--probes", str(MODEL_CASES / "extracted_tt_probes.txt"), "--blocks", str(folder))
    assert status == 1
    assert message in error
    assert "noise_lsb_rms" not in figures


def test_missing_block_runs_fail(tmp_path, monkeypatch, capsys):
    status, figures, error = run_bench(
        tmp_path, monkeypatch, capsys,
        "--probes", str(MODEL_CASES / "extracted_tt_probes.txt"), "--blocks", str(tmp_path / "absent"))
    assert status == 1
    assert "missing" in error


def test_block_deck_drives_each_point():
    print("reading the generated block deck")
    text = linearity.block_deck_text("header.spice", "cells.spice", 1.8, [0.05, 0.3, 0.55], 87.0)
    assert ".options sparse" in text
    assert "set num_threads=1" in text
    assert "XBUF tap out fb fbg ib_buf avdd avdd 0 buffer" in text
    assert text.count("sky130_fd_pr__res_high_po w=5.73 l=87.0000") == 8
    assert "temp=-40" in text and "temp=85" in text
    points = text.split("* noise at")[0]
    blocks = re.split(r"^\* point (?=\w)", points, flags=re.M)[1:]
    trims = {"low": 64, "middle": 64, "high": 64, "trim_low": 0, "trim_high": 127}
    for block in blocks:
        name = block.split()[0]
        levels = dict(re.findall(r"alter vt(\d) dc=(\S+)", block))
        code = sum(1 << k for k in range(7) if float(levels[str(k)]) > 0)
        assert code == trims[name], name
    assert "noise v(out) vsrc dec 20 1 1e+08" in text
