# Transconductance from two DC input levels

import argparse

import numpy as np

import wavefile as wf

MIN_INPUT_STEP = 1e-3


def main():
    parser = argparse.ArgumentParser(description="Gm from the mean output at two input levels.")
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("input", help="differential input voltage column (V)")
    parser.add_argument("output", help="differential output current column (A)")
    parser.add_argument("--a", required=True, type=wf.window, metavar="START,STOP", help="level A window (s)")
    parser.add_argument("--b", required=True, type=wf.window, metavar="START,STOP", help="level B window (s)")
    parser.add_argument("--name", default="gm_us", type=wf.figure_name, help="figure name (default gm_us)")
    parser.add_argument("--offset-name", type=wf.figure_name, help="also print the level A output in uA under this name")
    args = parser.parse_args()

    time, (vin, iout) = wf.load(args.file, [args.input, args.output])

    vin_a = np.mean(wf.span(time, vin, args.a))
    vin_b = np.mean(wf.span(time, vin, args.b))
    iout_a = np.mean(wf.span(time, iout, args.a))
    iout_b = np.mean(wf.span(time, iout, args.b))

    if abs(vin_b - vin_a) < MIN_INPUT_STEP:
        raise wf.WaveError(f"input levels differ by {abs(vin_b - vin_a):.3g} V, need at least 1 mV")
    figures = [(args.name, 1e6 * (iout_b - iout_a) / (vin_b - vin_a))]
    if args.offset_name:
        figures.append((args.offset_name, 1e6 * iout_a))
    wf.report(figures)


if __name__ == "__main__":
    wf.run(main)
