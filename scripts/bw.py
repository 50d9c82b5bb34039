# -3 dB bandwidth from a step response

import argparse

import numpy as np

import wavefile as wf

MIN_STEP_FRACTION = 0.1
USABLE_INPUT = 0.5
MIN_RECORD_PERIODS = 2.0


def main():
    parser = argparse.ArgumentParser(description="-3 dB bandwidth of output over input from a step response.")
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("input", help="input column")
    parser.add_argument("output", help="output column")
    parser.add_argument("step", type=wf.quantity, help="time the input step begins (s)")
    parser.add_argument("--dt", type=wf.quantity, default=10e-12, help="resampling step (s, default 10p)")
    parser.add_argument("--name", default="bw_mhz", type=wf.figure_name, help="figure name (default bw_mhz)")
    args = parser.parse_args()

    time, (vin, iout) = wf.load(args.file, [args.input, args.output])
    if args.dt <= 0:
        raise wf.WaveError("resampling step must be positive")

    # Levels before the step
    before = time < args.step
    if np.count_nonzero(before) < 3:
        raise wf.WaveError(f"fewer than 3 points before the step at {args.step:g} s")
    grid = np.arange(args.step, time[-1], args.dt)
    if len(grid) < 64:
        raise wf.WaveError(f"record after the step holds {len(grid)} resampled points, need 64")
    x = np.interp(grid, time, vin) - np.mean(vin[before])
    y = np.interp(grid, time, iout) - np.mean(iout[before])

    for signal, label in ((x, "input"), (y, "output")):
        if not abs(signal[-1]) > MIN_STEP_FRACTION * np.max(np.abs(signal)):
            raise wf.WaveError(f"{label} step height is zero or lost in its transient")

    # Both derivatives start from the pre-step level and end at the last sample, so
    # the ratio at DC is exactly the final step height over the input step.
    dx = np.diff(x, prepend=0.0)
    dy = np.diff(y, prepend=0.0)
    size = 1 << int(np.ceil(np.log2(4 * len(grid))))
    spectrum_in = np.fft.rfft(dx, size)
    spectrum_out = np.fft.rfft(dy, size)
    frequency = np.fft.rfftfreq(size, args.dt)

    # Only where the input edge still carries energy
    weak = np.abs(spectrum_in) < USABLE_INPUT * np.abs(spectrum_in[0])
    usable = int(np.argmax(weak)) if np.any(weak) else len(frequency)
    gain = np.abs(spectrum_out[:usable] / spectrum_in[:usable])
    gain /= gain[0]

    below = gain < 1 / np.sqrt(2)
    if not np.any(below):
        raise wf.WaveError(f"response stays within 3 dB up to {frequency[usable - 1]:.4g} Hz")
    k = int(np.argmax(below))
    fraction = (gain[k - 1] - 1 / np.sqrt(2)) / (gain[k - 1] - gain[k])
    bandwidth = frequency[k - 1] + fraction * (frequency[k] - frequency[k - 1])

    record = grid[-1] - grid[0]
    if bandwidth * record < MIN_RECORD_PERIODS:
        raise wf.WaveError(f"record of {record:.3g} s too short to resolve {bandwidth:.3g} Hz")
    wf.report([(args.name, bandwidth / 1e6)])


if __name__ == "__main__":
    wf.run(main)
