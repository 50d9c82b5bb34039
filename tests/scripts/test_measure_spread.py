import numpy as np
import pytest

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, rows):
    lines = [HEADER] + [f"{row},{where},{value},uS,schematic\n" for row, where, value in rows]
    path.write_text("".join(lines))


def samples(row, values, corner="tt itun=10u"):
    return [(row, f"{corner} sample {index + 1}", value) for index, value in enumerate(values)]


def test_known_spread(run, tmp_path):
    values = [39.0, 40.0, 41.0, 42.0, 38.0]
    write_values(tmp_path / "values.csv", [("gm_40", "tt itun=10u", 99.0)] + samples("gm_40_mismatch", values)
                 + samples("gm_80_mismatch", [10.0, 200.0]))
    result = run("spread", "values.csv", "gm_40_mismatch", "--budget-pct", "1.3")
    sigma = np.std(values, ddof=1)
    assert result.figure("samples") == 5
    assert result.figure("mean") == pytest.approx(40.0)
    assert result.figure("sigma") == pytest.approx(sigma)
    assert result.figure("sigma_pct") == pytest.approx(100 * sigma / 40.0, rel=1e-5)
    assert result.figure("least") == 38.0
    assert result.figure("greatest") == 42.0
    assert "over the 1.3 % budget" in result.stdout


def test_within_budget(run, tmp_path):
    write_values(tmp_path / "values.csv", samples("gm_40_mismatch", [40.0, 40.1, 39.9]))
    result = run("spread", "values.csv", "gm_40_mismatch", "--budget-pct", "1.3")
    assert result.figure("sigma_pct") == pytest.approx(0.25, rel=1e-3)
    assert "within the 1.3 % budget" in result.stdout


def test_order_does_not_matter(run, tmp_path):
    values = [20.5, 19.0, 21.9, 20.1]
    write_values(tmp_path / "a.csv", samples("gm_20_mismatch", values))
    write_values(tmp_path / "b.csv", samples("gm_20_mismatch", values[::-1]))
    first = run("spread", "a.csv", "gm_20_mismatch")
    second = run("spread", "b.csv", "gm_20_mismatch")
    assert first.figure("sigma") == pytest.approx(second.figure("sigma"))
    assert first.figure("least") == 19.0 and second.figure("greatest") == 21.9


def test_missing_file_fails(run, tmp_path):
    result = run("spread", "values.csv", "gm_40_mismatch")
    assert result.returncode != 0
    assert result.figures == {}


def test_garbled_value_fails(run, tmp_path):
    write_values(tmp_path / "values.csv", samples("gm_40_mismatch", [40.0, "4O.1", 39.9]))
    result = run("spread", "values.csv", "gm_40_mismatch")
    assert result.returncode != 0
    assert result.figures == {}


def test_too_few_samples_fails(run, tmp_path):
    write_values(tmp_path / "values.csv", [("gm_40_mismatch", "tt itun=10u", 40.0)])
    result = run("spread", "values.csv", "gm_40_mismatch")
    assert result.returncode != 0


def test_not_a_values_file_fails(run, tmp_path):
    (tmp_path / "values.csv").write_text("time v(out)\n0 1\n")
    result = run("spread", "values.csv", "gm_40_mismatch")
    assert result.returncode != 0
