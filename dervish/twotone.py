"""Input-referred third-order intercept of the LNA from two-tone transient runs."""

import argparse
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dervish import band
from dervish.raw import RawError, read_plot

TONES = (3.9e9, 4.1e9)
WINDOW = 10e-9
RESISTANCE = 50.0

# IM3 under 1e-6 of the fundamental (120 dB down) is refused, because the
# transient's own tolerances are not known to hold below that.
FLOOR = 1e-6

# The source holds no IM3, so whatever the DFT finds on those bins of v(src)
# is the error of the piecewise-linear record, which a time step that follows
# the beat envelope raises to about 3e-5. The output's IM3 must stand this
# far above it.
SOURCE_MARGIN = 100

IM3_SLOPE = (2.5, 3.5)
FUNDAMENTAL_SLOPE = (0.9, 1.1)

# The tones must agree this well at the source, and the intercept must agree
# this well between the last window and the one before it.
BALANCE_DB = 0.5
SETTLED_DB = 0.05

RUN_FILE = re.compile(r"twotone(?:_(hi|lo))?_(\d+)\.raw$")


class IntermodError(ValueError):
    """Runs from which no intercept can be read."""


def products(tones):
    """The IM3 frequencies 2 f1 - f2 and 2 f2 - f1."""
    low, high = tones
    return 2 * low - high, 2 * high - low


def dbm(amplitude, resistance):
    """Power in dBm of a peak amplitude, scaled as amplitude^2 / (2 resistance)."""
    power = np.mean(np.square(amplitude)) / (2 * resistance)
    if power <= 0:
        raise IntermodError("a tone or product has zero amplitude")
    return 10 * np.log10(power / 1e-3)


def window_record(time, signal, window):
    """The last `window` seconds of a record, starting with a point interpolated at its start."""
    time = np.asarray(time, dtype=float).real
    signal = np.asarray(signal, dtype=float).real
    if time.ndim != 1 or time.shape != signal.shape:
        raise IntermodError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise IntermodError("time does not rise through the record")
    if np.any(~np.isfinite(time)) or np.any(~np.isfinite(signal)):
        raise IntermodError("the record holds NaN or infinite values")
    start = time[-1] - window
    if time[0] > start + 1e-9 * window:
        raise IntermodError(f"record of {time[-1] - time[0]:g} s is shorter than the "
                            f"{window:g} s window")
    inside = time > start
    return (np.concatenate(([start], time[inside])),
            np.concatenate(([np.interp(start, time, signal)], signal[inside])))


def spectrum(time, signal, tones, window):
    """Peak amplitudes at f1, f2, 2 f1 - f2 and 2 f2 - f1 over the last `window` seconds.

    We integrate the piecewise-linear record exactly instead of resampling it.
    A uniform grid that is not a multiple of the simulator's own step aliases
    the images of the linear interpolation onto the IM3 bins, about 3e-5 of
    the tones for a 2.5 ps step.
    """
    if len(tones) != 2 or tones[0] == tones[1] or min(tones) <= 0:
        raise IntermodError(f"two different positive tones are needed, not {tones}")
    freqs = np.array([*tones, *products(tones)])
    for freq in freqs:
        if freq <= 0:
            raise IntermodError(f"an IM3 product of {tones} falls at or below 0 Hz")
        periods = freq * window
        if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
            raise IntermodError(f"window {window:g} s is not a whole number of periods at "
                                f"{freq / 1e9:g} GHz")

    time, signal = window_record(time, signal, window)

    # zero-length steps at breakpoints carry no area
    step = np.diff(time)
    keep = step > 0
    start, stop = time[:-1][keep], time[1:][keep]
    first, last = signal[:-1][keep], signal[1:][keep]
    slope = (last - first) / step[keep]

    # integral of (first + slope (t - start)) exp(-j w t) over each step
    omega = 2 * np.pi * freqs[:, None]
    begin = np.exp(-1j * omega * start)
    end = np.exp(-1j * omega * stop)
    area = 1j * (last * end - first * begin) / omega + slope * (end - begin) / omega ** 2
    return np.abs(2 * area.sum(axis=1) / window)


