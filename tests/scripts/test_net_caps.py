from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parents[1] / "cases" / "net_caps.spice"


def test_totals_add_every_coupling(run):
    result = run("net_caps", CASE, "G", "D")
    assert result.figure("g_fF") == pytest.approx(5.75)
    assert result.figure("d_fF") == pytest.approx(1.75)


def test_largest_coupling_to_listed_nets(run):
    result = run("net_caps", CASE, "G", "--to", "D", "IN")
    assert result.figure("g_to_in_fF") == pytest.approx(3.0)
    result = run("net_caps", CASE, "G", "--to", "D")
    assert result.figure("g_to_d_fF") == pytest.approx(0.75)


def test_unknown_net_fails(run):
    result = run("net_caps", CASE, "FGX")
    assert result.returncode != 0
