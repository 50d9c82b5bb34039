# Tables of the figures that signoff sim runs printed, for the block benches and the crossings

import argparse
import glob
import os
import re

import wavefile as wf

# ngspice meas lines pad the name, echo and print lines do not
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s+(\S+)(?:\s.*)?$")
ECHOED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
ROW = re.compile(r"^row (\w+), (met|missed) on the (\w+): (\S+) ")

GM_ROWS = [("gm_20", "5u"), ("gm_40", "10u"), ("gm_80", "20u")]

BLOCK_COLUMNS = [
    ("bias_block", "ib_pb_ua", "IB (uA)", 1, "{:.2f}"),
    ("bias_block", "x_bottom_margin", "X sink VDS - VDSAT (V)", 1, "{:.3f}"),
    ("bias_block", "mo_vsd_196u", "MO VSD at 196 uA (V)", 1, "{:.3f}"),
    ("bias_block", "casc_margin_196u", "MO cascode margin at 196 uA (V)", 1, "{:.3f}"),
    ("bias_block", "vfol", "VFOL (V)", 1, "{:.3f}"),
    ("tune_block", "k_itun20", "K at ITUN 20 uA", 1, "{:.3f}"),
    ("tune_block", "e_minus_ve0_mv_itun20", "E - VE0 at ITUN 20 uA (mV)", 1, "{:.1f}"),
    ("tune_block", "ota_dc_gain", "OTA gain", 1, "{:.0f}"),
    ("tune_block", "vf2_e_low", "OTA output floor (V)", 1, "{:.3f}"),
]


def read_log(path, echoed_only=False):
    """Figures of one run log, name to the values in the order printed."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise wf.WaveError(f"cannot read {path}: {error.strerror}")
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = (ECHOED if echoed_only else FIGURE).match(line.rstrip())
        if not match:
            continue
        value = wf.parse_number(match.group(2), f"{path}:{number}")
        figures.setdefault(match.group(1), []).append(value)
    return figures


def run_folder(out, bench, where):
    """The one run folder of a bench at a corner, optionally at an ITUN value."""
    folder = os.path.join(out, "spec", bench, where)
    if not os.path.isdir(folder):
        found = sorted(glob.glob(os.path.join(out, "spec", bench, "*")))
        raise wf.WaveError(f"no run {folder}; {out} holds {' '.join(found) or 'no runs of ' + bench}")
    return folder


def run_figures(folder, echoed_only=False):
    figures = read_log(os.path.join(folder, "run.log"), echoed_only)
    post = os.path.join(folder, "post.log")
    if os.path.exists(post):
        for name, values in read_log(post).items():
            figures.setdefault(name, []).extend(values)
    return figures


def one(figures, name, where):
    values = figures.get(name)
    if not values:
        raise wf.WaveError(f"{where}: figure {name} absent")
    if len(values) != 1:
        raise wf.WaveError(f"{where}: figure {name} printed {len(values)} times")
    return values[0]


def exit_status(out):
    path = out + ".rc"
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as error:
        raise wf.WaveError(f"cannot read {path}: {error.strerror}")
    if not re.fullmatch(r"\d+", text):
        raise wf.WaveError(f"{path}: not an exit status: {text!r}")
    return int(text)


def row_verdicts(out):
    """signoff's own verdict on each row that it printed for a run."""
    path = out + ".txt"
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise wf.WaveError(f"cannot read {path}: {error.strerror}")
    verdicts = {}
    for line in lines:
        match = ROW.match(line)
        if match:
            verdicts[match.group(1)] = (match.group(2), wf.parse_number(match.group(4), path))
    return verdicts


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


# Block benches: every echoed figure against every corner

def block_table(root, bench, corners):
    columns = []
    for corner in corners:
        out = os.path.join(root, f"{bench}-{corner}")
        status = exit_status(out)
        if status != 0:
            raise wf.WaveError(f"{out}: signoff sim exited {status}")
        figures = run_figures(run_folder(out, bench, corner), echoed_only=True)
        if not figures:
            raise wf.WaveError(f"{out}: no figures printed")
        columns.append(figures)
    names = list(columns[0])
    for corner, figures in zip(corners, columns):
        if list(figures) != names:
            raise wf.WaveError(f"{bench} at {corner} printed other figures than at {corners[0]}")
    rows = []
    for name in names:
        cells = [f"{one(figures, name, f'{bench} {corner}'):.4g}" for corner, figures in zip(corners, columns)]
        rows.append([name] + cells)
    return markdown(["Figure"] + list(corners), rows)


def blocks(args):
    parts = []
    for bench in args.benches:
        parts.append(f"{bench}, signoff sim {args.config} {bench}, schematic\n\n"
                     + block_table(args.root, bench, args.corners))
    return "\n\n".join(parts), []


# Crossings: whole circuit and blocks at each crossing