@dataclass
class Level:
    """One input level: powers per tone at the source and the load, in dBm."""

    path: Path
    pin_dbm: float
    fundamental_dbm: float
    im3_dbm: float
    im3_ratio: float
    floor: float
    settled_db: float

    @property
    def iip3_dbm(self):
        return self.pin_dbm + (self.fundamental_dbm - self.im3_dbm) / 2


def _window_powers(time, source, output, tones, window, resistance):
    at_source = spectrum(time, source, tones, window)
    at_output = spectrum(time, output, tones, window)
    if at_source[0] <= 0 or at_source[1] <= 0:
        raise IntermodError("a tone is missing at the source")
    if at_output[0] <= 0 or at_output[1] <= 0:
        raise IntermodError("a tone is missing at the output")

    # available power from the EMF, delivered power at the load
    pin = dbm(at_source[:2], 4 * resistance)
    fundamental = dbm(at_output[:2], resistance)
    im3 = dbm(at_output[2:], resistance)
    balance = 20 * np.log10(at_source[0] / at_source[1])
    source_spur = max(at_source[2:]) / min(at_source[:2])
    im3_ratio = max(at_output[2:]) / min(at_output[:2])
    return pin, fundamental, im3, balance, source_spur, im3_ratio


def measure(path, tones=TONES, window=WINDOW, resistance=RESISTANCE):
    """Powers per tone and per product in the last window of one run, checked for settling."""
    plot = read_plot(path)
    time = plot["time"].real
    source = plot["v(src)"].real
    output = plot["v(out)"].real

    pin, fundamental, im3, balance, source_spur, ratio = _window_powers(
        time, source, output, tones, window, resistance)
    if abs(balance) > BALANCE_DB:
        raise IntermodError(f"{path}: the tones differ by {balance:+.2f} dB at the source")
    floor = max(FLOOR, SOURCE_MARGIN * source_spur)
    if ratio < floor:
        raise IntermodError(f"{path}: IM3 at {ratio:.2e} of the fundamental lies below the "
                            f"numerical floor of {floor:.2e} ({FLOOR:g}, or {SOURCE_MARGIN} times "
                            f"the {source_spur:.1e} that v(src) shows on the IM3 bins)")

    # The window before the last one ends where the last one starts.
    cut = time[-1] - window
    earlier = time <= cut
    if np.count_nonzero(earlier) < 2:
        raise IntermodError(f"{path}: record is shorter than two {window:g} s windows")
    previous = [np.append(values[earlier], np.interp(cut, time, values))
                for values in (time, source, output)]
    before = _window_powers(*previous, tones, window, resistance)
    settled = (pin + (fundamental - im3) / 2) - (before[0] + (before[1] - before[2]) / 2)
    if abs(settled) > SETTLED_DB:
        raise IntermodError(f"{path}: the intercept moves by {settled:+.3f} dB between the last "
                            f"two windows, so the tones have not settled")
    return Level(Path(path), pin, fundamental, im3, ratio, floor, settled)


def intercept(levels):
    """Intercept of the 1:1 and 3:1 lines fitted to the levels, with the measured slopes.

    The lines keep their textbook slopes and only their offsets are fitted, so
    the intercept is the mean of the levels' own values. The slopes fitted
    freely are returned to show that every level lies in the cubic region.
    """
    if len(levels) < 2:
        raise IntermodError("at least two levels are needed to check the IM3 slope")
    pin = np.array([level.pin_dbm for level in levels])
    fundamental = np.array([level.fundamental_dbm for level in levels])
    im3 = np.array([level.im3_dbm for level in levels])
    if np.ptp(pin) < 1:
        raise IntermodError(f"the levels span {np.ptp(pin):.2f} dB, at least 1 dB is needed")

    im3_slope = np.polyfit(pin, im3, 1)[0]
    if not IM3_SLOPE[0] <= im3_slope <= IM3_SLOPE[1]:
        raise IntermodError(f"IM3 rises by {im3_slope:.2f} dB per dB over {pin.min():.1f} to "
                            f"{pin.max():.1f} dBm, outside {IM3_SLOPE[0]} to {IM3_SLOPE[1]}, so "
                            f"the levels are not in the cubic region")
    fundamental_slope = np.polyfit(pin, fundamental, 1)[0]
    if not FUNDAMENTAL_SLOPE[0] <= fundamental_slope <= FUNDAMENTAL_SLOPE[1]:
        raise IntermodError(f"the fundamental rises by {fundamental_slope:.3f} dB per dB, so the "
                            f"levels are not small-signal")

    gain = np.mean(fundamental - pin)
    offset = np.mean(im3 - 3 * pin)
    return {"iip3_dbm": float((gain - offset) / 2), "gain_db": float(gain),
            "im3_slope": float(im3_slope), "fundamental_slope": float(fundamental_slope)}


