# Datasheet plots from the datasheet runs (make datasheet-runs) and the model's THD sweep

import argparse
import contextlib
import csv
import importlib
import io
import os
import re
import shlex
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import bench_table  # noqa: E402
import wavefile as wf  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "healm.toml")

VT = 0.25
GM_TOLERANCE = 0.10
WAKE_BAND = 0.02
THD_LIMIT_DBC = -45
THD_HEADER = ["gm_us", "vin_vpp", "thd_dbc"]
MAX_PNG_BYTES = 60_000

CORNER_STYLE = {"tt": ("tab:blue", "o"), "ss_cold": ("tab:green", "s"), "ff_hot": ("tab:red", "^")}
FIGURE = re.compile(r"^(\w+) = (\S+)$")

plt.rcParams.update({
    "figure.figsize": (6.4, 4.2),
    "figure.dpi": 100,
    "font.size": 10,
    "axes.titlesize": 11,
    "axes.grid": True,
    "grid.alpha": 0.3,
    "legend.fontsize": 9,
})


# Runs and their figures

def run_of(runs, bench, corner, itun, wave):
    """Folder of one signoff sim run, or None where the run failed and wrote no waveform.

    A run counts as failed only when signoff sim exited non-zero and the deck's wrdata file
    is absent. A run that exited 0 without it is an error, not a failure to step over.
    """
    out = os.path.join(runs, f"{bench}-{corner}-{itun}")
    status = bench_table.exit_status(out)
    folder = os.path.join(out, "spec", bench, f"{corner}_itun_{itun}")
    if os.path.isfile(os.path.join(folder, wave)):
        return out, folder
    if status == 0:
        raise wf.WaveError(f"{out}: signoff sim exited 0 but {folder} holds no {wave}")
    print(f"warning: {bench} at {corner}, ITUN {itun}: run failed (signoff sim exit {status}, "
          f"no {wave}; see {out}.txt)", file=sys.stderr)
    return out, None


def source_of(out):
    """What the run simulated: the core's extraction or its schematic."""
    netlists = os.path.join(out, "netlists")
    extracted = os.path.join(netlists, "healm_core.spice")
    if os.path.exists(os.path.join(netlists, "healm_core.schematic.spice")):
        return "schematic"
    try:
        with open(extracted) as handle:
            first = handle.readline()
    except OSError as error:
        raise wf.WaveError(f"cannot read {extracted}: {error.strerror}")
    if "extracted" not in first:
        raise wf.WaveError(f"{extracted}: neither an extraction nor a schematic")
    return "extracted core layout (C only), other blocks schematic"


def post_command(bench):
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            if "post" not in entry:
                raise wf.WaveError(f"{CONFIG}: bench {bench} has no post script")
            return shlex.split(entry["post"])
    raise wf.WaveError(f"{CONFIG}: no bench {bench}")


def measure(bench, folder):
    """Run the bench's own post script on a run folder, as signoff does, and keep its locals.

    gm.py, bw.py and settle.py compute everything inside main() and print only the figure, so
    we call main() with the bench's post arguments and take its locals when it returns. The
    plots then show exactly the conversion that the rows were judged by.
    """
    words = post_command(bench)
    script = next(word for word in words if word.endswith(".py"))
    arguments = words[words.index(script) + 1:]
    module = importlib.import_module(os.path.splitext(os.path.basename(script))[0])

    kept = {}

    def keep(frame, event, _):
        if event == "return" and frame.f_code is module.main.__code__:
            kept.update(frame.f_locals)

    saved_argv, saved_dir = sys.argv, os.environ.get("SIGNOFF_DIR")
    sys.argv = [script] + arguments
    os.environ["SIGNOFF_DIR"] = folder
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()) as errors:
            sys.setprofile(keep)
            try:
                module.main()
            finally:
                sys.setprofile(None)
    except SystemExit as stop:
        raise wf.WaveError(f"{script} on {folder}: {errors.getvalue().strip() or f'exit {stop.code}'}")
    finally:
        sys.argv = saved_argv
        if saved_dir is None:
            os.environ.pop("SIGNOFF_DIR", None)
        else:
            os.environ["SIGNOFF_DIR"] = saved_dir

    figures = {}
    for line in printed.getvalue().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = wf.parse_number(match.group(2), script)
    if not figures:
        raise wf.WaveError(f"{script} on {folder} printed no figure")
    return figures, kept


