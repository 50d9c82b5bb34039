# Model bench: block runs, the model's fit, the model in Icarus, and the whole circuit for reference

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

import model_fit as fit
import wavefile as wf

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TARGETS = [(5e-6, 20), (10e-6, 40), (20e-6, 80)]
VT = 0.25
LEVELS = 10
LEVEL_START = 1.0e-6
LEVEL_SPAN = 0.25e-6
TPLATE = 0.75e-6
FIT_MARGIN = 0.09
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# The stand-in's law before the law run: K falls 1/e per 0.216 V, I_A and I_B at K (IB +- iR)
START_LAW = {"a0": np.log(70e-6), "a1": -1 / 0.216, "a2": 0.0, "a3": 0.0,
             "b0": np.log(30e-6), "b1": -1 / 0.216, "b2": 0.0, "b3": 0.0}


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {' '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def run_deck(env, name, body, params, title):
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    lines = [title,
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    lines += [f".include {os.path.join(ROOT, path)}" for path in body]
    lines.append(".end")
    with open(os.path.join(folder, "deck.sp"), "w") as deck:
        deck.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(folder, "run.log")).read()
    if status != 0 or re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", text,
                                re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed in {folder} (see run.log)")
    return folder


def figures_of(text, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise BenchError(f"{where}: printed no figure")
    return found


def run_script(args, cwd):
    result = subprocess.run([sys.executable] + args, cwd=cwd, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=cwd))
    if result.returncode != 0:
        raise BenchError(f"{' '.join(args)}: {result.stderr.strip()}")
    return figures_of(result.stdout, args[0])


# Block runs

def tune_run(env, name, itun, law, cvf2):
    params = dict(law, itun=itun, cvf2=cvf2)
    folder = run_deck(env, name, ["benches/model/tune_block.sp"], params,
                      "Healm model block run: tuning loop")
    time, (dv, vf1, eb) = wf.load(os.path.join(folder, "tune.dat"), ["dv", "v(vf1)", "v(eb)"])
    return {"time": time, "dv": dv,
            "dv_final": fit.window_mean(time, dv, 3.7e-6, 4.0e-6),
            "vf1": fit.window_mean(time, vf1, 3.7e-6, 4.0e-6),
            "eb": fit.window_mean(time, eb, 3.7e-6, 4.0e-6)}


def law_run(env, vf1, eb):
    folder = run_deck(env, "law", ["benches/model/law.sp"], {"vf1_level": vf1, "eb_level": eb},
                      "Healm model block run: K law")
    columns = ["v(dv)", "vin", "iout", "ia", "ib", "ivf2", "fg_main", "fg_rep"]
    time, (dv, vin, iout, ia, ib, ivf2, fg_main, fg_rep) = wf.load(os.path.join(folder, "law.dat"), columns)
    levels = []
    for k in range(LEVELS):
        t0 = LEVEL_START + k * LEVEL_SPAN
        plus = (t0 + 0.07e-6, t0 + 0.12e-6)
        minus = (t0 + 0.195e-6, t0 + 0.245e-6)
        whole = (t0 + 0.07e-6, t0 + 0.245e-6)
        gm = ((fit.window_mean(time, iout, *plus) - fit.window_mean(time, iout, *minus))
              / (fit.window_mean(time, vin, *plus) - fit.window_mean(time, vin, *minus)))
        levels.append({
            "dv": fit.window_mean(time, dv, *whole),
            "gm": gm,
            "ia": -fit.window_mean(time, ia, *whole),
            "ib": fit.window_mean(time, ib, *whole),
            "fg_main": fit.window_mean(time, fg_main, *whole),
        })
    # VF2's load from the charge of each 60 mV step
    charges = []
    for k in range(1, LEVELS):
        t_step = LEVEL_START + k * LEVEL_SPAN
        keep = (time >= t_step - 5e-9) & (time <= t_step + 0.1e-6)
        charges.append(np.trapezoid(ivf2[keep], time[keep]) / (levels[k]["dv"] - levels[k - 1]["dv"]))
    return levels, float(np.median(charges))


def shape_run(env, vf1, eb, dvs):
    params = {"vf1_level": vf1, "eb_level": eb, "dv20": dvs[20], "dv40": dvs[40], "dv80": dvs[80]}
    folder = run_deck(env, "shape", ["benches/model/shape.sp"], params,
                      "Healm model block run: pole, third-order term and drift")
    columns = ["v(dv)", "vin", "iout", "fg_main", "fg_rep"]
    time, (dv, vin, iout, fg_main, fg_rep) = wf.load(os.path.join(folder, "shape.dat"), columns)

    # Step record alone, for the bandwidth script
    keep = time <= 1.45e-6
    with open(os.path.join(folder, "step.dat"), "w") as out:
        out.write("time vin iout\n")
        for row in zip(time[keep], vin[keep], iout[keep]):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    pole = run_script([os.path.join(ROOT, "scripts/bw.py"), "step.dat", "vin", "iout", "1.2u"], folder)

    # The last whole cycle of each sine
    ramps = {}
    for target, start in ((20, 2.1e-6), (40, 3.75e-6), (80, 5.4e-6)):
        keep = (time >= start) & (time <= start + 1.0e-6)
        ramps[target] = fit.static_terms(time[keep], vin[keep], iout[keep])

    drift = (fit.slope(time, fg_main, 6.65e-6, 7.4e-6), fit.slope(time, fg_rep, 6.65e-6, 7.4e-6))
    return pole["bw_mhz"] * 1e6, ramps, drift


# Whole circuit at one target, the gm deck itself

def reference_run(env, itun, target):
    folder = run_deck(env, f"reference_{target}", ["benches/harness.sp", "benches/dut_cosim.sp", "benches/levels.sp"],
                      {"itun": itun}, "Healm model reference: whole circuit, Gm from two DC levels")
    gm = run_script([os.path.join(ROOT, "scripts/gm.py"), "levels.dat", "vin", "iout",
                     "--a", "2.46u,2.66u", "--b", "2.86u,3.06u"], folder)
    return gm["gm_us"]


# Model in Icarus

def compile_testbench(folder, testbench):
    os.makedirs(folder, exist_ok=True)
    sources = [os.path.join(ROOT, path) for path in
               (f"model/{testbench}.sv", "model/healm_gm.sv", "rtl/healm_seq.sv")]
    command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", f"{testbench}.vvp"]
    compiled = subprocess.run(command + sources, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")


def run_testbench(folder, testbench, plusargs, where):
    run = subprocess.run(["vvp", "-n", f"{testbench}.vvp"] + plusargs, cwd=folder,
                         capture_output=True, text=True)
    if run.returncode != 0 or "fatal" in (run.stdout + run.stderr).lower():
        raise BenchError(f"{where}: {run.stdout.strip()} {run.stderr.strip()}")
    return figures_of(run.stdout, where)


def model_runs(folder, params_path):
    compile_testbench(folder, "tb_gm")
    return {target: run_testbench(folder, "tb_gm", [f"+healm_params={params_path}", f"+itun={itun:g}"],
                                  f"model at {target} uS")
            for itun, target in TARGETS}


def thd_point(folder, params_path, itun, vpp):
    """Model Gm (uS) and THD (dBc) at one ITUN and amplitude; tb_thd must be compiled in folder."""
    where = f"model THD run at {itun:g} A, {vpp:g} Vpp"
    printed = run_testbench(folder, "tb_thd", [f"+healm_params={params_path}", f"+itun={itun:g}",
                                               f"+vpp={vpp:g}", "+out=thd.dat"], where)
    if "gm_us" not in printed:
        raise BenchError(f"{where}: no gm_us printed")
    thd = run_script([os.path.join(ROOT, "scripts/thd.py"), "thd.dat", "iout", "--start", "3.9u",
                      "--cycles", "4"], folder)["thd_dbc"]
    return printed["gm_us"], thd


def main():
    parser = argparse.ArgumentParser(description="Fit the Healm model to block runs and compare its Gm with the whole circuit.")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "3")),
                        help="ngspice runs at once (default 3, or MODEL_JOBS)")
    args = parser.parse_args()
    env = environment()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs))

    # VF1 and EB levels from the loop with the stand-in's starting law, beside two references
    start = pool.submit(tune_run, env, "tune_start", 10e-6, START_LAW, 1e-12)
    references = {target: pool.submit(reference_run, env, itun, target)
                  for itun, target in TARGETS if target != 40}
    start = start.result()

    # K law of the main pair and the replica
    law = pool.submit(law_run, env, start["vf1"], start["eb"])
    references[40] = pool.submit(reference_run, env, 10e-6, 40)
    levels, cvf2 = law.result()

    # Levels around the three targets only: at the ends of the sweep a stack leaves saturation
    # (ss_cold: the main pair's Gm stops rising near 100 uS), which no cubic follows
    rough = {target: fit.rough_crossing([level["dv"] for level in levels],
                                        [level["ia"] - level["ib"] for level in levels], 4 * itun)
             for itun, target in TARGETS}
    levels = [level for level in levels
              if rough[80] - FIT_MARGIN <= level["dv"] <= rough[20] + FIT_MARGIN]
    dv = [level["dv"] for level in levels]
    gm_law = fit.log_cubic(dv, [level["gm"] for level in levels], "main pair Gm")
    rep_law = fit.log_cubic(dv, [level["ia"] - level["ib"] for level in levels], "replica I_A - I_B")
    a_law = fit.log_cubic(dv, [level["ia"] for level in levels], "replica I_A")
    b_law = fit.log_cubic(dv, [level["ib"] for level in levels], "replica I_B")
    fg_coupling = float(np.polyfit(dv, [level["fg_main"] for level in levels], 1)[0])
    dv_min, dv_max = min(dv), max(dv)

    # Ideal-balance steps for the shape run
    dvs = {target: fit.solve_falling(rep_law, 4 * itun, dv_min, dv_max) for itun, target in TARGETS}
    stand_in = {f"a{k}": a_law[k] for k in range(4)}
    stand_in.update({f"b{k}": b_law[k] for k in range(4)})
    shape = pool.submit(shape_run, env, start["vf1"], start["eb"], dvs)
    tunes = {target: pool.submit(tune_run, env, f"tune_{target}", itun, stand_in, cvf2)
             for itun, target in TARGETS}

    # Balance and settling of the loop
    demand, itun_values, taus, delays = [], [], [], []
    for itun, target in TARGETS:
        tune = tunes[target].result()
        demand.append(fit.log_cubic_value(rep_law, tune["dv_final"]))
        itun_values.append(itun)
        if abs(tune["dv_final"]) > 0.015:
            delay, tau = fit.settling(tune["time"], tune["dv"], TPLATE, tune["dv_final"])
            taus.append((np.log(itun / 10e-6), tau))
            delays.append(delay)
    if not taus:
        raise BenchError("no tuning run moved VF2 by more than 15 mV, so the loop's settling is unknown")
    tune_gain, tune_offset = np.polyfit(4 * np.array(itun_values), demand, 1)
    loop_tau = fit.quadratic_through([x for x, _ in taus], [tau for _, tau in taus])

    pole_hz, ramps, (fg_main_rate, fg_rep_rate) = shape.result()
    x_of = {target: np.log(fit.log_cubic_value(gm_law, dvs[target]) / 40e-6) for _, target in TARGETS}
    hd3 = fit.quadratic_through([x_of[t] for t in (20, 40, 80)], [ramps[t][1] for t in (20, 40, 80)])
    hd2 = float(np.mean([ramps[t][0] for t in (20, 40, 80)]))
    hd5 = float(np.mean([ramps[t][2] for t in (20, 40, 80)]))
    slope_40 = gm_law[1] + 2 * gm_law[2] * dvs[40] + 3 * gm_law[3] * dvs[40] ** 2
    drift_rate = slope_40 / fg_coupling * (fg_main_rate - fg_rep_rate)

    params = {"vt_fit": VT}
    params.update({f"gm_law{k}": gm_law[k] for k in range(4)})
    params.update({f"rep_law{k}": rep_law[k] for k in range(4)})
    params.update({"dv_min": dv_min, "dv_max": dv_max, "tune_gain": tune_gain, "tune_offset": tune_offset,
                   "loop_delay": float(np.mean(delays))})
    params.update({f"loop_tau{k}": loop_tau[k] for k in range(3)})
    params.update({"pole_hz": pole_hz, "hd2": hd2})
    params.update({f"hd3_{k}": hd3[k] for k in range(3)})
    params.update({"hd5": hd5, "drift_rate": drift_rate,
                   "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"])})
    params_path = os.path.join(env["SIGNOFF_DIR"], "healm_gm.params")
    with open(params_path, "w") as out:
        out.write(f"# Healm model parameters at corner {env['SIGNOFF_CORNER']}, generated by scripts/model_bench.py "
                  "(signoff sim signoff/healm.toml model; make model-params copies the tt file into model/)\n")
        for key, value in params.items():
            out.write(f"{key} {value:.9g}\n")

    model_folder = os.path.join(env["SIGNOFF_DIR"], "model")
    model = model_runs(model_folder, params_path)
    compile_testbench(model_folder, "tb_thd")
    _, thd_40 = thd_point(model_folder, params_path, 10e-6, 1.0)
    pool.shutdown(wait=True)

    figures = []
    errors = {}
    for itun, target in TARGETS:
        reference = references[target].result()
        modelled = model[target]["gm_us"]
        errors[target] = (modelled / reference - 1) * 100
        figures += [(f"gm_{target}_us", modelled), (f"reference_gm_{target}_us", reference),
                    (f"error_{target}_pct", errors[target]),
                    (f"wake_{target}_us", model[target]["wake_us"])]
    worst = fit.worst_by_magnitude(errors.values())
    figures += [("gm_error_pct", worst), ("pole_mhz", pole_hz / 1e6),
                ("hd3_40_per_v2", ramps[40][1]),
                ("thd_40_dbc", thd_40), ("drift_ppm_per_us", drift_rate),
                ("tune_gain", tune_gain), ("tune_offset_na", tune_offset * 1e9),
                ("vf2_load_pf", cvf2 * 1e12)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wf.WaveError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