# Runs and figures

def run_files(folder):
    """Raw files of a folder by range ('hi', 'lo', or '' for unnamed), in level order."""
    found = {}
    for path in Path(folder).glob("twotone*.raw"):
        match = RUN_FILE.match(path.name)
        if match:
            found.setdefault(match.group(1) or "", []).append((int(match.group(2)), path))
    if not found:
        raise RawError(f"{folder}: no twotone_*.raw files")
    return {name: [path for _, path in sorted(paths)] for name, paths in sorted(found.items())}


def figure_name(base, name, unit=""):
    parts = [base, name, unit]
    return "_".join(part for part in parts if part)


def analyse(paths, tones=TONES, window=WINDOW):
    levels = sorted((measure(path, tones, window) for path in paths),
                    key=lambda level: level.pin_dbm)
    return levels, intercept(levels)


def range_figures(name, paths, levels, fitted):
    """The figures of one range, named after the range as the deck names its runs."""
    figures = {figure_name("iip3", name, "dbm"): fitted["iip3_dbm"]}
    for path, level in zip(paths, levels):
        index = RUN_FILE.match(path.name).group(2)
        figures[figure_name("iip3", f"{name}_{index}" if name else index, "dbm")] = level.iip3_dbm
    figures[figure_name("im3_slope", name)] = fitted["im3_slope"]
    figures[figure_name("gain", name, "db")] = fitted["gain_db"]
    return figures


def level_line(name, level):
    label = f"{name} " if name else ""
    return (f"# {label}{level.path.name}: pin {level.pin_dbm:.2f} dBm, fundamental "
            f"{level.fundamental_dbm:.2f} dBm, im3 {level.im3_dbm:.2f} dBm, "
            f"iip3 {level.iip3_dbm:.2f} dBm, im3 {level.im3_ratio:.1e} of the tones against a "
            f"floor of {level.floor:.1e}, settled within {abs(level.settled_db):.3f} dB")


def folder_figures(folder, tones=TONES, window=WINDOW, out=sys.stdout):
    figures = {}
    for name, paths in run_files(folder).items():
        # keep the file order for the per-level names
        levels = [measure(path, tones, window) for path in paths]
        for level in levels:
            print(level_line(name, level), file=out)
        fitted = intercept(sorted(levels, key=lambda level: level.pin_dbm))
        figures.update(range_figures(name, paths, levels, fitted))
    return figures


# Record

RANGES = {"hi": "High gain", "lo": "Low gain", "": "Unnamed"}