# Drawing

def note(axes, text):
    axes.text(0.99, 0.02, text, transform=axes.transAxes, ha="right", va="bottom", fontsize=8,
              color="0.3", bbox={"facecolor": "white", "edgecolor": "0.8", "alpha": 0.9})


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        raise wf.WaveError(f"{path} is {size} bytes, over {MAX_PNG_BYTES}")
    print(f"wrote {path} ({size} bytes)")


def single_source(sources, what):
    if len(set(sources)) != 1:
        raise wf.WaveError(f"{what}: the runs simulated different netlists: {sorted(set(sources))}")
    return sources[0]


# Gm against ITUN

def plot_gm_itun(args, path):
    itun_values = [wf.quantity(text) for text in args.gm_itun]
    sources, left_out = [], []
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})

    span = np.linspace(0, 1.1 * max(itun_values), 50)
    ideal = 1e6 * span / VT
    top.fill_between(1e6 * span, ideal * (1 - GM_TOLERANCE), ideal * (1 + GM_TOLERANCE), color="0.88",
                     label="ITUN / VT $\\pm$10 %")
    top.plot(1e6 * span, ideal, color="0.4", linestyle="--", linewidth=1, label="ITUN / VT")
    bottom.axhspan(-100 * GM_TOLERANCE, 100 * GM_TOLERANCE, color="0.88")
    bottom.axhline(0, color="0.4", linestyle="--", linewidth=1)

    for corner in args.corners:
        points = []
        for text, itun in zip(args.gm_itun, itun_values):
            out, folder = run_of(args.runs, "gm", corner, text, "levels.dat")
            if folder is None:
                print(f"warning: gm at {corner}, ITUN {text}: point left out", file=sys.stderr)
                left_out.append(f"{corner} {text}")
                continue
            figures, _ = measure("gm", folder)
            sources.append(source_of(out))
            points.append((itun, figures["gm_us"]))
            print(f"gm {corner} itun={text}: gm_us = {figures['gm_us']:.4g}, "
                  f"error = {100 * (figures['gm_us'] / (1e6 * itun / VT) - 1):+.2f} %")
        if not points:
            raise wf.WaveError(f"gm at {corner}: every run failed")
        itun, gm = np.array(points).T
        error = 100 * (gm / (1e6 * itun / VT) - 1)
        colour, marker = CORNER_STYLE.get(corner, ("black", "x"))
        top.plot(1e6 * itun, gm, color=colour, marker=marker, markersize=5, linewidth=1, label=corner)
        bottom.plot(1e6 * itun, error, color=colour, marker=marker, markersize=5, linewidth=1)

    top.set_xlim(0, 1e6 * span[-1])
    top.set_ylim(0, None)
    top.set_ylabel("Gm (uS)")
    top.set_title("Gm against ITUN, gm bench")
    top.legend(loc="upper left")
    bottom.set_ylim(-15, 15)
    bottom.set_xlabel("ITUN (uA)")
    bottom.set_ylabel("Error (%)")
    source = single_source(sources, "gm_itun")
    if left_out:
        source += "; failed runs left out: " + ", ".join(left_out)
    note(bottom, source)
    save(figure, path)


# Frequency response at 80 uS

