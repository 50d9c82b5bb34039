import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parents[1] / "cases" / "flow"


@pytest.fixture
def flow_run(tmp_path):
    """A writable copy of the finished flow run in tests/cases/flow/run."""
    run_copy = tmp_path / "run"
    shutil.copytree(CASES / "run", run_copy)
    return run_copy


def figures(run, folder):
    return run("flow_figures", "figures", folder / "reports", folder / "logs", folder / "results")


def test_same_cells_through_an_include(run):
    result = run("flow_figures", "cells", CASES / "netlist.spice", CASES / "gates.v")
    assert result.returncode == 0, result.stderr
    assert "same 4 kit cell instances" in result.stdout


def test_resized_cell_fails(run):
    result = run("flow_figures", "cells", CASES / "netlist.spice", CASES / "gates_resized.v")
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__nand2_1: 1 in the SPICE netlist, 0 in the gate netlist" in result.stderr
    assert "sky130_fd_sc_hd__nand2_2: 0 in the SPICE netlist, 1 in the gate netlist" in result.stderr


def test_netlist_without_the_sequencer_fails(run, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text("* Another block\n.subckt healm_tune A B\nR1 A B 1k\n.ends\n")
    result = run("flow_figures", "cells", other, CASES / "gates.v")
    assert result.returncode != 0
    assert "no subcircuit healm_seq" in result.stderr


def test_clean_run(run, flow_run):
    result = figures(run, flow_run)
    assert result.figure("violations") == 0
    assert result.figure("setup_slack_ns") == pytest.approx(26.9275)
    assert result.figure("hold_slack_ns") == pytest.approx(0.2645)


def test_markers_antennas_and_open_nets_add_up(run, flow_run):
    (flow_run / "reports" / "5_route_drc.rpt").write_text(
        "  violation type: Short\n    srcs: net1 net2\n"
        "  violation type: Metal Spacing\n    srcs: net3\n")
    metrics = flow_run / "logs" / "5_2_route.json"
    metrics.write_text(metrics.read_text().replace('"detailedroute__antenna__violating__nets": 0',
                                                   '"detailedroute__antenna__violating__nets": 1'))
    definition = flow_run / "results" / "6_final.def"
    definition.write_text(definition.read_text().replace("- spare ( _3_ Y )", "- spare ( _3_ Y ) ( _1_ A )"))
    assert figures(run, flow_run).figure("violations") == 4


def test_missing_report_fails(run, flow_run):
    (flow_run / "reports" / "drt_antennas.log").unlink()
    result = figures(run, flow_run)
    assert result.returncode != 0
    assert "drt_antennas.log is missing" in result.stderr


def test_missing_corner_fails(run, flow_run):
    report = flow_run / "reports" / "6_corner_slack.rpt"
    report.write_text("".join(line for line in report.read_text().splitlines(True) if "fast" not in line))
    result = figures(run, flow_run)
    assert result.returncode != 0
    assert "lacks setup fast, hold fast" in result.stderr


def test_corner_report_against_final_metrics(run, flow_run):
    report = flow_run / "reports" / "6_corner_slack.rpt"
    report.write_text(report.read_text().replace("hold fast 0.2645", "hold fast 0.3645"))
    result = figures(run, flow_run)
    assert result.returncode != 0
    assert "finish__timing__hold__ws" in result.stderr
