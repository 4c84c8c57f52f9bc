"""S-parameter figures of the LNA from ngspice sp runs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from dervish import band
from dervish.raw import RawError, read_plot

MODES = ("hi", "lo")
Z0 = 50.0
MU_LOW = band.STABILITY_LOW
MU_HIGH = band.LB.stability_top


def network(plot, input_port=1, name=None):
    """A 2-port Network from an SP plot, with port 1 of the result on the input.

    ngspice names the entries s_ROW_COLUMN, so s_2_1 is the wave out of port 2
    for a wave into port 1. With input_port=2 the deck had the ports reversed
    and the matrix is turned round.
    """
    if input_port not in (1, 2):
        raise ValueError(f"input port must be 1 or 2, not {input_port}")
    freq = np.asarray(plot["frequency"].real, dtype=float)
    s = np.empty((freq.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            s[:, row - 1, column - 1] = plot[f"s_{row}_{column}"]
    if input_port == 2:
        s = s[:, ::-1, ::-1]
    if not np.all(np.isfinite(s)):
        raise RawError(f"{plot.name}: S-parameters hold NaN or infinite values")
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0, name=name)


def read_network(path, input_port=1):
    path = Path(path)
    return network(read_plot(path), input_port, name=path.stem)


def write_s2p(net, path):
    """Write a Touchstone file at exactly the path given."""
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise ValueError(f"{path}: a 2-port Touchstone file must end in .s2p")
    # scikit-rf picks its own file name from the stem, so we take the text and
    # write it ourselves to keep the name the caller asked for.
    path.write_text(net.write_touchstone(filename=path.stem, return_string=True,
                                         skrf_comment=False))
    return path


def mu_factor(s):
    """Edwards-Sinsky mu (input side) for an array of 2x2 S matrices."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def db(values):
    return 20 * np.log10(np.abs(values))


def sparam_figures(net, mode, rf_band=band.LB):
    freq = net.f
    s21 = db(net.s[:, 1, 0])
    s11 = db(net.s[:, 0, 0])
    s22 = db(net.s[:, 1, 1])

    low, high = rf_band.low, rf_band.high
    s21_min, s21_min_freq = band.worst_in_band(freq, s21, low, high, "min")
    s11_max, _ = band.worst_in_band(freq, s11, low, high, "max")
    s22_max, _ = band.worst_in_band(freq, s22, low, high, "max")
    figures = {
        f"s21_{mode}_min_db": s21_min,
        f"s21_{mode}_min_ghz": s21_min_freq / 1e9,
        f"s11_{mode}_max_db": s11_max,
        f"s22_{mode}_max_db": s22_max,
        f"s21_{mode}_{rf_band.label}_db": band.value_at(freq, s21, rf_band.centre),
    }
    for name, frequency in band.INTERFERERS.items():
        figures[f"s21_{mode}_{name}_db"] = band.value_at(freq, s21, frequency)
    return figures


def mu_files(folder, mode):
    pattern = re.compile(rf"mu_{mode}_(\d+)\.raw$")
    found = []
    for path in Path(folder).glob(f"mu_{mode}_*.raw"):
        match = pattern.match(path.name)
        if match:
            found.append((int(match.group(1)), path))
    return [path for _, path in sorted(found)]


def mu_figures(paths, mode, input_port=1, low=MU_LOW, high=MU_HIGH):
    """Least mu over every stability file of one range.

    The files together must cover low to high without a gap, because a part
    of the sweep that was never simulated cannot be called stable.
    """
    if not paths:
        raise RawError(f"no mu_{mode}_*.raw files for the stability sweep")
    spans = []
    least = (np.inf, np.nan)
    for path in paths:
        net = read_network(path, input_port)
        mu = mu_factor(net.s)
        if np.any(np.isnan(mu)):
            raise RawError(f"{path}: mu is NaN")
        index = int(np.argmin(mu))
        if mu[index] < least[0]:
            least = (float(mu[index]), float(net.f[index]))
        spans.append((net.f[0], net.f[-1]))

    slack = band.EDGE_SLACK * high
    covered = low
    for start, stop in sorted(spans):
        if start > covered + slack:
            break
        covered = max(covered, stop)
    if covered < high - slack:
        raise band.BandError(f"mu_{mode} files do not cover {low / 1e9:g} to {high / 1e9:g} GHz "
                             f"(covered up to {covered / 1e9:g} GHz)")
    return {f"mu_{mode}_min": least[0], f"mu_{mode}_min_ghz": least[1] / 1e9}


def gain_step(figures, rf_band=band.LB):
    """S21 in high gain less S21 in low gain at the centre, None unless both are there."""
    high, low = (figures.get(f"s21_{mode}_{rf_band.label}_db") for mode in MODES)
    if high is None or low is None:
        return None
    return high - low


