"""Logic loads from the flow's DEF against inputs with known answers"""

import importlib.util
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FIXTURE = ROOT / "tests/fixtures/logic_loads.def"

spec = importlib.util.spec_from_file_location("logic_loads", ROOT / "tools" / "logic_loads.py")
loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loads)


def text(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def flow_run():
    print("reading the flow's cut DEF")
    return loads.read_def(FIXTURE.read_text())


@pytest.fixture(scope="module")
def case_liberty():
    return loads.read_liberty(text("logic_loads_pins.lib"))


@pytest.fixture(scope="module")
def case_rc():
    return loads.read_rc(text("logic_loads_rc.tcl"))


# Routed nets of the flow run

def test_fb_routed_on_metal2(flow_run, case_liberty, case_rc):
    fb = loads.load(flow_run, case_liberty, case_rc, "fb", 100)
    assert fb.pins == ["sg13g2_buf_16/A"]
    assert fb.pin_ff == pytest.approx(10.0)
    assert fb.routed
    assert fb.wire_um == pytest.approx(154.08)
    assert fb.layer == "Metal2"
    assert fb.wire_ff == pytest.approx(154.08 * 0.2)
    assert fb.run_ff == pytest.approx(30.0)
    assert fb.total_ff == pytest.approx(10.0 + 154.08 * 0.2 + 30.0)


@pytest.mark.parametrize("net, length", [("late0", 20.28), ("late1", 20.28)])
def test_samplers_routed_on_metal3(flow_run, case_liberty, case_rc, net, length):
    late = loads.load(flow_run, case_liberty, case_rc, net, 0)
    assert late.pins == ["sg13g2_dlygate4sd3_1/A"]
    assert late.pin_ff == pytest.approx(2.0)
    assert late.wire_um == pytest.approx(length)
    assert late.layer == "Metal3"
    assert late.wire_ff == pytest.approx(length * 0.3)
    assert late.run_ff == 0


def test_vias_and_patches_add_no_length(flow_run):
    lengths = flow_run.nets["icp[2]"].lengths
    assert lengths == {"Metal3": 1920, "Metal2": 18480}


def test_clock_use_is_read(flow_run):
    assert flow_run.nets["fb"].clock
    assert not flow_run.nets["late0"].clock


# Placed nets fall back to the half-perimeter

def test_half_perimeter_of_pins_and_port(case_liberty, case_rc):
    design = loads.read_def(text("logic_loads_placed.def"))
    fb = loads.load(design, case_liberty, case_rc, "fb", 0)
    assert not fb.routed
    assert fb.wire_um == pytest.approx(90.0)
    assert fb.layer == "clock"
    assert fb.wire_ff == pytest.approx(90.0 * 0.15)
    assert fb.pin_ff == pytest.approx(12.0)
    late = loads.load(design, case_liberty, case_rc, "late0", 0)
    assert late.wire_um == pytest.approx(165.0)
    assert late.layer == "signal"
    assert late.wire_ff == pytest.approx(165.0 * 0.25)


def test_net_without_cells_fails(case_liberty, case_rc):
    design = loads.read_def(text("logic_loads_placed.def"))
    with pytest.raises(ValueError, match="no cell pin"):
        loads.load(design, case_liberty, case_rc, "orphan", 0)


# Liberty and RC settings

def test_pin_capacitance_at_pin_level_only(case_liberty):
    assert case_liberty["sg13g2_buf_16"] == {"A": 0.010}
    assert case_liberty["sg13g2_dlygate4sd3_1"] == {"A": 0.002}


def test_rc_figures(case_rc):
    assert case_rc == {"Metal1": 1e-10, "Metal2": 2e-4, "Metal3": 3e-4, "signal": 2.5e-4, "clock": 1.5e-4}


# Missing and garbled inputs

def test_garbled_liberty_fails():
    with pytest.raises(ValueError):
        loads.read_liberty(text("logic_loads_garbled.lib"))


def test_liberty_without_pins_fails():
    with pytest.raises(ValueError):
        loads.read_liberty("library (empty) {\n}\n")


def test_garbled_def_fails():
    with pytest.raises(ValueError):
        loads.read_def(text("logic_loads_garbled.def"))


def test_def_without_nets_fails():
    cut = FIXTURE.read_text().split("NETS 4 ;")[0] + "END DESIGN\n"
    with pytest.raises(ValueError, match="NETS"):
        loads.read_def(cut)


def test_missing_net_fails(flow_run, case_liberty, case_rc):
    with pytest.raises(ValueError, match="no net"):
        loads.load(flow_run, case_liberty, case_rc, "clk_out", 0)


def test_pin_missing_from_liberty_fails(flow_run, case_rc):
    with pytest.raises(ValueError, match="no capacitance"):
        loads.load(flow_run, {"sg13g2_buf_16": {"X": 0.01}}, case_rc, "fb", 0)


def test_empty_rc_fails():
    with pytest.raises(ValueError):
        loads.read_rc("# nothing\nset_layer_rc -via Via1 -resistance 2.0E-3\n")


def test_missing_def_fails(tmp_path):
    with pytest.raises(SystemExit):
        loads.main([str(tmp_path / "6_final.def"), "--liberty", str(CASES / "logic_loads_pins.lib"),
                    "--rc", str(CASES / "logic_loads_rc.tcl")])


# Table and core.spice

def test_table_runs_one_die_side_by_default(capsys):
    loads.main([str(FIXTURE), "--liberty", str(CASES / "logic_loads_pins.lib"),
                "--rc", str(CASES / "logic_loads_rc.tcl")])
    rows = {line.split()[0]: line.split() for line in capsys.readouterr().out.splitlines()}
    assert float(rows["fb"][-3]) == pytest.approx(354.8)
    assert float(rows["late0"][-2]) == pytest.approx(354.77 * 0.3, abs=0.01)


def test_core_spice_holds_the_printed_loads(capsys):
    """spice/core.spice carries exactly the lines that the tool prints for the flow
    run, from the kit's Liberty and the platform's RC settings."""
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / loads.LIBERTY
    assert liberty.is_file(), f"{liberty} is missing"
    assert "FLOW_HOME" in os.environ, "FLOW_HOME must name the flow folder"
    loads.main([str(FIXTURE), "--spice"])
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("x")]
    core = (ROOT / "spice/core.spice").read_text()
    body = re.search(r"^\.subckt logic_loads .*?^\.ends", core, re.S | re.M)
    assert body, "spice/core.spice has no logic_loads subcircuit"
    held = [line for line in body.group(0).splitlines() if line.startswith("x")]
    assert held == printed