def plot_freq_response(args, path):
    sources = []
    figure, axes = plt.subplots()
    gm_target = 1e6 * wf.quantity(args.bw_itun) / VT

    for corner in args.corners:
        out, folder = run_of(args.runs, "bw", corner, args.bw_itun, "bw.dat")
        if folder is None:
            raise wf.WaveError(f"bw at {corner}: no response to plot")
        figures, kept = measure("bw", folder)
        sources.append(source_of(out))
        frequency = kept["frequency"][:kept["usable"]]
        gain_db = 20 * np.log10(kept["gain"])
        bandwidth = figures["bw_mhz"]
        print(f"bw {corner} itun={args.bw_itun}: bw_mhz = {bandwidth:.4g}")
        colour, _ = CORNER_STYLE.get(corner, ("black", "x"))
        axes.semilogx(frequency[1:] / 1e6, gain_db[1:], color=colour, linewidth=1.2,
                      label=f"{corner}, {bandwidth:.1f} MHz")

    axes.axhline(-3, color="0.3", linestyle="--", linewidth=1, label="-3 dB")
    axes.set_xlim(1, 500)
    axes.set_ylim(-12, 2)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("|Gm(f)| / Gm(0) (dB)")
    axes.set_title(f"Frequency response at {gm_target:.0f} uS (ITUN {gm_target * VT:g} uA), bw bench")
    axes.legend(loc="lower left")
    note(axes, single_source(sources, "freq_response"))
    save(figure, path)


# Wake-up at the typical corner

def plot_wake_up(args, path):
    sources, ready_times = [], []
    figure, (whole, detail) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    detail.axhspan(1 - WAKE_BAND, 1 + WAKE_BAND, color="0.85", label="$\\pm$2 % band")

    for text in args.wake_itun:
        out, folder = run_of(args.runs, "wake", args.wake_corner, text, "wake.dat")
        if folder is None:
            raise wf.WaveError(f"wake at {args.wake_corner}, ITUN {text}: no waveform to plot")
        figures, kept = measure("wake", folder)
        if not np.isclose(kept["band"], WAKE_BAND * abs(kept["final"])):
            raise wf.WaveError(f"settle.py band {kept['band']} is not 2 % of the final value {kept['final']}")
        sources.append(source_of(out))

        # wake.dat holds no READY, so the time comes from the gm run at this corner and
        # ITUN, whose deck prints it and wakes through the same sequencer from the same PD fall
        _, gm_folder = run_of(args.runs, "gm", args.wake_corner, text, "levels.dat")
        if gm_folder is None:
            raise wf.WaveError(f"gm at {args.wake_corner}, ITUN {text}: no READY time for the wake-up plot")
        ready = bench_table.one(bench_table.run_figures(gm_folder), "ready_us", gm_folder)
        ready_times.append(ready)

        start = kept["args"].t0
        time = 1e6 * (kept["time"] - start)
        relative = kept["signal"] / kept["final"]
        settled = figures["wake_us"]
        gm = 1e6 * wf.quantity(text) / VT
        after_ready = (time >= ready) & (time <= ready + 0.1)
        kick = np.max(np.abs(relative[after_ready] - 1)) if np.any(after_ready) else float("nan")
        print(f"wake {args.wake_corner} itun={text}: wake_us = {settled:.4g}, ready_us = {ready:.4g} (gm run), "
              f"final iout = {1e6 * kept['final']:.4g} uA, largest move in 0.1 us after READY = "
              f"{100 * kick:.2f} % ({1e6 * kick * abs(kept['final']):.3g} uA)")
        line, = whole.plot(time, relative, linewidth=1.1, label=f"{gm:.0f} uS, within 2 % at {settled:.2f} us")
        detail.plot(time, relative, linewidth=1.1, color=line.get_color())
        detail.plot([settled], [np.interp(settled, time, relative)], marker="o", markersize=5,
                    color=line.get_color())

    for axes in (whole, detail):
        for ready in sorted(set(round(value, 3) for value in ready_times)):
            axes.axvline(ready, color="0.2", linestyle=":", linewidth=1.2)
    whole.plot([], [], color="0.2", linestyle=":", label="READY, " + ", ".join(
        f"{value:.3f} us" for value in sorted(set(round(value, 3) for value in ready_times))))
    whole.set_xlim(0, time[-1])
    whole.set_ylabel("Iout / final")
    whole.set_title(f"Wake-up at {args.wake_corner}, 0.2 V differential input from 0.8 us, wake bench")
    whole.legend(loc="upper right", fontsize=8)
    detail.set_ylim(1 - 3 * WAKE_BAND, 1 + 3 * WAKE_BAND)
    detail.set_xlabel("Time from PD falling (us)")
    detail.set_ylabel("Iout / final")
    detail.legend(loc="upper right", fontsize=8)
    note(detail, single_source(sources, "wake_up"))
    save(figure, path)