def signoff(folder, input_port=1, rf_band=band.LB):
    figures = {}
    for mode in MODES:
        net = read_network(Path(folder) / f"sp_{mode}.raw", input_port)
        write_s2p(net, Path(folder) / f"lna_{mode}.s2p")
        figures.update(sparam_figures(net, mode, rf_band))
    figures["gain_step_db"] = gain_step(figures, rf_band)
    for mode in MODES:
        figures.update(mu_figures(mu_files(folder, mode), mode, input_port, high=rf_band.stability_top))
    return figures


def standalone(folder, modes, s2p=None, stability=False, input_port=1, rf_band=band.LB):
    folder = Path(folder)
    if not folder.is_dir():
        raise RawError(f"{folder}: no such folder")
    figures = {}
    if stability:
        if modes is None:
            modes = [mode for mode in MODES if mu_files(folder, mode)]
            if not modes:
                raise RawError(f"{folder}: no mu_hi_*.raw or mu_lo_*.raw files")
        for mode in modes:
            figures.update(mu_figures(mu_files(folder, mode), mode, input_port,
                                      high=rf_band.stability_top))
        return figures

    if modes is None:
        modes = [mode for mode in MODES if (folder / f"sp_{mode}.raw").is_file()]
        if not modes:
            raise RawError(f"{folder}: neither sp_hi.raw nor sp_lo.raw is present")
    if s2p is not None and len(modes) != 1:
        raise ValueError("--s2p needs exactly one --mode")
    for mode in modes:
        net = read_network(folder / f"sp_{mode}.raw", input_port)
        if s2p is not None:
            write_s2p(net, s2p)
        figures.update(sparam_figures(net, mode, rf_band))
    step = gain_step(figures, rf_band)
    if step is not None:
        figures["gain_step_db"] = step
    return figures


BIAS_LINE = re.compile(r"^i[ce]_(q\d+)_(hi|lo)(?:_oct(\d+))?_ma = (\S+)$")


def octave_bias_error(log_path):
    """Largest change in percent of a stage current between an octave run and the in-band run.

    The deck prints ie_<device>_<range>_ma (or ic_...) for the in-band coils
    and ie_<device>_<range>_oct<N>_ma for each stability octave.
    """
    reference, octaves = {}, {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = BIAS_LINE.match(line.strip())
        if not match:
            continue
        device, mode, octave, value = match.groups()
        value = float(value)
        if not np.isfinite(value):
            raise ValueError(f"{log_path}: {line.strip()!r} is not a number")
        if octave is None:
            reference[(device, mode)] = value
        else:
            octaves.setdefault((device, mode), []).append(value)
    if not reference or not octaves:
        raise ValueError(f"{log_path}: no in-band and octave collector currents printed")
    if set(octaves) != set(reference):
        raise ValueError(f"{log_path}: octave currents for {sorted(octaves)} but in-band for {sorted(reference)}")
    worst = 0.0
    for key, values in octaves.items():
        if reference[key] <= 0:
            raise ValueError(f"{log_path}: in-band current of {key} is not positive")
        worst = max(worst, max(abs(value / reference[key] - 1) * 100 for value in values))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.sparams",
                                     description="S-parameter and stability figures of the LNA.")
    parser.add_argument("folder", nargs="?", help="run folder holding sp_*.raw and mu_*.raw")
    parser.add_argument("--signoff", action="store_true",
                        help="read $SIGNOFF_DIR, write lna_hi.s2p and lna_lo.s2p there")
    parser.add_argument("--mode", choices=MODES, help="gain range (default: every range present)")
    parser.add_argument("--s2p", help="Touchstone file to write for the one range given by --mode")
    parser.add_argument("--stability", action="store_true", help="print only the mu figures")
    parser.add_argument("--bias-log", help="deck log with the collector currents of every octave run "
                        "(relative to the run folder with --signoff)")
    parser.add_argument("--input-port", type=int, choices=(1, 2), default=1,
                        help="deck port that carries the RF input (default 1)")
    band.add_band_option(parser)
    args = parser.parse_args(argv)

    try:
        if args.signoff:
            if args.folder or args.mode or args.s2p or args.stability:
                parser.error("--signoff takes no folder, --mode, --s2p or --stability")
            folder = band.signoff_folder()
            figures = signoff(folder, args.input_port, args.band)
            if args.bias_log:
                figures["octave_bias_error_pct"] = octave_bias_error(Path(folder) / args.bias_log)
        else:
            if not args.folder:
                parser.error("give a run folder or --signoff")
            modes = [args.mode] if args.mode else None
            figures = standalone(args.folder, modes, args.s2p, args.stability, args.input_port,
                                 args.band)
            if args.bias_log:
                figures["octave_bias_error_pct"] = octave_bias_error(Path(args.folder) / args.bias_log)
        band.print_figures(figures)
    except (ValueError, OSError) as error:
        print(f"dervish.sparams: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
