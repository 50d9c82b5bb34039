# THD against Gm and input amplitude from the real-number model, for the datasheet

import argparse
import os
import sys
import tempfile

import model_bench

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
    params = os.path.abspath(args.params)

    work = tempfile.mkdtemp(prefix="thd_sweep_", dir=os.path.dirname(os.path.abspath(args.csv)))
    rows = []
    try:
        model_bench.compile_testbench(work, "tb_thd")
        for gm_text in args.gm.split(","):
            itun = float(gm_text) * 1e-6 * VT
            for vpp_text in args.vpp.split(","):
                gm_us, thd_dbc = model_bench.thd_point(work, params, itun, float(vpp_text))
                rows.append((gm_us, float(vpp_text), thd_dbc))
                print(f"{gm_us:.2f} uS  {vpp_text} Vpp  {thd_dbc:.1f} dBc")
    except model_bench.BenchError as error:
        sys.exit(f"model_thd_sweep: {error}")

    with open(args.csv, "w") as out:
        out.write("gm_us,vin_vpp,thd_dbc\n")
        for row in rows:
            out.write(f"{row[0]:.3f},{row[1]:.2f},{row[2]:.2f}\n")


if __name__ == "__main__":
    main()
