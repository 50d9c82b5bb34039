import re

CORNERS = ["ss_cold_rc_low", "ff_cold_rc_high"]

BIAS = {"ib_pb_ua": 50.1, "x_bottom_margin": 0.068, "mo_vsd_196u": 0.29, "casc_margin_196u": 0.16, "vfol": 1.13}
TUNE = {"k_itun20": 2.0, "e_minus_ve0_mv_itun20": -1.0, "ota_dc_gain": 207.0, "vf2_e_low": 0.26}


def write_run(root, bench, corner, where, log, post=None, status=0, stdout=""):
    out = root / f"{bench}-{corner}"
    folder = out / "spec" / bench / where
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    (root / f"{bench}-{corner}.rc").write_text(f"{status}\n")
    (root / f"{bench}-{corner}.txt").write_text(stdout)


def echoed(figures):
    return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + "".join(
        f"{name} = {value}\n" for name, value in figures.items())


def write_crossing(root, corner, gm=(20.3, 40.6, 81.2), mo_vsd_a=0.28, mo_margin_a=0.14, vf2=0.55, gm_status=0,
                   verdicts=("met", "met", "met")):
    stdout = ""
    for (row, itun), value, verdict in zip([("gm_20", "5u"), ("gm_40", "10u"), ("gm_80", "20u")], gm, verdicts):
        log = f"t_ready             =  3.0e-06\nready_us = 2.73\nvf2                 =  {vf2}\n"
        write_run(root, "gm", corner, f"{corner}_itun_{itun}", log, post=f"gm_us = {value}\n")
        stdout += f"row {row}, {verdict} on the schematic: {value} uS (at least 1) at {corner} itun={itun}\n"
    (root / f"gm-{corner}.txt").write_text(stdout)
    (root / f"gm-{corner}.rc").write_text(f"{gm_status}\n")
    headroom = (f"mo_vsd_a = {mo_vsd_a}\nmo_margin_a = {mo_margin_a}\nvf2                 =  {vf2}\n"
                f"node_e              =  0.990\nve0                 =  0.996\n")
    write_run(root, "headroom", corner, corner, headroom)
    write_run(root, "bias_block", corner, corner, echoed(BIAS))
    write_run(root, "tune_block", corner, corner, "vf2_v               =  0.5\n" + echoed(TUNE))


def crossings(run, *corners):
    return run("bench_table", "crossings", ".", "--config", "benches/crossings.toml", "--corners", *corners)


def table_cells(stdout, corner):
    for line in stdout.splitlines():
        if line.startswith(f"| {corner} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row for {corner} in\n{stdout}")


def test_crossing_table(run, tmp_path):
    for corner in CORNERS:
        write_crossing(tmp_path, corner)
    result = crossings(run, *CORNERS)
    assert result.returncode == 0, result.stderr
    cells = table_cells(result.stdout, CORNERS[0])
    assert cells[1:4] == ["20.30 met", "40.60 met", "81.20 met"]
    assert cells[5:10] == ["0.280", "0.140", "0.550", "0.290", "-6.0"]


def test_least_headroom_in_both_orders(run, tmp_path):
    write_crossing(tmp_path, CORNERS[0], mo_vsd_a=0.20, mo_margin_a=0.11)
    write_crossing(tmp_path, CORNERS[1], mo_vsd_a=0.22, mo_margin_a=0.08)
    first = crossings(run, *CORNERS)
    second = crossings(run, *CORNERS[::-1])
    for result in (first, second):
        assert result.returncode == 0, result.stderr
        assert "Least MO VSD - VDSAT in replica A: 0.080 V at ff_cold_rc_high, with 0.220 V across MO" in result.stdout


def test_missed_row_fails_and_is_listed(run, tmp_path):
    write_crossing(tmp_path, CORNERS[0], gm=(20.3, 40.6, 88.9), gm_status=1, verdicts=("met", "met", "missed"))
    result = crossings(run, CORNERS[0])
    assert result.returncode != 0
    assert "88.90 missed" in result.stdout
    assert re.search(r"ss_cold_rc_low: row gm_80 missed at 88\.90 uS", result.stdout)


def test_failed_run_fails(run, tmp_path):
    write_crossing(tmp_path, CORNERS[0], gm_status=1)
    result = crossings(run, CORNERS[0])
    assert result.returncode != 0
    assert "exited 1 with every row met" in result.stderr


def test_verdict_on_another_figure_fails(run, tmp_path):
    write_crossing(tmp_path, CORNERS[0])
    (tmp_path / f"gm-{CORNERS[0]}.txt").write_text(
        "row gm_20, met on the schematic: 81.2 uS (at least 18) at x\n"
        "row gm_40, met on the schematic: 40.6 uS (at least 36) at x\n"
        "row gm_80, met on the schematic: 81.2 uS (at least 72) at x\n")
    result = crossings(run, CORNERS[0])
    assert result.returncode != 0
    assert "row gm_20 judged" in result.stderr


def test_missing_headroom_fails(run, tmp_path):
    write_crossing(tmp_path, CORNERS[0])
    (tmp_path / f"headroom-{CORNERS[0]}" / "spec" / "headroom" / CORNERS[0] / "run.log").write_text("vf2 =  0.5\n")
    result = crossings(run, CORNERS[0])
    assert result.returncode != 0
    assert "mo_vsd_a absent" in result.stderr


def test_garbled_figure_fails(run, tmp_path):
    write_crossing(tmp_path, CORNERS[0])
    write_run(tmp_path, "tune_block", CORNERS[0], CORNERS[0], echoed(dict(TUNE, vf2_e_low="0.2G")))
    result = crossings(run, CORNERS[0])
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_block_table(run, tmp_path):
    write_run(tmp_path, "bias_block", "tt", "tt", "pb_v                =  0.6\n" + echoed(BIAS))
    write_run(tmp_path, "bias_block", "ff_hot", "ff_hot", echoed(dict(BIAS, ib_pb_ua=55.1)))
    result = run("bench_table", "blocks", ".", "--config", "benches/blocks.toml", "--corners", "tt", "ff_hot",
                 "--benches", "bias_block")
    assert result.returncode == 0, result.stderr
    assert "| ib_pb_ua | 50.1 | 55.1 |" in result.stdout
    assert "pb_v" not in result.stdout


def test_block_run_that_failed_fails(run, tmp_path):
    write_run(tmp_path, "bias_block", "tt", "tt", echoed(BIAS), status=2)
    result = run("bench_table", "blocks", ".", "--config", "benches/blocks.toml", "--corners", "tt",
                 "--benches", "bias_block")
    assert result.returncode != 0
    assert "exited 2" in result.stderr
