"""Band limits, in-band search and figure output shared by the measurement scripts."""

import argparse
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class Band:
    """Edges, centre and stability top of one amplifier's band, in Hz.

    The centre is also where the gain step is read and where the tone of
    every transient bench sits.
    """
    name: str
    low: float
    high: float
    centre: float
    stability_top: float

    @property
    def label(self):
        """The centre as figure names carry it (4g, 8g)."""
        return f"{self.centre / 1e9:g}g"


BANDS = {
    "lb": Band("lb", 3.1e9, 4.9e9, 4.0e9, 20e9),
    "hb": Band("hb", 6.0e9, 9.7e9, 8.0e9, 30e9),
}
LB = BANDS["lb"]
HB = BANDS["hb"]

# the low band under its older names
LOW = LB.low
HIGH = LB.high
CENTRE = LB.centre

# start of every band's stability sweep
STABILITY_LOW = 0.5e9

# WLAN channels that reach the LNA through the antenna filter, by figure name
INTERFERERS = {"2g45": 2.45e9, "5g5": 5.5e9}

# Band edges are compared with this relative slack so that a sweep ending at
# 4.9 GHz still covers 4.9e9 after the simulator's own rounding.
EDGE_SLACK = 1e-9


class BandError(ValueError):
    """Swept data that do not cover the frequencies asked for, or a band not known."""


def named(name):
    """The band called name (lb or hb)."""
    try:
        return BANDS[name]
    except KeyError:
        raise BandError(f"unknown band {name!r}: choose {' or '.join(BANDS)}") from None


def _band_option(text):
    try:
        return named(text)
    except BandError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def add_band_option(parser):
    """The --band option of every post, giving a Band and lb by default."""
    parser.add_argument("--band", type=_band_option, default=LB, metavar="{" + ",".join(BANDS) + "}",
                        help="band whose edges, centre and stability top are used (default lb)")


def _checked(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise BandError(f"frequency and values differ in shape: {freq.shape} and {values.shape}")
    if freq.size < 2:
        raise BandError("fewer than two points in the sweep")
    if np.any(np.diff(freq) <= 0):
        raise BandError("frequency does not rise strictly through the sweep")
    return freq, values


def _inside(freq, f0):
    slack = EDGE_SLACK * abs(f0)
    return freq[0] - slack <= f0 <= freq[-1] + slack


def value_at(freq, values, f0):
    """Linear interpolation of values at f0, which must lie within the sweep."""
    freq, values = _checked(freq, values)
    if not _inside(freq, f0):
        raise BandError(f"{f0 / 1e9:g} GHz lies outside the sweep "
                        f"({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    f0 = min(max(f0, freq[0]), freq[-1])
    result = np.interp(f0, freq, values)
    if np.isnan(result):
        raise BandError(f"value at {f0 / 1e9:g} GHz is NaN")
    return result


def worst_in_band(freq, values, low=LOW, high=HIGH, kind="min"):
    """Worst value over [low, high] and the frequency where it occurs.

    Every grid point inside the band counts, and so do the values interpolated
    at the two band edges, so that a slope across an edge is not missed.
    """
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")
    if low >= high:
        raise BandError(f"empty band {low:g} to {high:g} Hz")
    freq, values = _checked(freq, values)
    values = np.asarray(values, dtype=float)

    inside = (freq > low) & (freq < high)
    band_freq = np.concatenate(([low], freq[inside], [high]))
    band_values = np.concatenate(([value_at(freq, values, low)], values[inside],
                                  [value_at(freq, values, high)]))
    if np.any(np.isnan(band_values)):
        raise BandError("NaN within the band")

    index = np.argmin(band_values) if kind == "min" else np.argmax(band_values)
    return float(band_values[index]), float(band_freq[index])


def signoff_folder():
    """The run folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BandError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise BandError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def run_folder(parser, args):
    """The run folder a post reads: $SIGNOFF_DIR with --signoff, else the folder given."""
    if args.signoff:
        if args.folder:
            parser.error("--signoff takes no folder")
        return signoff_folder()
    if args.folder:
        return Path(args.folder)
    parser.error("give a run folder or --signoff")


def print_figures(figures, file=None):
    """Print figures as `name = value`, refusing any value that is not finite."""
    lines = []
    for name, value in figures.items():
        value = float(value)
        if not np.isfinite(value):
            raise BandError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    print("\n".join(lines), file=file)


def figure_of_merit(s21_db, nf_db, power_mw, low=LOW, high=HIGH):
    """|S21| BW / ((F - 1) P) in GHz/mW, with |S21| as a voltage ratio and F as a power ratio."""
    if power_mw <= 0:
        raise BandError(f"supply power {power_mw} mW must be positive")
    excess = 10 ** (nf_db / 10) - 1
    if excess <= 0:
        raise BandError(f"a noise figure of {nf_db} dB leaves no excess noise")
    return 10 ** (s21_db / 20) * (high - low) / 1e9 / (excess * power_mw)
