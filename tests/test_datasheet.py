"""Datasheet generator against a small run with known answers"""

import shutil
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Point  # noqa: E402

CASE = ROOT / "tests/cases/datasheet"
PROJECT = CASE / "project"
RESULTS = CASE / "results"
VALUES = CASE / "values"


@pytest.fixture
def config():
    return datasheet.load_config(PROJECT / "signoff/tiny.toml", PROJECT)


@pytest.fixture
def pending():
    return datasheet.read_pending(PROJECT / "signoff/pending")


def summaries(config, pending, values_path):
    values = datasheet.read_values(values_path, config)
    found = datasheet.summarise(config, RESULTS / "tiny/spec", values, pending)
    return {summary.row.name: summary for summary in found}


def row_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} ")]
    assert len(lines) == 1, f"{name} has {len(lines)} table lines"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# Configuration

def test_config_rows_and_origin(config):
    assert config.corners == ["tt", "ss", "ff"]
    assert list(config.rows)[:2] == ["range_low", "range_high"]
    assert config.rows["range_low"].locked and not config.rows["band_step"].locked
    assert config.rows["range_low"].maximum == Decimal("600") and config.rows["range_low"].minimum is None
    assert config.layouts == {"injected_ring"}
    assert config.benches["logic"] == []


def test_expected_points(config):
    points = datasheet.expected_points(config.rows["range_low"], config.corners)
    assert len(points) == 6 and points[0] == Point("tt", (("temp", -40.0),))
    samples = datasheet.expected_points(config.rows["static_phase_error"], config.corners)
    assert [point.sample for point in samples] == [1, 2, 3, 4] and {p.corner for p in samples} == {"tt"}
    assert datasheet.expected_points(config.rows["power"], config.corners) == [Point("tt")]


# Margins and worst figures

def test_known_margin(config, pending):
    found = summaries(config, pending, RESULTS / "tiny/spec/values.csv")
    row = found["range_low"]
    point, value = datasheet.worst(row.row, row.values)
    assert (point, value) == (Point("ff", (("temp", 125.0),)), Decimal("470.29"))
    assert datasheet.margin(row.row, value) == Decimal("129.71")
    assert datasheet.margin_cell(row) == "129.71 MHz at ff, 125 °C"
    assert datasheet.corner_cell(row, "ss") == "215.33 at 125 °C"


def test_min_and_max_rows_pick_opposite_ends():
    low = datasheet.Row("t", "low", "b.f", Decimal("10"), None, "%", "", [], {}, 0, False, True)
    high = datasheet.Row("t", "high", "b.f", None, Decimal("16"), "%", "", [], {}, 0, False, True)
    values = [(Point("tt"), Decimal("12")), (Point("ss"), Decimal("14")), (Point("ff"), Decimal("11"))]
    assert datasheet.worst(low, values)[1] == Decimal("11")
    assert datasheet.worst(high, values)[1] == Decimal("14")
    assert datasheet.margin(low, Decimal("11")) == Decimal("1")
    assert datasheet.margin(high, Decimal("14")) == Decimal("2")
    assert datasheet.margin(high, Decimal("17")) == Decimal("-1")
    assert datasheet.limit_text(low) == "at least 10%" and datasheet.limit_text(high) == "at most 16%"


def test_two_sided_row_takes_the_nearer_bound_in_both_orders():
    row = datasheet.Row("t", "spe", "b.f", Decimal("-40"), Decimal("40"), "ps", "", [], {}, 4, False, True)
    values = [(Point("tt", (), 1), Decimal("30.5")), (Point("tt", (), 2), Decimal("-35.91")),
              (Point("tt", (), 3), Decimal("-4.41"))]
    for ordered in (values, values[::-1]):
        assert datasheet.worst(row, ordered) == (Point("tt", (), 2), Decimal("-35.91"))
    assert datasheet.margin(row, Decimal("-35.91")) == Decimal("4.09")
    assert datasheet.limit_text(row) == "within ±40 ps"


def test_worst_in_both_file_orders(config, pending):
    forward = summaries(config, pending, RESULTS / "tiny/spec/values.csv")
    backward = summaries(config, pending, VALUES / "reversed.csv")
    expected = {"range_low": ("470.29", "129.71 MHz at ff, 125 °C"),
                "range_high": ("1202.72", "202.72 MHz at ss, 125 °C"),
                "static_phase_error": ("-35.91", "4.09 ps at tt, sample 3"),
                "jitter": ("4.514", "3.486 ps rms at ss"),
                "band_step": ("13.88", "2.12% at ss")}
    for found in (forward, backward):
        for name, (value, margin) in expected.items():
            assert str(datasheet.worst(found[name].row, found[name].values)[1]) == value
            assert datasheet.margin_cell(found[name]) == margin