def crossing_row(root, corner, misses):
    gm_out = os.path.join(root, f"gm-{corner}")
    verdicts = row_verdicts(gm_out)
    status = exit_status(gm_out)
    cells = [corner]
    ready = []
    for row, itun in GM_ROWS:
        where = f"{corner}_itun_{itun}"
        figures = run_figures(run_folder(gm_out, "gm", where))
        gm = one(figures, "gm_us", where)
        ready.append(one(figures, "ready_us", where))
        if row not in verdicts:
            raise wf.WaveError(f"{gm_out}.txt: no verdict on row {row}")
        verdict, judged = verdicts[row]
        if abs(judged - gm) > 1e-3 * abs(gm):
            raise wf.WaveError(f"{gm_out}.txt: row {row} judged {judged}, the run at {itun} gave {gm}")
        if verdict != "met":
            misses.append(f"{corner}: row {row} {verdict} at {gm:.2f} uS")
        cells.append(f"{gm:.2f} {verdict}")
    if status != 0 and not any(miss.startswith(corner + ":") for miss in misses):
        raise wf.WaveError(f"{gm_out}: signoff sim exited {status} with every row met")
    cells.append(f"{max(ready):.3f}")

    headroom_out = os.path.join(root, f"headroom-{corner}")
    if exit_status(headroom_out) != 0:
        raise wf.WaveError(f"{headroom_out}: signoff sim exited {exit_status(headroom_out)}")
    headroom = run_figures(run_folder(headroom_out, "headroom", corner))
    where = f"headroom {corner}"
    mo_vsd_a = one(headroom, "mo_vsd_a", where)
    mo_margin_a = one(headroom, "mo_margin_a", where)
    vf2 = one(headroom, "vf2", where)
    e_minus_ve0 = 1000 * (one(headroom, "node_e", where) - one(headroom, "ve0", where))

    blocks = {}
    for bench in ("bias_block", "tune_block"):
        out = os.path.join(root, f"{bench}-{corner}")
        if exit_status(out) != 0:
            raise wf.WaveError(f"{out}: signoff sim exited {exit_status(out)}")
        blocks[bench] = run_figures(run_folder(out, bench, corner), echoed_only=True)
    floor = one(blocks["tune_block"], "vf2_e_low", f"tune_block {corner}")

    cells += [f"{mo_vsd_a:.3f}", f"{mo_margin_a:.3f}", f"{vf2:.3f}", f"{vf2 - floor:.3f}", f"{e_minus_ve0:.1f}"]
    block_cells = [corner]
    for bench, name, _, scale, form in BLOCK_COLUMNS:
        block_cells.append(form.format(scale * one(blocks[bench], name, f"{bench} {corner}")))
    return cells, block_cells, (mo_margin_a, mo_vsd_a)


def crossings(args):
    misses = []
    circuit_rows, block_rows, headroom = [], [], []
    for corner in args.corners:
        cells, block_cells, (mo_margin_a, mo_vsd_a) = crossing_row(args.root, corner, misses)
        circuit_rows.append(cells)
        block_rows.append(block_cells)
        headroom.append((mo_margin_a, mo_vsd_a, corner))
    least, vsd, where = min(headroom)
    circuit = markdown(["Crossing", "Gm at ITUN 5 uA (uS)", "Gm at ITUN 10 uA (uS)", "Gm at ITUN 20 uA (uS)",
                        "READY (us)", "MO VSD, replica A (V)", "MO VSD - VDSAT (V)", "VF2 (V)", "VF2 above OTA floor (V)",
                        "E - VE0 (mV)"], circuit_rows)
    block = markdown(["Crossing"] + [title for _, _, title, _, _ in BLOCK_COLUMNS], block_rows)
    text = (f"Whole circuit, signoff sim {args.config}: Gm rows as signoff judged them, on the extracted "
            f"core; headroom on the schematic at ITUN 20 uA, 0.2 us after READY\n\n{circuit}\n\n"
            f"Least MO VSD - VDSAT in replica A: {least:.3f} V at {where}, with {vsd:.3f} V across MO\n\n"
            f"Block benches, schematic\n\n{block}")
    return text, misses


def main():
    parser = argparse.ArgumentParser(description="Tables of the figures of signoff sim runs.")
    parser.add_argument("mode", choices=["blocks", "crossings"])
    parser.add_argument("root", help="folder of the runs, one BENCH-CORNER folder with .txt and .rc each")
    parser.add_argument("--config", required=True, help="configuration that the runs used, for the caption")
    parser.add_argument("--corners", required=True, nargs="+")
    parser.add_argument("--benches", nargs="+", default=["bias_block", "tune_block"])
    args = parser.parse_args()

    text, misses = (blocks if args.mode == "blocks" else crossings)(args)
    print(text)
    if misses:
        print("\nMissed:\n" + "\n".join(misses))
        raise wf.WaveError(f"{len(misses)} rows missed")


if __name__ == "__main__":
    wf.run(main)
