# Settling time into a band around the final value

import argparse

import numpy as np

import wavefile as wf


def main():
    parser = argparse.ArgumentParser(description="Time from t0 to the last exit from a band around the final value.")
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("signal", help="signal column")
    parser.add_argument("t0", type=wf.quantity, help="reference time (s)")
    parser.add_argument("--band", type=float, default=0.02, help="band as a fraction of the final value (default 0.02)")
    parser.add_argument("--final", type=wf.quantity, default=200e-9, help="final-value window at the end of the record (s, default 200n)")
    parser.add_argument("--name", default="wake_us", type=wf.figure_name, help="figure name (default wake_us)")
    args = parser.parse_args()

    time, (signal,) = wf.load(args.file, [args.signal])
    if not 0 < args.band < 1 or args.final <= 0:
        raise wf.WaveError("band must lie between 0 and 1 and the final window must be positive")
    final_start = time[-1] - args.final
    if not time[0] <= args.t0 < final_start:
        raise wf.WaveError(f"t0 {args.t0:g} s must lie in the record before the final window at {final_start:g} s")

    tail = wf.span(time, signal, (final_start, time[-1]), minimum=6)
    final = np.mean(tail)
    if final == 0:
        raise wf.WaveError("final value is zero")
    band = args.band * abs(final)

    # A slow ramp can stay inside a band drawn around its own mean, so the two
    # halves of the final window must also agree to a quarter of the band.
    half = len(tail) // 2
    if abs(np.mean(tail[half:]) - np.mean(tail[:half])) > band / 4:
        raise wf.WaveError("signal still moving in the final window")

    # Last sample outside the band, then its crossing back in
    after = time >= args.t0
    t, x = time[after], signal[after]
    outside = np.flatnonzero(np.abs(x - final) > band)
    if len(outside) == 0:
        wf.report([(args.name, 0.0)])
        return
    last = outside[-1]
    if t[last] >= final_start:
        raise wf.WaveError(f"signal still outside the band at {t[last]:g} s, inside the final window")
    edge = final + np.sign(x[last] - final) * band
    fraction = (edge - x[last]) / (x[last + 1] - x[last])
    settled = t[last] + fraction * (t[last + 1] - t[last])
    wf.report([(args.name, 1e6 * (settled - args.t0))])


if __name__ == "__main__":
    wf.run(main)