def test_status_of_unmet_and_pending_rows(config, pending):
    found = summaries(config, pending, RESULTS / "tiny/spec/values.csv")
    assert datasheet.status_cell(found["range_low"]) == "met"
    assert datasheet.status_cell(found["flow_route"]) == "not measured (the logic's flow is not built)"
    found["power"].values = [(Point("tt"), Decimal("12.5"))]
    assert datasheet.status_cell(found["power"]) == "unmet"
    assert datasheet.margin_cell(found["power"]) == "-0.5 mW at tt"


def test_row_known_unmet_without_a_figure_is_not_called_unmeasured(config, pending):
    found = summaries(config, pending, RESULTS / "tiny/spec/values.csv")
    row = found["flow_route"]
    assert not row.values
    table = datasheet.results_table([row], config.corners, "CI run of test", set())
    assert row_line(table, "flow_route")[7:9] == ["not measured (the logic's flow is not built)", "not run"]
    row.reason = "unmet, no attempt yet: 3 route violations in a run outside CI"
    table = datasheet.results_table([row], config.corners, "CI run of test", set())
    assert row_line(table, "flow_route")[7:9] == [
        "unmet (unmet, no attempt yet: 3 route violations in a run outside CI)", "no figure in the CI run of test"]
    # Only a reason that starts with the word marks the row unmet
    row.reason = "open: not unmet in any run yet"
    assert datasheet.status_cell(row) == "not measured (open: not unmet in any run yet)"
    row.reason = None
    assert datasheet.status_cell(row) == "not measured"


# Sources

def test_sources_follow_the_runs(config, pending):
    found = summaries(config, pending, RESULTS / "tiny/spec/values.csv")
    assert found["range_low"].source == "extracted ring"
    assert found["jitter"].source == "model"
    assert found["static_phase_error"].source == "schematic"
    assert found["logic_bench"].source == "RTL around the model"
    assert datasheet.circuit_source(["injected_ring"], frozenset({"injected_ring"})) == "extracted layout"


def test_bring_up_rows_come_from_the_code_whatever_their_cells(config):
    row = datasheet.Row("tiny", "bringup", "bringup.failures", None, Decimal("0"), "", "", [], {}, 0, False, True)
    config.benches["bringup"] = ["injected_ring", "div"]
    assert datasheet.row_source(row, config, RESULTS / "tiny/spec", []) == "C on the RTL and the model"
    row.figure = "stray.failures"
    with pytest.raises(DatasheetError, match="no bench stray"):
        datasheet.row_source(row, config, RESULTS / "tiny/spec", [])


def test_missing_cells_netlist_fails(config, tmp_path):
    (tmp_path / "ring/tt").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="no cells.spice"):
        datasheet.bench_cells(tmp_path / "ring", ["injected_ring"])
    (tmp_path / "ring/tt/cells.spice").write_text("* The cells of bench ring\n* div\n")
    with pytest.raises(DatasheetError, match="no netlist of injected_ring"):
        datasheet.bench_cells(tmp_path / "ring", ["injected_ring", "div"])


# Broken inputs

def test_missing_values_file_fails(config):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_values(VALUES / "absent.csv", config)


