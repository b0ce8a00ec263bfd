"""Supply rail networks in the ladder model and the linearity bench's rail table."""

import importlib.util
import pathlib

import numpy as np
import pytest

from model.ladder import BITS, Ladder, dnl, inl, rail_edge_key, rail_path, solve, with_wiring

ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("linearity", ROOT / "benches" / "linearity.py")
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

LSB = 1.2 / 2048
LEGS = [f"leg{k}" for k in range(BITS)]


def uneven_ladder():
    rng = np.random.default_rng(11)
    ladder = Ladder.nominal()
    ladder.leg *= 1 + 1e-3 * rng.standard_normal(BITS)
    ladder.pmos = 7.8 + rng.uniform(-1, 1, BITS)
    ladder.nmos = 7.8 + rng.uniform(-1, 1, BITS)
    return ladder


def private_rails(vref_ohms, vss_ohms, termination_ohms, shunt_ohms):
    rails = {rail_edge_key("vref", "pin", leg): ohms for leg, ohms in zip(LEGS, vref_ohms)}
    rails.update({rail_edge_key("vss", "pin", leg): ohms for leg, ohms in zip(LEGS, vss_ohms)})
    rails[rail_edge_key("vss", "pin", "legT")] = termination_ohms
    rails[rail_edge_key("vss", "pin", "shunt")] = shunt_ohms
    return rails


def test_private_rails_add_to_their_switches():
    print("a rail edge of its own for every branch is a series resistance")
    ladder = uneven_ladder()
    vref_ohms = np.linspace(0.1, 0.4, BITS)
    vss_ohms = np.linspace(0.45, 0.05, BITS)
    railed = solve(with_wiring(ladder, private_rails(vref_ohms, vss_ohms, 0.3, 0.2)))

    series = uneven_ladder()
    series.pmos = series.pmos + vref_ohms
    series.nmos = series.nmos + vss_ohms
    series.termination_nmos += 0.3
    series.shunt += 0.2
    expected = solve(series)
    assert np.max(np.abs(railed.tap - expected.tap)) / LSB < 1e-9
    assert np.max(np.abs(railed.pin - expected.pin)) < 1e-12
    assert np.max(np.abs(railed.switch - expected.switch)) < 1e-12


def test_shared_vref_edge_is_a_source_resistance():
    print("one VREF edge shared by every leg acts as the reference's own resistance")
    ladder = uneven_ladder()
    ladder.source_resistance = 0.0
    rails = {rail_edge_key("vref", "pin", "bus"): 1.5}
    rails.update({rail_edge_key("vref", "bus", leg): 1e-4 for leg in LEGS})
    railed = solve(with_wiring(ladder, rails)).tap

    behind = uneven_ladder()
    behind.source_resistance = 1.5
    assert np.max(np.abs(railed - solve(behind).tap)) / LSB < 1e-4


def test_shared_ground_moves_the_carry():
    print("leg 9 and the termination on a shared VSS edge, the others private")
    ladder = Ladder.nominal()
    private = private_rails(np.full(BITS, 0.2), np.full(BITS, 0.2), 0.2, 0.2)
    shared = dict(private)
    for leg in ("leg9", "legT"):
        del shared[rail_edge_key("vss", "pin", leg)]
        shared[rail_edge_key("vss", "common", leg)] = 0.1
    shared[rail_edge_key("vss", "pin", "common")] = 0.1
    assert rail_path(shared, "vss", "leg9") == pytest.approx(0.2)

    # the same path resistance, but at code 511 the termination's current now lifts leg 9's ground
    apart = dnl(solve(with_wiring(ladder, private)).tap)[511]
    together = dnl(solve(with_wiring(ladder, shared)).tap)[511]
    assert together != pytest.approx(apart, abs=1e-6)
    assert abs(together - apart) < 0.01


