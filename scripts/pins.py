# Small-signal figures of the pins from the pins bench's record

import argparse
import math

import numpy as np

import wavefile as wf

COLUMNS = ["vinp", "iinp", "vinn", "iinn", "voutp", "ioutp", "voutn", "ioutn"]
MIN_INPUT_STEP = 1e-3
MIN_OUTPUT_STEP = 1e-3
MIN_TONE = 1e-3
POINTS_PER_CYCLE = 256


def level(time, wave, window):
    return {name: np.mean(wf.span(time, values, window)) for name, values in wave.items()}


def differential_step(time, wave, first, second, voltage, least, what):
    """Step of a differential voltage and of the differential output current between two windows."""
    a, b = level(time, wave, first), level(time, wave, second)
    step = (a[f"{voltage}p"] - a[f"{voltage}n"]) - (b[f"{voltage}p"] - b[f"{voltage}n"])
    iout = (a["ioutp"] - a["ioutn"]) - (b["ioutp"] - b["ioutn"])
    if abs(step) < least:
        raise wf.WaveError(f"{what} levels differ by {abs(step):.3g} V, need at least 1 mV")
    return step, iout


def gm(time, wave, first, second):
    vin, iout = differential_step(time, wave, first, second, "vin", MIN_INPUT_STEP, "input")
    return iout / vin


def output_resistance(time, wave, first, second):
    vout, iout = differential_step(time, wave, first, second, "vout", MIN_OUTPUT_STEP, "output")
    if iout == 0:
        raise wf.WaveError("output current does not move with the output level")
    # The outputs source Gm x vin and sink vout / Rout
    return -vout / iout


def phasor(grid, values, freq):
    """Complex amplitude at freq of values on grid, with an offset and a drift fitted alongside."""
    phase = 2 * np.pi * freq * (grid - grid[0])
    basis = np.column_stack([np.ones_like(grid), grid - grid[0], np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(coefficients[2], -coefficients[3])


def admittance(time, voltage, current, start, freq, cycles):
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1]:
        raise wf.WaveError(f"{cycles} cycles from {start:g} s need data to {stop:g} s, "
                           f"record covers {time[0]:g} to {time[-1]:g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 8 * cycles:
        raise wf.WaveError(f"only {inside} points over {cycles} cycles from {start:g} s")

    # Uniform grid over whole cycles, end point excluded
    size = POINTS_PER_CYCLE * cycles
    grid = start + np.arange(size) * (stop - start) / size
    volts = phasor(grid, np.interp(grid, time, voltage), freq)
    amps = phasor(grid, np.interp(grid, time, current), freq)
    if abs(volts) < MIN_TONE:
        raise wf.WaveError(f"no tone of 1 mV or more at {freq:g} Hz from {start:g} s")
    return amps / volts


def capacitance_ff(time, voltage, current, start, args):
    value = admittance(time, voltage, current, start, args.freq, args.cycles)
    return 1e15 * value.imag / (2 * math.pi * args.freq)


def main():
    parser = argparse.ArgumentParser(description="Pin capacitances, output resistance and Gm from the pins bench.")
    parser.add_argument("file", help="wrdata file with columns " + " ".join(COLUMNS))
    parser.add_argument("--rest", required=True, type=wf.window, metavar="START,STOP",
                        help="zero input, outputs at VDD/2 (s)")
    parser.add_argument("--gm", required=True, type=wf.window, nargs=2, metavar="START,STOP",
                        help="two input levels, outputs at VDD/2 (s)")
    parser.add_argument("--gm-out-high", required=True, type=wf.window, nargs=2, metavar="START,STOP",
                        help="two input levels, outputs above VDD/2 (s)")
    parser.add_argument("--gm-out-low", required=True, type=wf.window, nargs=2, metavar="START,STOP",
                        help="two input levels, outputs below VDD/2 (s)")
    parser.add_argument("--swing", required=True, type=wf.window, nargs=2, metavar="START,STOP",
                        help="two differential output levels at zero input (s)")
    parser.add_argument("--freq", type=wf.quantity, default=1e6, help="tone frequency (Hz, default 1e6)")
    parser.add_argument("--cycles", type=int, default=1, help="whole cycles read from each tone start (default 1)")
    for pin in ("inp", "inn", "outp", "outn"):
        parser.add_argument(f"--tone-{pin}", required=True, type=wf.quantity, metavar="START",
                            help=f"start of the tone on {pin.upper()} (s)")
    args = parser.parse_args()

    if args.freq <= 0 or args.cycles < 1:
        raise wf.WaveError("need a positive frequency and at least one cycle")
    time, columns = wf.load(args.file, COLUMNS)
    wave = dict(zip(COLUMNS, columns))

    rest = level(time, wave, args.rest)
    gm_rest = gm(time, wave, *args.gm)
    rout = output_resistance(time, wave, *args.swing)

    # Output currents are read out of the pin, so the pin's own admittance takes the opposite sign
    figures = [
        ("cin_inp_ff", capacitance_ff(time, wave["vinp"], wave["iinp"], args.tone_inp, args)),
        ("cin_inn_ff", capacitance_ff(time, wave["vinn"], wave["iinn"], args.tone_inn, args)),
        ("cout_outp_ff", capacitance_ff(time, wave["voutp"], -wave["ioutp"], args.tone_outp, args)),
        ("cout_outn_ff", capacitance_ff(time, wave["voutn"], -wave["ioutn"], args.tone_outn, args)),
        ("rout_diff_mohm", 1e-6 * rout),
        ("gm_rout", gm_rest * rout),
        ("icm_ua", 1e6 * (rest["ioutp"] + rest["ioutn"]) / 2),
        ("gm_us", 1e6 * gm_rest),
        ("gm_out_high_us", 1e6 * gm(time, wave, *args.gm_out_high)),
        ("gm_out_low_us", 1e6 * gm(time, wave, *args.gm_out_low)),
    ]
    wf.report(figures)


if __name__ == "__main__":
    wf.run(main)
