import numpy as np
import pytest

from wave_tools import write_wave

FREQ = 1e6


def sine_file(path, harmonics, amplitude=20e-6, stop=6.5e-6, seed=5):
    """Tone plus harmonics given as order to amplitude relative to the tone, on uneven steps."""
    steps = np.random.default_rng(seed).uniform(0.2e-9, 1e-9, int(stop / 0.6e-9))
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= stop]
    omega = 2 * np.pi * FREQ
    signal = 3e-6 + amplitude * np.sin(omega * time + 0.3)
    for order, relative in harmonics.items():
        signal += relative * amplitude * np.cos(order * omega * time + 0.7 * order)
    write_wave(path, {"time": time, "i(vout)": signal})


def measure(run, *extra):
    return run("thd", "thd.dat", "i(vout)", "--start", "1u", "--cycles", 4, *extra)


def measure_files(run, files, *extra):
    return run("thd", *files, "i(vout)", "--start", "1u", "--cycles", 4, *extra)


def test_known_distortion(run, tmp_path):
    total = 10 ** (-50 / 20)
    sine_file(tmp_path / "thd.dat", {2: 0.6 * total, 3: 0.8 * total})
    assert measure(run).figure("thd_dbc") == pytest.approx(-50, abs=0.1)


def test_single_harmonic_above_ninth_is_ignored(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {5: 10 ** (-40 / 20), 11: 10 ** (-20 / 20)})
    assert measure(run, "--cycles", 5).figure("thd_dbc") == pytest.approx(-40, abs=0.1)


def test_pure_sine(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {})
    assert measure(run).figure("thd_dbc") < -100


def test_wrong_tone_frequency_fails(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {2: 0.01})
    result = measure(run, "--freq", "0.5e6")
    assert result.returncode != 0 and not result.figures


def test_record_too_short_fails(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {2: 0.01})
    result = measure(run, "--cycles", 6)
    assert result.returncode != 0 and not result.figures
    assert "cycles" in result.stderr


def test_flat_signal_fails(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {}, amplitude=0.0)
    result = measure(run)
    assert result.returncode != 0 and not result.figures


def test_worse_of_two_runs(run, tmp_path):
    sine_file(tmp_path / "thd_up.dat", {2: 10 ** (-70 / 20)})
    sine_file(tmp_path / "thd_down.dat", {3: 10 ** (-55 / 20)}, seed=6)
    result = measure_files(run, ["up=thd_up.dat", "down=thd_down.dat"])
    assert result.figure("thd_up_dbc") == pytest.approx(-70, abs=0.1)
    assert result.figure("thd_down_dbc") == pytest.approx(-55, abs=0.1)
    assert result.figure("thd_dbc") == result.figures["thd_down_dbc"]


def test_labels_follow_the_figure_name(run, tmp_path):
    sine_file(tmp_path / "a.dat", {2: 10 ** (-60 / 20)})
    sine_file(tmp_path / "b.dat", {2: 10 ** (-62 / 20)})
    result = measure_files(run, ["up=a.dat", "down=b.dat"], "--name", "hd_40_dbc")
    assert set(result.figures) == {"hd_40_dbc", "hd_40_up_dbc", "hd_40_down_dbc"}
    assert result.figure("hd_40_dbc") == pytest.approx(-60, abs=0.1)


def test_one_bad_run_fails_both(run, tmp_path):
    sine_file(tmp_path / "a.dat", {2: 0.01})
    sine_file(tmp_path / "b.dat", {2: 0.01}, stop=4e-6)
    result = measure_files(run, ["up=a.dat", "down=b.dat"])
    assert result.returncode != 0 and not result.figures
    assert "b.dat" in result.stderr


def test_several_files_need_labels(run, tmp_path):
    sine_file(tmp_path / "a.dat", {2: 0.01})
    sine_file(tmp_path / "b.dat", {2: 0.01})
    result = measure_files(run, ["a.dat", "down=b.dat"])
    assert result.returncode != 0 and not result.figures


def test_repeated_label_fails(run, tmp_path):
    sine_file(tmp_path / "a.dat", {2: 0.01})
    result = measure_files(run, ["up=a.dat", "up=a.dat"])
    assert result.returncode != 0 and not result.figures


def test_two_windows_of_one_record(run, tmp_path):
    sine_file(tmp_path / "first.dat", {2: 10 ** (-70 / 20)}, stop=11e-6)
    sine_file(tmp_path / "second.dat", {3: 10 ** (-55 / 20)}, stop=11e-6)
    first = np.loadtxt(tmp_path / "first.dat", skiprows=1)
    second = np.loadtxt(tmp_path / "second.dat", skiprows=1)
    joined = np.concatenate([first[first[:, 0] < 5.5e-6], second[second[:, 0] >= 5.5e-6]])
    write_wave(tmp_path / "thd.dat", {"time": joined[:, 0], "i(vout)": joined[:, 1]})
    result = run("thd", "up=thd.dat", "down=thd.dat", "i(vout)", "--start", "up=1u", "--start", "down=6u",
                 "--cycles", 4)
    assert result.figure("thd_up_dbc") == pytest.approx(-70, abs=0.1)
    assert result.figure("thd_down_dbc") == pytest.approx(-55, abs=0.1)
    assert result.figure("thd_dbc") == result.figures["thd_down_dbc"]


def test_start_labels_must_match_the_records(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {2: 0.01}, stop=11e-6)
    result = run("thd", "up=thd.dat", "down=thd.dat", "i(vout)", "--start", "up=1u", "--start", "middle=6u")
    assert result.returncode != 0 and not result.figures
    assert "missing ['down'], unused ['middle']" in result.stderr
