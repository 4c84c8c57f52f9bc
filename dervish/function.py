"""Gain, supply power and start-up check of the LNA from a transient run."""

import argparse
import sys

import numpy as np

from dervish import band, tone
from dervish.raw import read_plot

FREQ = band.CENTRE
WINDOW = 5e-9


def transducer_gain_db(source, output):
    """Gain into 50 ohm from a 50 ohm source, from the EMF and load voltage amplitudes."""
    if source <= 0:
        raise ValueError("source amplitude is zero")
    if output <= 0:
        raise ValueError("output amplitude is zero")
    return 20 * np.log10(2 * output / source)


def function_figures(path, freq=FREQ, window=WINDOW):
    plot = read_plot(path)
    time = plot["time"].real
    source, _ = tone.amplitude(time, plot["v(src)"], freq, window)
    output, _ = tone.amplitude(time, plot["v(out)"], freq, window)

    supply = plot["i(vsup)"].real
    power = tone.mean(time, -plot["v(vdd)"].real * supply, window)

    # The window before the last one ends where the last one starts, so the
    # record is cut there and its own last window is taken.
    cut = time[-1] - window
    earlier = time <= cut
    if not np.any(earlier):
        raise tone.ToneError(f"{path}: record is shorter than two {window:g} s windows")
    previous_time = np.append(time[earlier], cut)
    previous_supply = np.append(supply[earlier], np.interp(cut, time, supply))
    last_current = tone.mean(time, supply, window)
    previous_current = tone.mean(previous_time, previous_supply, window)
    if previous_current == 0:
        raise ValueError(f"{path}: no supply current in the window before the last")

    return {
        "gain_hi_db": transducer_gain_db(source, output),
        "power_hi_mw": power * 1e3,
        "settled_ratio": last_current / previous_current,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.function",
                                     description="Gain and supply power from the function testbench.")
    parser.add_argument("folder", nargs="?", help="run folder holding function.raw")
    parser.add_argument("--signoff", action="store_true", help="read $SIGNOFF_DIR")
    parser.add_argument("--freq", type=float, help="tone frequency in Hz (default: the band's centre)")
    parser.add_argument("--window", type=float, default=WINDOW,
                        help="measurement window at the end of the run in s (default 5e-9)")
    band.add_band_option(parser)
    args = parser.parse_args(argv)

    try:
        folder = band.run_folder(parser, args)
        freq = args.freq if args.freq is not None else args.band.centre
        band.print_figures(function_figures(folder / "function.raw", freq, args.window))
    except (ValueError, OSError) as error:
        print(f"dervish.function: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
