#!/usr/bin/env python3
# The func deck with the sequencer as transistors and co-simulated, side by side

import concurrent.futures
import os
import re
import sys

import model_bench as bench

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
DUTS = {"transistor": "benches/dut.sp", "cosim": "benches/dut_cosim.sp"}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if match is None:
        raise bench.BenchError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def func_run(env, itun, sequencer):
    folder = bench.run_deck(env, f"func_{sequencer}", ["benches/harness.sp", DUTS[sequencer], "benches/levels.sp"],
                            {"itun": itun}, f"Healm whole circuit, sequencer {sequencer}")
    gm = bench.run_script([os.path.join(bench.ROOT, "scripts/gm.py"), "levels.dat", "vin", "iout",
                           "--a", "2.46u,2.66u", "--b", "2.86u,3.06u"], folder)["gm_us"]
    printed = bench.figures_of(open(os.path.join(folder, "run.log")).read(), f"func deck, {sequencer}")
    if "ready_us" not in printed:
        raise bench.BenchError(f"func deck, {sequencer}: no READY edge")
    return gm, printed["ready_us"]


def main():
    try:
        env = bench.environment()
        itun = spice_number(os.environ.get("SIGNOFF_ITUN", "10u"))
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            runs = {name: pool.submit(func_run, env, itun, name) for name in DUTS}
            (gm_transistor, ready_transistor), (gm_cosim, ready_cosim) = (runs[name].result() for name in DUTS)
    except bench.BenchError as error:
        print(f"cosim_match: {error}", file=sys.stderr)
        return 1
    print(f"gm_transistor_us = {gm_transistor:.5f}")
    print(f"gm_cosim_us = {gm_cosim:.5f}")
    print(f"gm_diff_pct = {(gm_cosim / gm_transistor - 1) * 100:.4f}")
    print(f"ready_transistor_us = {ready_transistor:.5f}")
    print(f"ready_cosim_us = {ready_cosim:.5f}")
    print(f"ready_diff_ns = {(ready_cosim - ready_transistor) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
