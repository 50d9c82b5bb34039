# Largest change of a windowed mean relative to the first window

import argparse

import numpy as np

import wavefile as wf


def main():
    parser = argparse.ArgumentParser(description="Signed largest relative change in % of window means against the first window.")
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("signal", help="signal column")
    parser.add_argument("windows", nargs="+", type=wf.window, metavar="START,STOP",
                        help="reference window, then the windows compared with it (s)")
    parser.add_argument("--magnitude", action="store_true",
                        help="print the size of the largest change without its sign (for a limit on |drift|)")
    parser.add_argument("--name", default="drift_pct", type=wf.figure_name, help="figure name (default drift_pct)")
    args = parser.parse_args()

    time, (signal,) = wf.load(args.file, [args.signal])
    if len(args.windows) < 2:
        raise wf.WaveError("need a reference window and at least one more")
    means = np.array([np.mean(wf.span(time, signal, limits)) for limits in args.windows])
    if means[0] == 0:
        raise wf.WaveError("reference window mean is zero")
    changes = 100 * (means[1:] - means[0]) / means[0]
    largest = changes[np.argmax(np.abs(changes))]
    wf.report([(args.name, abs(largest) if args.magnitude else largest)])


if __name__ == "__main__":
    wf.run(main)
