import numpy as np
import pytest

from wave_tools import write_wave

FREQ = 1e6
TONE = 0.02
MID = 0.9
SEGMENT = 1e-6

# Segment order: rest, Gm at three output levels, output swing both ways, then 1.5 cycles of
# tone a pin, read from a quarter cycle in
LEVELS = [
    (0.0, 0.0, 0.0), (0.1, 0.0, 0.0), (-0.1, 0.0, 0.0), (0.1, 0.3, 0.0), (-0.1, 0.3, 0.0),
    (0.1, -0.3, 0.0), (-0.1, -0.3, 0.0), (0.0, 0.0, 0.2), (0.0, 0.0, -0.2),
]
TONE_PINS = ["inp", "inn", "outp", "outn"]

NOMINAL = dict(gm=40e-6, gm_slope=0.01, rout=4.7e6, icm=20e-6, cinp=240e-15, cinn=260e-15,
               coutp=150e-15, coutn=170e-15, gin=0.0, drift=0.0)


def middle(index):
    start = index * SEGMENT
    return f"{start + 0.2 * SEGMENT:.3e},{start + 0.8 * SEGMENT:.3e}"


def tone_start(pin):
    return len(LEVELS) * SEGMENT + TONE_PINS.index(pin) * 1.5 / FREQ


def read_start(pin):
    return tone_start(pin) + 0.25 / FREQ


def record(path, seed=3, stop=None, **changes):
    """Norton model of the macro: Gm and 1/Rout split evenly over the two outputs."""
    model = dict(NOMINAL, **changes)
    stop = stop or tone_start("outn") + 1.6 / FREQ
    steps = np.random.default_rng(seed).uniform(1e-9, 5e-9, int(stop / 2e-9) + 10)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= stop]

    segment = np.minimum((time // SEGMENT).astype(int), len(LEVELS))
    table = np.array(LEVELS + [(0.0, 0.0, 0.0)])
    vin, common, swing = table[segment].T

    omega = 2 * np.pi * FREQ
    tones, slopes = {}, {}
    for pin in TONE_PINS:
        start = tone_start(pin)
        on = (time >= start) & (time < start + 1.5 / FREQ)
        tones[pin] = np.where(on, TONE * np.sin(omega * (time - start)), 0.0)
        slopes[pin] = np.where(on, TONE * omega * np.cos(omega * (time - start)), 0.0)

    gm = model["gm"] * (1 + model["gm_slope"] * common / 0.3)
    conductance = 1 / model["rout"]
    drift = model["drift"] * time
    columns = {"time": time}
    columns["vinp"] = MID + vin / 2 + tones["inp"]
    columns["iinp"] = model["cinp"] * slopes["inp"] + model["gin"] * tones["inp"] + drift
    columns["vinn"] = MID - vin / 2 + tones["inn"]
    columns["iinn"] = model["cinn"] * slopes["inn"] + model["gin"] * tones["inn"] + drift
    for pin, sign, capacitance in (("outp", 1, "coutp"), ("outn", -1, "coutn")):
        offset = common + sign * swing + tones[pin]
        columns[f"v{pin}"] = MID + offset
        columns[f"i{pin}"] = (model["icm"] + sign * gm * vin / 2 - conductance * offset
                              - model[capacitance] * slopes[pin] + drift)
    write_wave(path, columns)


def arguments(order=(0, 1), swing_order=(0, 1), **tones):
    pairs = {"--gm": (1, 2), "--gm-out-high": (3, 4), "--gm-out-low": (5, 6)}
    args = ["pins.dat", "--rest", middle(0)]
    for option, pair in pairs.items():
        args += [option, middle(pair[order[0]]), middle(pair[order[1]])]
    args += ["--swing", middle(7 + swing_order[0]), middle(7 + swing_order[1])]
    for pin in TONE_PINS:
        args += [f"--tone-{pin}", tones.get(pin, f"{read_start(pin):.4e}")]
    return args


def test_known_figures(run, tmp_path):
    record(tmp_path / "pins.dat")
    result = run("pins", *arguments())
    assert result.figure("cin_inp_ff") == pytest.approx(240, rel=1e-4)
    assert result.figure("cin_inn_ff") == pytest.approx(260, rel=1e-4)
    assert result.figure("cout_outp_ff") == pytest.approx(150, rel=1e-4)
    assert result.figure("cout_outn_ff") == pytest.approx(170, rel=1e-4)
    assert result.figure("rout_diff_mohm") == pytest.approx(4.7, rel=1e-6)
    assert result.figure("gm_rout") == pytest.approx(188, rel=1e-6)
    assert result.figure("icm_ua") == pytest.approx(20, rel=1e-6)
    assert result.figure("gm_us") == pytest.approx(40, rel=1e-6)
    assert result.figure("gm_out_high_us") == pytest.approx(40.4, rel=1e-6)
    assert result.figure("gm_out_low_us") == pytest.approx(39.6, rel=1e-6)


def test_window_order_does_not_matter(run, tmp_path):
    record(tmp_path / "pins.dat", gm=20e-6, rout=9e6, icm=-3e-6)
    result = run("pins", *arguments(order=(1, 0), swing_order=(1, 0)))
    assert result.figure("gm_us") == pytest.approx(20, rel=1e-6)
    assert result.figure("rout_diff_mohm") == pytest.approx(9, rel=1e-6)
    assert result.figure("gm_rout") == pytest.approx(180, rel=1e-6)
    assert result.figure("icm_ua") == pytest.approx(-3, rel=1e-6)


def test_conductance_and_drift_stay_out_of_capacitance(run, tmp_path):
    record(tmp_path / "pins.dat", gin=5e-6, rout=0.1e6, drift=1.0)
    result = run("pins", *arguments())
    assert result.figure("cin_inp_ff") == pytest.approx(240, rel=1e-4)
    assert result.figure("cin_inn_ff") == pytest.approx(260, rel=1e-4)
    assert result.figure("cout_outp_ff") == pytest.approx(150, rel=1e-4)
    assert result.figure("cout_outn_ff") == pytest.approx(170, rel=1e-4)


def test_tone_read_on_the_wrong_pin_fails(run, tmp_path):
    record(tmp_path / "pins.dat")
    result = run("pins", *arguments(inp=f"{read_start('inn'):.4e}"))
    assert result.returncode != 0 and not result.figures
    assert "no tone" in result.stderr


def test_record_too_short_fails(run, tmp_path):
    record(tmp_path / "pins.dat", stop=read_start("outn") + 0.9 / FREQ)
    result = run("pins", *arguments())
    assert result.returncode != 0 and not result.figures
    assert "cycles" in result.stderr


def test_output_swing_missing_fails(run, tmp_path):
    record(tmp_path / "pins.dat")
    args = arguments()
    swing = args.index("--swing")
    args[swing + 2] = args[swing + 1]
    result = run("pins", *args)
    assert result.returncode != 0 and not result.figures
    assert "output levels" in result.stderr


def test_missing_column_fails(run, tmp_path):
    record(tmp_path / "pins.dat")
    text = (tmp_path / "pins.dat").read_text().replace("ioutn", "iout2", 1)
    (tmp_path / "pins.dat").write_text(text)
    result = run("pins", *arguments())
    assert result.returncode != 0 and not result.figures
    assert "ioutn" in result.stderr


def test_garbled_number_fails(run, tmp_path):
    record(tmp_path / "pins.dat")
    lines = (tmp_path / "pins.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "pins.dat").write_text("\n".join(lines) + "\n")
    result = run("pins", *arguments())
    assert result.returncode != 0 and not result.figures
    assert "not a number" in result.stderr
