"""Sequencer testbenches in Icarus."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(testbench, figure, tmp_path):
    print(f"running {testbench}")
    return subprocess.run(
        ["bash", str(ROOT / "scripts" / "logic_sim.sh"), testbench, figure],
        env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True, text=True, check=False)


def figure_value(result, figure):
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{figure} = ")]
    assert len(lines) == 1, result.stdout + result.stderr
    return int(lines[0].split("=")[1])


def test_sequencer_bench(tmp_path):
    result = run_bench("dac_logic_tb", "failures", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure_value(result, "failures") == 0


def test_reset_bench(tmp_path):
    result = run_bench("dac_logic_reset_tb", "unknown_outputs", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure_value(result, "unknown_outputs") == 0


def test_missing_testbench_fails(tmp_path):
    result = run_bench("no_such_tb", "failures", tmp_path)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_wrong_figure_fails(tmp_path):
    result = run_bench("dac_logic_tb", "unknown_outputs", tmp_path)
    assert result.returncode != 0
