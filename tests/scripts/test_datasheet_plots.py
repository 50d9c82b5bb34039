from pathlib import Path

import numpy as np
import pytest

from wave_tools import write_wave

EXAMPLE = Path(__file__).resolve().parents[1] / "cases" / "thd_sweep_example.csv"
MAX_PNG_BYTES = 60_000


def gm_run(runs, corner, itun, gm, status=0, waveform=True):
    """A gm run folder as signoff sim leaves it, with the deck's two input levels."""
    out = runs / f"gm-{corner}-{itun}"
    folder = out / "spec" / "gm" / f"{corner}_itun_{itun}"
    folder.mkdir(parents=True)
    (out / "netlists").mkdir()
    (out / "netlists" / "healm_core.spice").write_text("* healm_core, extracted by Magic\n")
    (runs / f"gm-{corner}-{itun}.rc").write_text(f"{status}\n")
    if waveform:
        time = np.arange(0, 3.07e-6, 10e-9)
        vin = np.where(time < 2.7e-6, 0.1, -0.1)
        write_wave(folder / "levels.dat", {"time": time, "vin": vin, "iout": 2e-6 + gm * vin})


def gm_plot(run, runs, out, *itun):
    return run("datasheet_plots", "--runs", runs, "--out", out, "--corners", "tt",
               "--gm-itun", *itun, "--plots", "gm_itun")


def test_gm_known_answer(run, tmp_path):
    runs = tmp_path / "runs"
    gm_run(runs, "tt", "5u", 20.4e-6)
    gm_run(runs, "tt", "10u", 39.0e-6)
    result = gm_plot(run, runs, tmp_path / "doc", "5u", "10u")
    assert result.returncode == 0, result.stderr
    assert "gm tt itun=5u: gm_us = 20.4, error = +2.00 %" in result.stdout
    assert "gm tt itun=10u: gm_us = 39, error = -2.50 %" in result.stdout
    png = tmp_path / "doc" / "gm_itun.png"
    assert 0 < png.stat().st_size < MAX_PNG_BYTES


def test_gm_failed_run_left_out(run, tmp_path):
    runs = tmp_path / "runs"
    gm_run(runs, "tt", "5u", 20.4e-6)
    gm_run(runs, "tt", "10u", 39.0e-6, status=1, waveform=False)
    result = gm_plot(run, runs, tmp_path / "doc", "5u", "10u")
    assert result.returncode == 0, result.stderr
    assert "ITUN 10u: point left out" in result.stderr
    assert "itun=10u" not in result.stdout


def test_gm_every_run_failed(run, tmp_path):
    runs = tmp_path / "runs"
    gm_run(runs, "tt", "5u", 20.4e-6, status=1, waveform=False)
    result = gm_plot(run, runs, tmp_path / "doc", "5u")
    assert result.returncode != 0
    assert "every run failed" in result.stderr
    assert not (tmp_path / "doc" / "gm_itun.png").exists()


def test_gm_missing_waveform_after_clean_exit(run, tmp_path):
    runs = tmp_path / "runs"
    gm_run(runs, "tt", "5u", 20.4e-6, status=0, waveform=False)
    result = gm_plot(run, runs, tmp_path / "doc", "5u")
    assert result.returncode != 0
    assert "exited 0" in result.stderr


def test_gm_garbled_waveform(run, tmp_path):
    runs = tmp_path / "runs"
    gm_run(runs, "tt", "5u", 20.4e-6)
    wave = runs / "gm-tt-5u" / "spec" / "gm" / "tt_itun_5u" / "levels.dat"
    wave.write_text(wave.read_text().replace("e-", "x-", 1))
    result = gm_plot(run, runs, tmp_path / "doc", "5u")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def thd_plot(run, tmp_path, csv):
    return run("datasheet_plots", "--runs", tmp_path, "--out", tmp_path / "doc", "--thd-csv", csv,
               "--plots", "thd_gm")


def test_thd_example(run, tmp_path):
    result = thd_plot(run, tmp_path, EXAMPLE)
    assert result.returncode == 0, result.stderr
    assert "thd 1 Vpp: worst -60 dBc" in result.stdout
    assert 0 < (tmp_path / "doc" / "thd_gm.png").stat().st_size < MAX_PNG_BYTES


@pytest.mark.parametrize("text, message", [
    ("gm_us,thd_dbc,vin_vpp\n20,-70,1.0\n40,-66,1.0\n", "header must be"),
    ("gm_us,vin_vpp,thd_dbc\n20,1.0,-70\n40,1.0\n", "has 2 fields"),
    ("gm_us,vin_vpp,thd_dbc\n20,1.0,-70\n40,1.0,nan\n", "not a number"),
    ("gm_us,vin_vpp,thd_dbc\n", "no data rows"),
])
def test_thd_garbled(run, tmp_path, text, message):
    csv = tmp_path / "sweep.csv"
    csv.write_text(text)
    result = thd_plot(run, tmp_path, csv)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "doc" / "thd_gm.png").exists()


def test_thd_missing(run, tmp_path):
    result = thd_plot(run, tmp_path, tmp_path / "thd_sweep.csv")
    assert result.returncode != 0
    assert "make thd-sweep" in result.stderr