def tree_state():
    """Short commit and every file that differs from it, untracked ones included."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/records"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise IntermodError(f"git cannot name the commit: {error}") from error
    return " ".join([commit] + [line[3:] for line in status.splitlines() if line.strip()])


def state_sentence(state):
    commit, *changed = state.split()
    if not changed:
        return f"commit {commit}, with a clean working tree"
    return f"commit {commit}, with these files changed or not yet committed: " + ", ".join(changed)


def rst_table(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return "\n".join(lines + [rule])


def duration(seconds):
    minutes, seconds = divmod(int(seconds), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def run_conditions(folder):
    """Corner and netlist of a signoff run folder, from the heads of the files signoff wrote."""
    deck = Path(folder) / "run.sp"
    cells = Path(folder) / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise IntermodError(f"{folder}: no run.sp or cells.spice from signoff")
    corner = deck.read_text(errors="replace").split("\n", 1)[0]
    netlists = []
    for line in cells.read_text(errors="replace").splitlines()[1:]:
        if not line.startswith("* "):
            break
        netlists.append(line[2:].strip())
    if not corner.startswith("* run at ") or not netlists:
        raise IntermodError(f"{folder}: run.sp or cells.spice lacks the header signoff writes")
    return corner.removeprefix("* run at ").strip(), " and ".join(netlists)


def paragraph(text):
    return textwrap.fill(text, 79, break_on_hyphens=False)


def record(folders, command, seconds, status, before, tones=TONES, window=WINDOW):
    """Text of doc/records/twotone_tt.rst and the problems met, from the run folders."""
    results, conditions, problems = {}, set(), []
    for folder in folders:
        try:
            found = run_files(folder)
            conditions.add(run_conditions(folder))
        except (ValueError, OSError) as error:
            problems.append(str(error))
            continue
        for name, paths in found.items():
            if name in results:
                problems.append(f"{folder}: a second run of range {name!r}")
                continue
            try:
                results[name] = analyse(paths, tones, window)
            except (ValueError, OSError) as error:
                problems.append(f"{RANGES[name].lower()}: {error}")
    if not folders:
        problems.append("no run folder was given")
    if len(conditions) > 1:
        problems.append("the folders differ in corner or netlist: "
                        + "; ".join(", ".join(pair) for pair in sorted(conditions)))

    low, high = sorted(tones)
    im3_low, im3_high = sorted(products(tones))
    where = ", ".join(f"at {corner} with {netlist}" for corner, netlist in sorted(conditions))
    after = tree_state()
    state = f"The circuit was that of {state_sentence(before)}."
    before_commit, *before_files = before.split()
    after_commit, *after_files = after.split()
    if after_commit != before_commit:
        state += f" The commit moved to {after_commit} while the benches ran."
    moved = sorted(set(before_files) ^ set(after_files))
    if moved:
        state += " While the benches ran, these files changed state: " + ", ".join(moved) + "."

    outcome = "signoff sim exited with status 0." if status == 0 else (
        f"signoff sim exited with status {status}, which it does when a run or its post fails.")

    title = "Two-tone IIP3 at tt"
    text = [title, "=" * len(title), "",
            "Generated by ``make twotone-tt`` through ``python3 -m dervish.twotone --record``.",
            "Edits are lost when the target runs again.", "",
            paragraph(f"Two tones of equal available power, at {low / 1e9:g} and "
                      f"{high / 1e9:g} GHz, drive the LNA with its eight coils from a 50 ohm "
                      "source into a 50 ohm load. The runs were made "
                      f"{where or 'under conditions that their folders do not state'}. Each level is a transient that starts from the operating point with the "
                      f"tones already on. The IM3 products fall at {im3_low / 1e9:g} and "
                      f"{im3_high / 1e9:g} GHz, and every frequency repeats within "
                      f"{window * 1e9:g} ns, so the amplitudes are read by a DFT on exact bins "
                      "over the last window. The window before it must give the same intercept "
                      f"within {SETTLED_DB:g} dB, which shows that the tones have settled."), "",
            paragraph(f"{state} The runs took {duration(seconds)}. {outcome}"), "",
            "The command was::", "", "    " + command, ""]

    text += ["Results", "-------", "",
             paragraph("Pin is the available power of each tone. The intercept is where the 1:1 "
                       "line of the fundamental and the 3:1 line of IM3, each fitted over the "
                       "levels with its slope held, cross. Each level also gives its own value, "
                       "Pin plus half the gap between the fundamental and IM3 at the output. "
                       "The IM3 slope is fitted freely and must lie within "
                       f"{IM3_SLOPE[0]:g} to {IM3_SLOPE[1]:g}. A slope above 3 means that "
                       "higher-order terms already add to IM3 at the upper levels, and then the "
                       "value of the lowest level is the nearest to the small-signal "
                       "intercept."), ""]
    results = {name: results[name] for name in RANGES if name in results}
    rows = []
    for name, (levels, fitted) in results.items():
        points = [level.iip3_dbm for level in levels]
        rows.append([RANGES[name], f"{fitted['iip3_dbm']:.2f}",
                     f"{min(points):.2f} to {max(points):.2f}", f"{fitted['im3_slope']:.2f}",
                     f"{fitted['gain_db']:.2f}",
                     ", ".join(f"{level.pin_dbm:.0f}" for level in levels)])
    if rows:
        text += [rst_table(["Range", "IIP3, fitted lines (dBm)", "IIP3, each level (dBm)",
                            "IM3 slope", "Gain (dB)", "Levels (dBm)"], rows), ""]

    rows = []
    for name, (levels, fitted) in results.items():
        for level in levels:
            rows.append([RANGES[name], f"{level.pin_dbm:.2f}", f"{level.fundamental_dbm:.2f}",
                         f"{level.im3_dbm:.2f}", f"{level.fundamental_dbm - level.im3_dbm:.2f}",
                         f"{level.iip3_dbm:.2f}", f"{abs(level.settled_db):.3f}",
                         str(level.path)])
    if rows:
        margin = min(20 * np.log10(level.im3_ratio / level.floor)
                     for levels, _ in results.values() for level in levels)
        text += ["Levels", "------", "",
                 paragraph("Output powers are per tone and per product, into the 50 ohm load. "
                           "The last two columns give the change of the intercept between the "
                           "two windows and the run that made each row. IM3 stood at least "
                           f"{margin:.0f} dB above the numerical floor at every level (IM3 at "
                           f"{FLOOR:g} of the tones, or {SOURCE_MARGIN} times what the source "
                           "record shows on the IM3 bins, whichever is higher)."), "",
                 rst_table(["Range", "Pin (dBm)", "Fundamental (dBm)", "IM3 (dBm)", "Gap (dB)",
                            "IIP3 (dBm)", "Settling (dB)", "Run"], rows), ""]

    text += ["Failures", "--------", ""]
    text += [f"- {problem}" for problem in problems] or ["Every range gave its intercept."]
    return "\n".join(text) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.twotone",
                                     description="Two-tone IIP3 of the LNA.")
    parser.add_argument("folders", nargs="*", metavar="folder",
                        help="run folder holding twotone_hi_1.raw, twotone_lo_1.raw, ...")
    parser.add_argument("--signoff", action="store_true", help="read $SIGNOFF_DIR")
    parser.add_argument("--tones", type=float, nargs=2, default=TONES, metavar="HZ",
                        help="tone frequencies (default 3.9e9 4.1e9)")
    parser.add_argument("--window", type=float, default=WINDOW,
                        help="measurement window at the end of each run in s (default 1e-8)")
    parser.add_argument("--state", action="store_true",
                        help="print the commit and the changed files, for --before")
    parser.add_argument("--record", metavar="RST", help="write a record of the folders here")
    parser.add_argument("--command", help="the command that made the runs, for --record")
    parser.add_argument("--seconds", type=float, default=0, help="its run time, for --record")
    parser.add_argument("--status", type=int, default=0, help="its exit status, for --record")
    parser.add_argument("--before", help="output of --state ahead of the runs, for --record")
    args = parser.parse_args(argv)

    try:
        if args.state:
            print(tree_state())
            return 0
        if args.record:
            if not args.command or not args.before:
                parser.error("--record needs --command and --before")
            text, problems = record([Path(folder) for folder in args.folders], args.command,
                                    args.seconds, args.status, args.before, tuple(args.tones),
                                    args.window)
            Path(args.record).parent.mkdir(parents=True, exist_ok=True)
            Path(args.record).write_text(text)
            print(f"wrote {args.record}")
            for problem in problems:
                print(f"dervish.twotone: {problem}", file=sys.stderr)
            return 1 if problems or args.status else 0

        if args.signoff:
            if args.folders:
                parser.error("--signoff takes no folder")
            folder = band.signoff_folder()
        elif len(args.folders) == 1:
            folder = Path(args.folders[0])
        else:
            parser.error("give one run folder or --signoff")
        band.print_figures(folder_figures(folder, tuple(args.tones), args.window))
    except (ValueError, OSError) as error:
        print(f"dervish.twotone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
