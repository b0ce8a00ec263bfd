"""Figures, worst cases and input checks of the datasheet table."""

import pathlib
import shutil

import pytest

from scripts.datasheet_table import (
    LAYOUT,
    NOT_RUN,
    TABLE_BEGIN,
    TableError,
    main,
    read_rows,
    read_values,
    summarize,
)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/datasheet"
CONFIG = "tests/cases/datasheet/rows.toml"


def rows_by_name():
    rows, benches = read_rows([CONFIG], ROOT)
    return {row["name"]: row for row in rows}, benches


def summary_of(name, *files):
    rows, benches = rows_by_name()
    values = read_values([CASES / file for file in files])
    row = rows[name]
    return summarize(row, values.get(name, []), benches.get(row["figure"].split(".")[0]))


def test_rows_follow_the_include():
    print("reading the small configuration and its included limits")
    rows, benches = rows_by_name()
    assert list(rows) == ["settling", "trim_span", "switch_error", "dnl", "model_agreement", "buffer_offset_sigma"]
    assert "linearity" in benches


def test_least_typical_greatest():
    print("settling at three corners")
    summary = summary_of("settling", "corners.csv")
    assert (summary.least, summary.typical, summary.greatest) == (0.28, 0.30, 0.35)
    assert summary.source == "extracted"
    assert summary.runs == "tt, ss_cold, ff_hot"


@pytest.mark.parametrize("file", ["corners.csv", "corners_reversed.csv"])
def test_worst_does_not_depend_on_order(file):
    print(f"worst cases from {file}")
    assert summary_of("settling", file).worst_where == "ss_cold"
    assert summary_of("settling", file).worst_value == 0.35
    span = summary_of("trim_span", file)
    assert (span.worst_where, span.worst_value) == ("ss_cold temp=27 vdd=1.8", 32.5)
    assert span.source == "schematic"

    # both limits: the sign counts, the magnitude decides
    switch = summary_of("switch_error", file)
    assert (switch.worst_where, switch.worst_value) == ("sf_cold", -0.05)


def test_typical_of_samples_is_the_tt_median():
    print("DNL samples at tt and ff_hot")
    summary = summary_of("dnl", "samples.csv")
    assert summary.typical == 0.45
    assert (summary.least, summary.greatest) == (0.40, 0.66)
    assert (summary.worst_where, summary.source) == ("ff_hot sample 2", "model")
    assert summary.runs == "tt (3 samples), ff_hot (3 samples)"


def test_sigma_row_takes_the_statistic():
    print("buffer offset sigma of four samples")
    summary = summary_of("buffer_offset_sigma", "samples.csv")
    # samples 1, -1, 2, -2 mV: sample sigma sqrt(10/3)
    assert summary.typical == pytest.approx((10 / 3) ** 0.5)
    assert summary.greatest == summary.typical


def test_extracted_cell_marks_its_benches(tmp_path):
    print("a run that extracted ladder_array, with schematic blocks beside it")
    run = tmp_path / "dac10.sim.settling"
    (run / "spec").mkdir(parents=True)
    (run / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "settling,tt,0.3,us,schematic\n"
        "buffer_offset_sigma,tt sample 1,1.0,mV,schematic\n"
        "buffer_offset_sigma,tt sample 2,-1.0,mV,schematic\n"
    )
    rows, benches = rows_by_name()
    values = read_values([run / "spec/values.csv"])
    assert summarize(rows["settling"], values["settling"], benches["settling"], ROOT).source == "schematic"
    (run / "cells/ladder_array").mkdir(parents=True)
    values = read_values([run / "spec/values.csv"])
    assert summarize(rows["settling"], values["settling"], benches["settling"], ROOT).source == "extracted"
    buffer = summarize(rows["buffer_offset_sigma"], values["buffer_offset_sigma"], benches["buffer_offset"], ROOT)
    assert buffer.source == "schematic"


def test_sigma_taken_by_signoff():
    print("buffer offset sigma as signoff writes it, one figure a corner")
    summary = summary_of("buffer_offset_sigma", "sigma.csv")
    assert (summary.typical, summary.greatest) == (1.19, 1.41)
    assert summary.worst_where == "ss_cold, sigma of 30 samples"


def test_later_file_replaces_a_value():
    print("merging two values files")
    summary = summary_of("settling", "corners.csv", "later.csv")
    assert (summary.greatest, summary.worst_where) == (0.50, "ss_cold")
    reversed_summary = summary_of("settling", "later.csv", "corners.csv")
    assert reversed_summary.greatest == 0.35


def test_missing_row_is_not_run(tmp_path):
    print("filling a datasheet from values without the agreement row")
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    status = main([str(CASES / "corners.csv"), str(CASES / "samples.csv"), "--config", CONFIG,
                   "--root", str(ROOT), "--datasheet", str(sheet),
                   "--command", "signoff sim signoff/dac10.toml settling --corner tt", "--commit", "0123abc",
                   "--note", "These figures are a first cut at tt."])
    assert status == 0
    text = sheet.read_text()
    line = next(line for line in text.splitlines() if line.startswith("| Model against transistors"))
    assert line.count(NOT_RUN) == 4
    assert "| Step settles to 0.5 LSB | \u2264 2 | 0.28 | 0.3 | 0.35 | us | extracted | ss_cold (0.35) |" in text
    assert "settles in <!-- value settling typ -->0.3 us<!-- end value -->" in text
    assert "<!-- value settling worst -->0.35 us (ss_cold)<!-- end value -->" in text
    assert f"<!-- value model_agreement max -->{NOT_RUN}<!-- end value -->" in text
    assert f"<!-- value output_noise typ -->{NOT_RUN}<!-- end value -->" in text
    assert "at commit 0123abc" in text and "old table" not in text
    assert "median of the tt samples. These figures are a first cut at tt." in text
    assert text.count(TABLE_BEGIN) == 1 and text.endswith("Text after the table.\n")


@pytest.mark.parametrize("file", ["garbled.csv", "short_line.csv", "no_header.csv", "absent.csv"])
def test_unreadable_values_fail(file):
    print(f"reading {file}")
    with pytest.raises(TableError):
        read_values([CASES / file])


def test_unknown_row_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    status = main([str(CASES / "unknown_row.csv"), "--config", CONFIG, "--root", str(ROOT),
                   "--datasheet", str(sheet), "--command", "x", "--commit", "y"])
    assert status == 1
    assert "old table" in sheet.read_text()


def test_missing_markers_fail(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# A datasheet without markers\n")
    status = main([str(CASES / "corners.csv"), "--config", CONFIG, "--root", str(ROOT),
                   "--datasheet", str(sheet), "--command", "x", "--commit", "y"])
    assert status == 1


def test_missing_configuration_fails():
    with pytest.raises(TableError):
        read_rows(["tests/cases/datasheet/absent.toml"], ROOT)


def test_value_in_another_unit_fails():
    with pytest.raises(TableError):
        summary_of("settling", "wrong_unit.csv")


def test_layout_figure_reads_without_a_corner(tmp_path):
    print("an area figure, taken from the bounding box at no corner")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nblock_area,the bounding box of vs_ota,108254.5,um2,layout\n")
    values = read_values([path])["block_area"]
    assert values[0].corner == LAYOUT
    summary = summarize({"name": "block_area", "max": 120000, "unit": "um2"}, values)
    assert summary.typical == summary.worst_value == 108254.5
    assert summary.source == "layout"