# THD against Gm from the model's sweep

def read_thd_sweep(path):
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise wf.WaveError(f"cannot read {path}: {error.strerror}")
    rows = list(csv.reader(lines))
    if not rows or [name.strip() for name in rows[0]] != THD_HEADER:
        raise wf.WaveError(f"{path}: header must be {','.join(THD_HEADER)}")
    points = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(THD_HEADER):
            raise wf.WaveError(f"{path}: row {number} has {len(row)} fields, need {len(THD_HEADER)}")
        points.append([wf.parse_number(field.strip(), f"{path}: row {number}") for field in row])
    if not points:
        raise wf.WaveError(f"{path}: no data rows")
    return np.array(points)


def plot_thd_gm(args, path):
    if not args.thd_csv:
        raise wf.WaveError("no THD sweep given (--thd-csv)")
    if not os.path.exists(args.thd_csv):
        raise wf.WaveError(f"{args.thd_csv} does not exist; make thd-sweep writes it, "
                           "or give another file of the same header as THD_CSV=FILE")
    points = read_thd_sweep(args.thd_csv)
    figure, axes = plt.subplots()
    for amplitude in np.unique(points[:, 1]):
        curve = points[points[:, 1] == amplitude]
        curve = curve[np.argsort(curve[:, 0])]
        if len(curve) < 2:
            raise wf.WaveError(f"{args.thd_csv}: {amplitude:g} Vpp has {len(curve)} point, need 2")
        if np.any(np.diff(curve[:, 0]) == 0):
            raise wf.WaveError(f"{args.thd_csv}: {amplitude:g} Vpp repeats a Gm")
        axes.plot(curve[:, 0], curve[:, 2], marker="o", markersize=4, linewidth=1.2, label=f"{amplitude:g} Vpp")
        print(f"thd {amplitude:g} Vpp: worst {np.max(curve[:, 2]):.4g} dBc")
    axes.axhline(THD_LIMIT_DBC, color="tab:red", linestyle="--", linewidth=1, label="-45 dBc limit")
    axes.set_ylim(None, max(THD_LIMIT_DBC + 5, np.max(points[:, 2]) + 5))
    axes.set_xlabel("Gm (uS)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD against Gm, real-number model")
    axes.legend(loc="best")
    note(axes, f"model, {os.path.relpath(args.thd_csv, ROOT)}")
    save(figure, path)


PLOTS = {
    "gm_itun": plot_gm_itun,
    "freq_response_80": plot_freq_response,
    "wake_up": plot_wake_up,
    "thd_gm": plot_thd_gm,
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim runs and the model's THD sweep.")
    parser.add_argument("--runs", required=True, help="folder of the runs, one BENCH-CORNER-ITUN folder with .rc each")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--gm-itun", nargs="+", help="ITUN of the gm runs (4u ...)")
    parser.add_argument("--bw-itun", default="20u", help="ITUN of the bw runs")
    parser.add_argument("--wake-itun", nargs="+", help="ITUN of the wake runs")
    parser.add_argument("--wake-corner", default="tt")
    parser.add_argument("--thd-csv", help="THD sweep with header gm_us,vin_vpp,thd_dbc")
    parser.add_argument("--plots", nargs="+", choices=list(PLOTS), default=list(PLOTS))
    args = parser.parse_args()
    if "gm_itun" in args.plots and not args.gm_itun:
        parser.error("gm_itun needs --gm-itun")
    if "wake_up" in args.plots and not (args.wake_itun and args.gm_itun):
        parser.error("wake_up needs --wake-itun, and --gm-itun for the READY times")

    os.makedirs(args.out, exist_ok=True)
    failed = []
    for name in args.plots:
        try:
            PLOTS[name](args, os.path.join(args.out, f"{name}.png"))
        except (wf.WaveError, KeyError) as error:
            plt.close("all")
            print(f"datasheet_plots.py: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet_plots.py: {len(failed)} plots not written: {' '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
