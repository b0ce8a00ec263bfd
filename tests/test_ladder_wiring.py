"""Wiring check of the ladder array layout script."""

import csv
import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "ladder_array.tcl"
PATHS = [f"leg{bit}" for bit in range(10)] + ["legT"] + [f"rung{k}" for k in range(1, 10)] + ["shunt"]
LEGS = [f"leg{bit}" for bit in range(10)] + ["legT"]
RAIL_PATHS = [f"vref_rail_{leg}" for leg in LEGS] + [f"vss_rail_{leg}" for leg in LEGS] + ["vss_rail_shunt"]
DRAIN_PATHS = [f"nmos_drain_{leg}" for leg in LEGS]


def run_layout(tmp_path, script_text):
    script = tmp_path / "ladder_array.tcl"
    script.write_text(script_text)
    # The scripts source their helpers from layout/lib under the working folder
    shutil.copytree(ROOT / "layout" / "lib", tmp_path / "layout" / "lib", dirs_exist_ok=True)
    magicrc = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert magicrc.is_file(), f"{magicrc}: no Magic start-up file"
    print(f"drawing the array in {tmp_path}")
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
        cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, check=False,
        timeout=300)


def read_wiring(tmp_path):
    with open(tmp_path / "build" / "layout" / "ladder_wiring.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    return {row["path"]: float(row["ohms"]) for row in rows}, [row["path"] for row in rows]


def test_drawn_array_passes(tmp_path):
    result = run_layout(tmp_path, SCRIPT.read_text())
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert "wiring check passed" in result.stdout
    assert (tmp_path / "build" / "layout" / "ladder_array.gds").stat().st_size > 0
    wiring, order = read_wiring(tmp_path)
    assert order == PATHS + RAIL_PATHS + DRAIN_PATHS
    for path in RAIL_PATHS:
        assert 0.05 < wiring[path] <= 0.5, path
    for k in range(1, 10):
        assert abs(wiring[f"rung{k}"] - wiring[f"leg{k}"] / 2) <= 1.0
    # a leg is two units in series and a rung one, so a leg is near twice a rung
    for k in range(1, 10):
        assert 1.5 < wiring[f"leg{k}"] / wiring[f"rung{k}"] < 2.5


def test_narrow_node_bus_fails(tmp_path):
    # a bus of the least metal5 width on N8 puts about 1.4 ohm more into rung 8
    text = SCRIPT.read_text().replace("dict set bus_width N8 8.0", "dict set bus_width N8 1.6")
    assert text != SCRIPT.read_text()
    result = run_layout(tmp_path, text)
    assert result.returncode != 0
    assert "rung8" in result.stdout and "FAIL" in result.stdout
    assert not (tmp_path / "build" / "layout" / "ladder_array.gds").exists()


def test_incomplete_floorplan_writes_nothing(tmp_path):
    # Magic leaves its exit status at zero on a Tcl error, so the missing GDS is the sign
    text = SCRIPT.read_text().replace(" leg4.A leg4.B\n", " leg4.A\n", 1)
    assert text != SCRIPT.read_text()
    result = run_layout(tmp_path, text)
    assert "expected 47" in result.stdout + result.stderr
    assert not (tmp_path / "build" / "layout" / "ladder_array.gds").exists()
    assert not (tmp_path / "build" / "layout" / "ladder_wiring.csv").exists()


def read_rails(tmp_path):
    with open(tmp_path / "build" / "layout" / "ladder_rails.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def test_rail_paths_follow_their_networks(tmp_path):
    result = run_layout(tmp_path, SCRIPT.read_text())
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    wiring, _ = read_wiring(tmp_path)
    edges = read_rails(tmp_path)
    feed = {(row["rail"], row["to"]): (row["from"], float(row["ohms"])) for row in edges}
    assert len(feed) == len(edges), "a rail node has two feeds"
    print("walking every rail path back to its pin")
    for path in RAIL_PATHS:
        rail, branch = path.split("_rail_")
        total, node = 0.0, branch
        while node != "pin":
            node, ohms = feed[(rail, node)]
            total += ohms
        assert abs(total - wiring[path]) < 1e-3, path

    # the legs nearest the pins share the least plate with the others
    plate = {row["to"]: float(row["ohms"]) for row in edges if row["rail"] == "vref" and row["from"] == "pin"}
    assert set(plate) == {"plate_leg8", "plate_leg7"}


def test_pin_at_the_end_fails(tmp_path):
    # fed from one end, as the first draw's rail was, the far legs see more than 0.5 ohm of plate
    text = SCRIPT.read_text().replace("set pin_x [expr {($rail_left + $rail_right) / 2.0}]", "set pin_x $rail_left")
    assert text != SCRIPT.read_text()
    result = run_layout(tmp_path, text)
    assert "vref_rail_leg4" in result.stdout and "FAIL" in result.stdout
    assert "vss_rail_leg4" in result.stdout
    assert not (tmp_path / "build" / "layout" / "ladder_array.gds").exists()
