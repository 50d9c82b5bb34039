# Harmonic distortion of a sine response over whole cycles

import argparse

import numpy as np

import wavefile as wf

POINTS_PER_CYCLE = 1024


def labelled(convert):
    """A VALUE, or LABEL=VALUE for one of several records, with VALUE passed through convert."""
    def parse(text):
        label, sign, value = text.partition("=")
        if not sign:
            return None, convert(text)
        if not value:
            raise ValueError(f"nothing after the label: {text!r}")
        return wf.figure_name(label), convert(value)
    return parse


record = labelled(str)
start_time = labelled(wf.quantity)


def labelled_name(name, label):
    stem, _, unit = name.rpartition("_")
    return f"{stem}_{label}_{unit}" if stem else f"{name}_{label}"


def thd_dbc(path, output, freq, start, cycles, harmonics):
    time, (signal,) = wf.load(path, [output])
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1]:
        raise wf.WaveError(f"{path}: {cycles} cycles from {start:g} s need data to {stop:g} s, "
                           f"record covers {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * cycles:
        raise wf.WaveError(f"{path}: only {np.count_nonzero(inside)} points over {cycles} cycles")

    # Uniform grid over whole cycles, end point excluded
    size = 1 << int(np.ceil(np.log2(POINTS_PER_CYCLE * cycles)))
    grid = start + np.arange(size) * (stop - start) / size
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal)))

    # A wrong tone frequency or a dead output leaves another bin on top
    fundamental = spectrum[cycles]
    if not fundamental > 0 or fundamental < np.max(spectrum[1:]):
        raise wf.WaveError(f"{path}: no dominant tone at {freq:g} Hz")
    orders = [h for h in range(2, harmonics + 1) if h * cycles < len(spectrum) - 1]
    distortion = np.sqrt(np.sum(spectrum[[h * cycles for h in orders]] ** 2))
    if not distortion > 0:
        raise wf.WaveError(f"{path}: harmonics are exactly zero, THD below the numerical floor")
    return 20 * np.log10(distortion / fundamental)


def main():
    parser = argparse.ArgumentParser(description="THD in dBc of a periodic signal, harmonics 2 to 9.")
    parser.add_argument("files", nargs="+", type=record, metavar="file",
                        help="wrdata file, or LABEL=FILE for each of several runs, "
                             "whose THD is printed per label and the worst under --name")
    parser.add_argument("output", help="signal column")
    parser.add_argument("--freq", type=wf.quantity, default=1e6, help="tone frequency (Hz, default 1e6)")
    parser.add_argument("--start", type=start_time, action="append", required=True, metavar="[LABEL=]TIME",
                        help="analysis start time (s), or LABEL=TIME for each labelled record")
    parser.add_argument("--cycles", type=int, default=4, help="whole cycles analysed (default 4)")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted (default 9)")
    parser.add_argument("--name", default="thd_dbc", type=wf.figure_name, help="figure name (default thd_dbc)")
    args = parser.parse_args()

    if args.freq <= 0 or args.cycles < 1 or args.harmonics < 2:
        raise wf.WaveError("need a positive frequency, at least one cycle and harmonics from 2")
    labels = [label for label, _ in args.files]
    if len(args.files) > 1 and None in labels:
        raise wf.WaveError("several files need a LABEL= each")
    if len(set(labels)) < len(labels):
        raise wf.WaveError(f"labels repeat: {' '.join(labels)}")

    starts = dict(args.start)
    if None in starts:
        if len(args.start) > 1:
            raise wf.WaveError("one start time for every record, or LABEL=TIME for each")
        starts = {label: starts[None] for label in labels}
    missing = [label for label in labels if label not in starts]
    unused = [label for label in starts if label not in labels]
    if missing or unused:
        raise wf.WaveError(f"start times do not match the records: missing {missing}, unused {unused}")

    values = [thd_dbc(path, args.output, args.freq, starts[label], args.cycles, args.harmonics)
              for label, path in args.files]
    labelled = [(labelled_name(args.name, label), value)
                for label, value in zip(labels, values) if label is not None]
    wf.report([(args.name, max(values))] + labelled)


if __name__ == "__main__":
    wf.run(main)
