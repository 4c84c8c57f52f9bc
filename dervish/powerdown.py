"""Standby current, wake-up and range order of the LNA from the power-down testbench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from dervish import band, tone
from dervish.function import transducer_gain_db
from dervish.raw import read_plot

FREQ = band.CENTRE
WINDOW = 10e-9

# times of the bench, relative to the edge that wakes the range
EN_EDGE = 1.5e-6
STANDBY_END = EN_EDGE - 10e-9
STANDBY_WINDOW = 200e-9
EARLY_END = 310e-9
SETTLED_END = 1030e-9

RUNS = {
    "hi": ("powerdown_hi.raw", EN_EDGE),
    "lo": ("powerdown_lo.raw", EN_EDGE),
    "order": ("powerdown_order.raw", 2.0e-6),
}


def _cut(time, values, end):
    """The record up to `end`, with the value at `end` appended."""
    time = np.asarray(time, dtype=float).real
    values = np.asarray(values, dtype=float).real
    if end > time[-1] + 1e-15 or end <= time[0]:
        raise tone.ToneError(f"{end:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = time < end
    return np.append(time[inside], end), np.append(values[inside], np.interp(end, time, values))


def gain_at(plot, end, freq=FREQ, window=WINDOW):
    """Transducer gain from the tone in the `window` seconds that end at `end`."""
    time = plot["time"].real
    source, _ = tone.amplitude(*_cut(time, plot["v(src)"], end), freq, window)
    output, _ = tone.amplitude(*_cut(time, plot["v(out)"], end), freq, window)
    return transducer_gain_db(source, output)


def standby_current(plot, end=STANDBY_END, window=STANDBY_WINDOW):
    """Mean VDD current in the window before EN rises, in A, drawn from the supply."""
    time, current = _cut(plot["time"].real, -plot["i(vsup)"].real, end)
    return tone.mean(time, current, window)


def powerdown_figures(folder, freq=FREQ):
    figures = {}
    standby = []
    for name, (file, edge) in RUNS.items():
        plot = read_plot(Path(folder) / file)
        early = gain_at(plot, edge + EARLY_END, freq)
        settled = gain_at(plot, edge + SETTLED_END, freq)
        figures[f"gain_{name}_300ns_db"] = early
        figures[f"gain_{name}_settled_db"] = settled
        figures[f"wake_{name}_error_db"] = abs(early - settled)
        standby.append(standby_current(plot))
    figures["idd_standby_ua"] = max(standby) * 1e6
    figures["gain_step_settled_db"] = figures["gain_hi_settled_db"] - figures["gain_lo_settled_db"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.powerdown",
                                     description="Standby current and wake-up from the power-down testbench.")
    parser.add_argument("folder", nargs="?", help="run folder holding powerdown_*.raw")
    parser.add_argument("--signoff", action="store_true", help="read $SIGNOFF_DIR")
    band.add_band_option(parser)
    args = parser.parse_args(argv)

    try:
        folder = band.run_folder(parser, args)
        band.print_figures(powerdown_figures(folder, args.band.centre))
    except (ValueError, OSError) as error:
        print(f"dervish.powerdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