@pytest.mark.parametrize("name, message", [
    ("garbled_value", "not a number"),
    ("garbled_fields", "4 fields"),
    ("unknown_row", "'jiter' is not in"),
    ("bad_where", "no known corner"),
    ("nan", "not finite"),
    ("bad_header", "header"),
    ("wrong_unit", "unit 'ps'"),
    ("duplicate", "given twice"),
    ("blank_line", "0 fields"),
])
def test_garbled_values_fail(config, name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(VALUES / f"{name}.csv", config)


@pytest.mark.parametrize("name", ["missing_row", "partial"])
def test_missing_values_of_a_row_fail(config, pending, name):
    with pytest.raises(DatasheetError, match="not in signoff/pending"):
        summaries(config, pending, VALUES / f"{name}.csv")


def test_flow_area_needs_its_log(tmp_path):
    with pytest.raises(DatasheetError, match="0 command.log"):
        datasheet.flow_figures(tmp_path)
    (tmp_path / "flow/tt").mkdir(parents=True)
    (tmp_path / "flow/tt/command.log").write_text("route_violations = 0\narea_um2 = 1234.5\n")
    with pytest.raises(DatasheetError, match="no cells"):
        datasheet.flow_figures(tmp_path)
    (tmp_path / "flow/tt/command.log").write_text("area_um2 = 1234.5\ncells = 321\n")
    assert datasheet.flow_figures(tmp_path) == {"area_um2": 1234.5, "cells": 321.0}


def test_rtl_parameters():
    assert datasheet.rtl_parameter(PROJECT, "maupil_logic", "CTRL_RESET") == "0x0D"
    assert datasheet.rtl_parameter(PROJECT, "maupil_logic", "DIV_RESET") == "8"
    assert datasheet.fill("{{ rtl maupil_logic CTRL_RESET us }}", {}, PROJECT) == "0.13 µs"
    with pytest.raises(DatasheetError, match="no parameter"):
        datasheet.rtl_parameter(PROJECT, "maupil_logic", "TRIM_RESET")


# Whole datasheet

def test_whole_datasheet():
    text = datasheet.build_datasheet(RESULTS, "CI run of test", CASE / "template.md", PROJECT)
    assert text.splitlines()[0].startswith("This file is generated by doc/datasheet.py from doc/datasheet.in.md")
    assert "CTRL resets to 0x0D and DIV to 8." in text
    assert "signoff/tiny.toml ended SIGNOFF OPEN." in text
    cells = row_line(text, "range_low")
    assert cells[1:5] == ["at most 600 MHz", "320 at 125 °C", "215.33 at 125 °C", "470.29 at 125 °C"]
    assert cells[5:] == ["210 to 470.29 over 6 of 6 points", "129.71 MHz at ff, 125 °C", "met",
                         "CI run of test, ring bench", "extracted ring"]
    assert row_line(text, "flow_route")[7:] == ["not measured (the logic's flow is not built)", "not run",
                                                "logic layout from the flow"]
    assert "| area of the drawn cell injected_ring | 9600 µm² |" in text
    assert "| area of the logic | not measured (the logic's flow is not built) |" in text


def test_whole_datasheet_fails_without_a_values_file(tmp_path):
    shutil.copytree(RESULTS, tmp_path / "results")
    (tmp_path / "results/tiny/spec/values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        datasheet.build_datasheet(tmp_path / "results", "CI run of test", CASE / "template.md", PROJECT)


def test_whole_datasheet_fails_without_the_flow_log(tmp_path):
    shutil.copytree(PROJECT, tmp_path / "project")
    with open(tmp_path / "project/signoff/tiny.toml", "a") as handle:
        handle.write('\n[[bench]]\nname = "flow"\ncommand = "python3 tools/flow.py"\nno_corners = "one run"\n')
    with pytest.raises(DatasheetError, match="flow"):
        datasheet.build_datasheet(RESULTS, "CI run of test", CASE / "template.md", tmp_path / "project")


def test_unknown_placeholder_fails(tmp_path):
    template = tmp_path / "template.md"
    template.write_text((CASE / "template.md").read_text() + "\n{{ tables }}\n")
    with pytest.raises(DatasheetError, match="tables"):
        datasheet.build_datasheet(RESULTS, "CI run of test", template, PROJECT)


def test_run_name_must_match_the_clone(monkeypatch):
    monkeypatch.setattr(datasheet, "run_commit", lambda folder: "49b04d9" + "0" * 33)
    assert datasheet.run_name("CI run of 49b04d9", RESULTS) == "CI run of 49b04d9"
    assert datasheet.run_name(None, RESULTS) == "run of 49b04d9"
    with pytest.raises(DatasheetError, match="names c22245f"):
        datasheet.run_name("CI run of c22245f", RESULTS)
    monkeypatch.setattr(datasheet, "run_commit", lambda folder: None)
    with pytest.raises(DatasheetError, match="no git clone"):
        datasheet.run_name(None, RESULTS)


def test_command_line_fails_on_a_missing_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), "--run-name", "CI run of test", "--project", str(PROJECT),
                           "--output", str(tmp_path / "out.md")]) == 1
    assert "holds no sign-off results" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_icp_after_reset_is_the_table_entry():
    sys.path.insert(0, str(ROOT))
    from maupil.model import ICP_TABLE
    ratio = int(datasheet.rtl_parameter(ROOT, "maupil_logic", "DIV_RESET"))
    band = int(datasheet.rtl_parameter(ROOT, "maupil_logic", "BAND_RESET"))
    assert datasheet.fill("{{ rtl icp after reset }}", {}, ROOT) == str(ICP_TABLE[ratio][band])


def test_icp_after_reset_in_manual_mode_is_the_manual_code(tmp_path):
    (tmp_path / "rtl").mkdir()
    text = (ROOT / "rtl" / "maupil_logic.sv").read_text()
    assert "CTRL_RESET = 8'h0d" in text
    (tmp_path / "rtl" / "maupil_logic.sv").write_text(text.replace("CTRL_RESET = 8'h0d", "CTRL_RESET = 8'h1d"))
    assert datasheet.icp_after_reset(tmp_path) == datasheet.rtl_parameter(ROOT, "maupil_logic", "ICP_RESET")


@pytest.mark.parametrize("old, new", [("ICP_N8", "ICP_X8"), ("4'd", "4'h")])
def test_icp_after_reset_fails_without_its_table(tmp_path, old, new):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "maupil_logic.sv").write_text((ROOT / "rtl" / "maupil_logic.sv").read_text())
    text = (ROOT / "rtl" / "maupil_sequencer.sv").read_text()
    (tmp_path / "rtl" / "maupil_sequencer.sv").write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.icp_after_reset(tmp_path)
