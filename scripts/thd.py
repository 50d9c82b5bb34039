# Harmonic distortion of a sine response over whole cycles

import argparse

import numpy as np

import wavefile as wf

POINTS_PER_CYCLE = 1024


def main():
    parser = argparse.ArgumentParser(description="THD in dBc of a periodic signal, harmonics 2 to 9.")
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("output", help="signal column")
    parser.add_argument("--freq", type=wf.quantity, default=1e6, help="tone frequency (Hz, default 1e6)")
    parser.add_argument("--start", type=wf.quantity, required=True, help="analysis start time (s)")
    parser.add_argument("--cycles", type=int, default=4, help="whole cycles analysed (default 4)")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted (default 9)")
    parser.add_argument("--name", default="thd_dbc", type=wf.figure_name, help="figure name (default thd_dbc)")
    args = parser.parse_args()

    time, (signal,) = wf.load(args.file, [args.output])
    if args.freq <= 0 or args.cycles < 1 or args.harmonics < 2:
        raise wf.WaveError("need a positive frequency, at least one cycle and harmonics from 2")
    stop = args.start + args.cycles / args.freq
    if args.start < time[0] or stop > time[-1]:
        raise wf.WaveError(f"{args.cycles} cycles from {args.start:g} s need data to {stop:g} s, "
                           f"record covers {time[0]:g} to {time[-1]:g} s")
    inside = (time >= args.start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * args.cycles:
        raise wf.WaveError(f"only {np.count_nonzero(inside)} points over {args.cycles} cycles")

    # Uniform grid over whole cycles, end point excluded
    size = 1 << int(np.ceil(np.log2(POINTS_PER_CYCLE * args.cycles)))
    grid = args.start + np.arange(size) * (stop - args.start) / size
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal)))

    # A wrong tone frequency or a dead output leaves another bin on top
    fundamental = spectrum[args.cycles]
    if not fundamental > 0 or fundamental < np.max(spectrum[1:]):
        raise wf.WaveError(f"no dominant tone at {args.freq:g} Hz")
    orders = [h for h in range(2, args.harmonics + 1) if h * args.cycles < len(spectrum) - 1]
    distortion = np.sqrt(np.sum(spectrum[[h * args.cycles for h in orders]] ** 2))
    if not distortion > 0:
        raise wf.WaveError("harmonics are exactly zero, THD below the numerical floor")
    wf.report([(args.name, 20 * np.log10(distortion / fundamental))])


if __name__ == "__main__":
    wf.run(main)
