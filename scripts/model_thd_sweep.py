# THD against Gm and input amplitude from the real-number model, for the datasheet

import argparse
import os
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
VT = 0.25


def main():
    parser = argparse.ArgumentParser(description="Run the model's THD testbench over Gm and input amplitude.")
    parser.add_argument("params", help="model parameter file (model bench output)")
    parser.add_argument("csv", help="output CSV: gm_us,vin_vpp,thd_dbc")
    parser.add_argument("--gm", default="20,30,40,50,60,70,80", help="Gm targets in uS")
    parser.add_argument("--vpp", default="0.2,0.4,0.6,0.8,1.0", help="differential input amplitudes in Vpp")
    args = parser.parse_args()
    if not os.path.isfile(args.params):
        sys.exit(f"model_thd_sweep: no parameter file {args.params}")

    work = tempfile.mkdtemp(prefix="thd_sweep_", dir=os.path.dirname(os.path.abspath(args.csv)))
    sources = [os.path.join(ROOT, path) for path in ("model/tb_thd.sv", "model/healm_gm.sv", "rtl/healm_seq.sv")]
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", "tb_thd.vvp"] + sources, cwd=work, check=True)

    rows = []
    for gm_text in args.gm.split(","):
        itun = float(gm_text) * 1e-6 * VT
        for vpp_text in args.vpp.split(","):
            run = subprocess.run(["vvp", "-n", "tb_thd.vvp", f"+healm_params={os.path.abspath(args.params)}",
                                  f"+itun={itun:g}", f"+vpp={vpp_text}", "+out=thd.dat"],
                                 cwd=work, capture_output=True, text=True)
            if run.returncode != 0 or "gm_us" not in run.stdout:
                sys.exit(f"model_thd_sweep: model run failed at {gm_text} uS, {vpp_text} Vpp: {run.stdout}{run.stderr}")
            gm_us = float(run.stdout.split("gm_us =")[1].split()[0])
            thd = subprocess.run([sys.executable, os.path.join(ROOT, "scripts/thd.py"), "thd.dat", "iout",
                                  "--start", "3.9u", "--cycles", "4"],
                                 cwd=work, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=work))
            if thd.returncode != 0:
                sys.exit(f"model_thd_sweep: thd.py failed at {gm_text} uS, {vpp_text} Vpp: {thd.stderr}")
            thd_dbc = float(thd.stdout.split("=")[1])
            rows.append((gm_us, float(vpp_text), thd_dbc))
            print(f"{gm_us:.2f} uS  {vpp_text} Vpp  {thd_dbc:.1f} dBc")

    with open(args.csv, "w") as out:
        out.write("gm_us,vin_vpp,thd_dbc\n")
        for row in rows:
            out.write(f"{row[0]:.3f},{row[1]:.2f},{row[2]:.2f}\n")


if __name__ == "__main__":
    main()
