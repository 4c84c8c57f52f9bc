"""Input 1 dB compression point of the LNA from a sweep of transient runs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from dervish import band, tone
from dervish.function import FREQ, WINDOW, transducer_gain_db
from dervish.raw import RawError, read_plot

RESISTANCE = 50.0
COMPRESSION_DB = 1.0

# The two lowest points must agree this well for the lowest to stand as the
# small-signal gain.
FLAT_DB = 0.2


class CompressionError(ValueError):
    """A sweep from which the compression point cannot be decided."""


def available_power_dbm(source, resistance=RESISTANCE):
    """Available power of a source of peak EMF `source` behind `resistance`."""
    return 10 * np.log10(source ** 2 / (8 * resistance) / 1e-3)


def sweep_files(folder):
    pattern = re.compile(r"p1db_(\d+)\.raw$")
    found = []
    for path in Path(folder).glob("p1db_*.raw"):
        match = pattern.match(path.name)
        if match:
            found.append((int(match.group(1)), path))
    if not found:
        raise RawError(f"{folder}: no p1db_*.raw files")
    return [path for _, path in sorted(found)]


def measure(path, freq=FREQ, window=WINDOW):
    """Available input power in dBm and transducer gain in dB of one run."""
    plot = read_plot(path)
    time = plot["time"].real
    source, _ = tone.amplitude(time, plot["v(src)"], freq, window)
    output, _ = tone.amplitude(time, plot["v(out)"], freq, window)
    return available_power_dbm(source), transducer_gain_db(source, output)


def compression_point(pin, gain, compression=COMPRESSION_DB, flat=FLAT_DB):
    """Input power where the gain first falls `compression` dB below the lowest point's."""
    order = np.argsort(pin)
    pin = np.asarray(pin, dtype=float)[order]
    gain = np.asarray(gain, dtype=float)[order]
    if pin.size < 2:
        raise CompressionError("at least two input powers are needed")
    if np.any(np.diff(pin) <= 0):
        raise CompressionError("two runs share the same input power")

    small = gain[0]
    if abs(gain[1] - small) > flat:
        raise CompressionError(f"gain changes by {gain[1] - small:+.3f} dB between the two lowest "
                               f"powers, so the sweep must start lower")
    drop = small - gain
    beyond = np.nonzero(drop >= compression)[0]
    if beyond.size == 0:
        raise CompressionError(f"gain falls by at most {drop.max():.3f} dB up to {pin[-1]:.2f} dBm, "
                               f"so the sweep must go higher")
    index = beyond[0]
    ip1db = np.interp(compression, [drop[index - 1], drop[index]], [pin[index - 1], pin[index]])
    return float(ip1db), float(small)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.p1db",
                                     description="Input 1 dB compression point of the LNA.")
    parser.add_argument("folder", nargs="?", help="run folder holding p1db_1.raw, p1db_2.raw, ...")
    parser.add_argument("--signoff", action="store_true", help="read $SIGNOFF_DIR")
    parser.add_argument("--freq", type=float, help="tone frequency in Hz (default: the band's centre)")
    parser.add_argument("--window", type=float, default=WINDOW,
                        help="measurement window at the end of each run in s (default 5e-9)")
    band.add_band_option(parser)
    args = parser.parse_args(argv)

    try:
        folder = band.run_folder(parser, args)

        freq = args.freq if args.freq is not None else args.band.centre
        print(f"# tone {freq / 1e9:g} GHz")
        points = sorted(measure(path, freq, args.window) for path in sweep_files(folder))
        pin = [point[0] for point in points]
        gain = [point[1] for point in points]
        for power, value in points:
            print(f"# pin {power:.1f} dBm gain {value:.2f} dB")
        ip1db, small = compression_point(pin, gain)
        band.print_figures({"ip1db_dbm": ip1db, "gain_small_db": small})
    except (ValueError, OSError) as error:
        print(f"dervish.p1db: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