def test_rail_path_row_must_match_its_network():
    ladder = Ladder.nominal()
    rails = private_rails(np.full(BITS, 0.2), np.full(BITS, 0.3), 0.3, 0.3)
    with_wiring(ladder, {**rails, "vss_rail_leg4": 0.3})
    with pytest.raises(ValueError, match="vss_rail_leg4"):
        with_wiring(ladder, {**rails, "vss_rail_leg4": 0.35})
    with pytest.raises(ValueError, match="without their rail network"):
        with_wiring(ladder, {"vref_rail_leg0": 0.2})


def test_broken_networks_fail():
    looped = {rail_edge_key("vss", "pin", "a"): 0.1, rail_edge_key("vss", "b", "a"): 0.1}
    with pytest.raises(ValueError, match="two feeds"):
        rail_path(looped, "vss", "a")
    with pytest.raises(ValueError, match="no path"):
        rail_path({rail_edge_key("vss", "b", "leg0"): 0.1}, "vss", "leg0")
    with pytest.raises(ValueError):
        with_wiring(Ladder.nominal(), {rail_edge_key("vss", "pin", "leg0"): 0.0})


def test_rail_shift_is_printed(capsys):
    ladder = Ladder.nominal()
    rails = private_rails(np.full(BITS, 0.2), np.linspace(0.1, 0.5, BITS), 0.3, 0.3)
    tap = solve(with_wiring(ladder, rails)).tap
    linearity.print_rail_shift(ladder, rails, tap)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    bare = solve(ladder).tap
    assert float(printed["carry_512_rail_shift_lsb"]) == pytest.approx(dnl(tap)[511] - dnl(bare)[511], abs=1e-5)
    assert float(printed["inl_rail_shift_lsb"]) == pytest.approx(np.max(np.abs(inl(tap) - inl(bare))), abs=1e-5)


def test_rail_table_reads(tmp_path):
    table = tmp_path / "rails.csv"
    table.write_text("rail,from,to,ohms\nvref,pin,plate_leg8,0.0345\nvref,plate_leg8,leg8,0.13\n")
    rails = linearity.read_rails(table)
    assert rails == {"vref:pin>plate_leg8": 0.0345, "vref:plate_leg8>leg8": 0.13}


@pytest.mark.parametrize("text", [
    "rail,from,to,ohms\n",
    "rail,from,to,ohms\nvdd,pin,leg0,0.1\n",
    "rail,from,to,ohms\nvref,pin,leg0\n",
    "rail,from,to,ohms\nvref,pin,leg 0,0.1\n",
    "rail,from,to,ohms\nvref,pin,leg0,ohm\n",
    "rail,from,to,ohms\nvref,pin,leg0,-0.1\n",
    "rail,from,to,ohms\nvref,pin,leg0,0.1\nvref,pin,leg0,0.2\n",
])
def test_garbled_rail_table_fails(tmp_path, text):
    table = tmp_path / "rails.csv"
    table.write_text(text)
    with pytest.raises(linearity.BenchError):
        linearity.read_rails(table)


def test_missing_rail_table_fails(tmp_path):
    with pytest.raises(linearity.BenchError, match="missing"):
        linearity.read_rails(tmp_path / "absent.csv")


def test_rail_rows_need_their_network(tmp_path):
    wiring = tmp_path / "wiring.csv"
    wiring.write_text("path,ohms\nleg0,3.4\nvss_rail_leg0,0.3\n")
    with pytest.raises(linearity.BenchError, match="network file"):
        linearity.read_model_wiring(wiring)
    with pytest.raises(linearity.BenchError, match="needs its wiring"):
        linearity.read_model_wiring(None, tmp_path / "rails.csv")
    rails = tmp_path / "rails.csv"
    rails.write_text("rail,from,to,ohms\nvss,pin,leg0,0.3\n")
    assert linearity.read_model_wiring(wiring, rails) == {"leg0": 3.4, "vss_rail_leg0": 0.3, "vss:pin>leg0": 0.3}
