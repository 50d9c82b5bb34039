import numpy as np
import pytest

from wave_tools import write_wave

SCRIPTS = {
    "gm": ["v(vd)", "i(vout)", "--a", "0.5u,1.5u", "--b", "3u,4u"],
    "bw": ["v(vd)", "i(vout)", "2u", "--dt", "100p"],
    "thd": ["i(vsine)", "--start", "1u", "--cycles", "4"],
    "settle": ["i(vwake)", "1u"],
    "drift": ["i(vwake)", "5u,6u", "8u,9u"],
}


def good_lines(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    after = np.maximum(time - 2e-6, 0)
    tau = 1 / (2 * np.pi * 30e6)
    wake = 40e-6 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 0.3e-6))
    sine = 20e-6 * np.sin(2 * np.pi * 1e6 * time) + 0.1e-6 * np.sin(4 * np.pi * 1e6 * time)
    path = tmp_path / "wave.dat"
    write_wave(path, {
        "time": time,
        "v(vd)": np.where(time >= 2e-6, 0.02, 0.0),
        "i(vout)": 80e-6 * 0.02 * (1 - np.exp(-after / tau)),
        "i(vsine)": sine,
        "i(vwake)": wake,
    })
    return path.read_text().splitlines(keepends=True)


def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields) + "\n"
    return lines


CORRUPTIONS = {
    "empty": lambda lines: [],
    "blank_lines": lambda lines: ["\n", "  \n"],
    "header_only": lambda lines: lines[:1],
    "no_header": lambda lines: lines[1:],
    "renamed_columns": lambda lines: [" time a b c d\n"] + lines[1:],
    "text_field": lambda lines: replace_field(lines, 5, 1, "abc"),
    "nan_field": lambda lines: replace_field(lines, 5, 2, "nan"),
    "inf_field": lambda lines: replace_field(lines, 5, 2, "inf"),
    "overflow_field": lambda lines: replace_field(lines, 5, 2, "1e999"),
    "garbled_number": lambda lines: replace_field(lines, 5, 4, "1.2.3e-6"),
    "missing_field": lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1]) + "\n"] + lines[6:],
    "extra_field": lambda lines: lines[:5] + [lines[5].rstrip("\n") + " 0.0\n"] + lines[6:],
    "repeated_time": lambda lines: replace_field(lines, 6, 0, lines[5].split()[0]),
    "time_backwards": lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],
    "second_sweep": lambda lines: lines + lines[1:],
}


@pytest.mark.parametrize("script", SCRIPTS)
def test_good_file_passes(run, tmp_path, script):
    good_lines(tmp_path)
    result = run(script, "wave.dat", *SCRIPTS[script])
    assert result.returncode == 0, result.stderr
    assert len(result.figures) == 1


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_file_fails(run, tmp_path, script):
    result = run(script, "absent.dat", *SCRIPTS[script])
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("corruption", CORRUPTIONS)
@pytest.mark.parametrize("script", SCRIPTS)
def test_bad_file_fails(run, tmp_path, script, corruption):
    lines = CORRUPTIONS[corruption](good_lines(tmp_path))
    (tmp_path / "wave.dat").write_text("".join(lines))
    result = run(script, "wave.dat", *SCRIPTS[script])
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "error" in result.stderr
