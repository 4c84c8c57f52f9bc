"""Behavioural model of the LNA, fitted at one corner to short transistor runs."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from dervish import band, tone
from dervish.function import transducer_gain_db
from dervish.headroom import HeadroomError, bench_deck
from dervish.noise import BOLTZMANN, T0, noise_figure_db, read_noise
from dervish.p1db import available_power_dbm
from dervish.raw import RawError, read_plot

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "model.sp"
SOURCE = ROOT / "model" / "lna.va"
WRAPPER = ROOT / "model" / "lna.sp"

RANGES = ("hi", "lo")
FREQ = 4e9
RESISTANCE = 50.0

# sweep timing, as in the bench
DWELL = 12e-9
WINDOW = 5e-9

# the bench's reference current, drawn from its own supply
IREF = 100e-6

# EN-low supply current: the last 10 ns of the transient, which must agree
# with the 10 ns before within 1 % or 1 nA
IDLE_WINDOW = 10e-9
IDLE_DRIFT = 0.01
IDLE_FLOOR = 1e-9

COMPRESSION_DB = 1.0
LOW_GAIN_LEVEL_DBM = -22.0

# The lowest level of a sweep must compress by less than half the 1 dB, so
# that the line through the two lowest points still holds.
START_DB = 0.5

# shunt coil of circuits/lna.sp, the in-band coil at its f0
LM = 6.5e-9
COIL_F0 = 3.9e9

SECTIONS = 3
SECTION_START = ((1.5e9, 1.5), (4.0e9, 0.8), (5.4e9, 1.1))
SECTION_BOUNDS = ((0.5e9, 0.2), (20e9, 20.0))


class ModelError(ValueError):
    """A run or a fit from which no model can be made."""


# Fits

def _checked_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise ModelError(f"frequency and values differ in shape: {freq.shape} and {values.shape}")
    if freq.size < 3:
        raise ModelError("at least three frequencies are needed")
    if np.any(freq <= 0) or np.any(~np.isfinite(values)):
        raise ModelError("frequencies must be positive and values finite")
    return freq, values


def fit_series_rlc(freq, impedance, f_ref=FREQ):
    """R, L and C of a series RLC from its impedance, by linear least squares.

    The columns are scaled to the reference frequency, because L and 1/C
    differ by twenty decades in SI units.
    """
    freq, impedance = _checked_sweep(freq, impedance)
    w_ref = 2 * np.pi * f_ref
    s = 1j * freq / f_ref
    columns = np.column_stack([np.ones_like(freq), s, 1 / s])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([impedance.real, impedance.imag])
    (r, l_scaled, elastance), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if r <= 0 or elastance <= 0:
        raise ModelError(f"no series RLC fits: R {r:.4g} ohm, 1/C term {elastance:.4g}")
    return float(r), float(max(l_scaled, 0.0) / w_ref), float(1 / (elastance * w_ref))


def series_impedance(freq, r, l, c):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return r + s * l + 1 / (s * c)


def coil_impedance(freq, l=LM, f0=COIL_F0):
    """The in-band coil of circuits/coil.sp: series R of w0 L/20, parallel R of 20 w0 L."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    return 1 / (1 / (s * l + w0 * l / 20) + 1 / (20 * w0 * l))


def section_response(freq, f0, q):
    """Parallel RLC driven through its own R: unity at f0."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    return s * w0 / q / (s * s + s * w0 / q + w0 * w0)


def chain_response(freq, sections):
    response = np.ones(np.shape(freq), dtype=complex)
    for f0, q in sections:
        response = response * section_response(freq, f0, q)
    return response


def fit_sections(freq, targets, start=SECTION_START, bounds=SECTION_BOUNDS):
    """Resonators shared by every range and one gain per range, fitted to |target| in dB.

    targets maps a range to the magnitude the chain must give, gain included.
    """
    if not targets:
        raise ModelError("no range to fit")
    freq = np.asarray(freq, dtype=float)
    names = list(targets)
    levels = {}
    for name in names:
        _, values = _checked_sweep(freq, targets[name])
        if np.any(np.abs(values) <= 0):
            raise ModelError(f"range {name}: zero response")
        levels[name] = 20 * np.log10(np.abs(values))

    def unpack(x):
        sections = [(x[2 * k] * 1e9, x[2 * k + 1]) for k in range(len(start))]
        gains = dict(zip(names, x[2 * len(start):]))
        return sections, gains

    def residual(x):
        sections, gains = unpack(x)
        shape = 20 * np.log10(np.abs(chain_response(freq, sections)))
        return np.concatenate([gains[name] + shape - levels[name] for name in names])

    x0 = [value for f0, q in start for value in (f0 / 1e9, q)]
    x0 += [float(np.max(levels[name])) for name in names]
    (f_low, q_low), (f_high, q_high) = bounds
    lower = [f_low / 1e9, q_low] * len(start) + [-np.inf] * len(names)
    upper = [f_high / 1e9, q_high] * len(start) + [np.inf] * len(names)
    result = least_squares(residual, x0, bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise ModelError(f"resonator fit did not converge: {result.message}")
    sections, gains_db = unpack(result.x)
    sections.sort()
    worst = float(np.max(np.abs(result.fun)))
    return sections, {name: 10 ** (gains_db[name] / 20) for name in names}, worst


def saturation_for(amplitude_at_p1db, compression_db=COMPRESSION_DB):
    """vsat of x = u - u^3/(3 vsat^2) that compresses by compression_db at this amplitude of u.

    The fundamental of the cubic is U (1 - U^2/(4 vsat^2)).
    """
    if amplitude_at_p1db <= 0:
        raise ModelError("the amplitude at the 1 dB point must be positive")
    shortfall = 1 - 10 ** (-compression_db / 20)
    return amplitude_at_p1db / (2 * np.sqrt(shortfall))


def noise_current_psd(nf_db, resistance=RESISTANCE):
    """Shunt noise current at the input that gives nf_db from a 290 K source of `resistance`."""
    factor = 10 ** (nf_db / 10)
    if factor < 1:
        raise ModelError(f"NF of {nf_db:.3f} dB is below 0 dB")
    return (factor - 1) * 4 * BOLTZMANN * T0 / resistance


# Compression

@dataclass
class Compression:
    small_db: float
    ip1db_dbm: float
    points: list = field(default_factory=list)

    def drop_at(self, level_dbm):
        """Compression in dB at level_dbm, interpolated as the P1dB is."""
        power = np.array([10 ** (pin / 10) for pin, _ in self.points])
        ratio = np.array([10 ** ((gain - self.small_db) / 20) for _, gain in self.points])
        target = 10 ** (level_dbm / 10)
        if not power[0] <= target <= power[-1]:
            raise ModelError(f"{level_dbm:.1f} dBm lies outside the sweep "
                             f"({self.points[0][0]:.2f} to {self.points[-1][0]:.2f} dBm)")
        return float(-20 * np.log10(np.interp(target, power, ratio)))


def compression(pin_dbm, gain_db, compression_db=COMPRESSION_DB, start_db=START_DB):
    """Small-signal gain and input 1 dB point of a sweep.

    The gain is taken linear against input power in mW, which is exact for a
    cubic: the small-signal gain is the line through the two lowest points at
    zero power, and the 1 dB point lies on the line between the points that
    bracket it.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape:
        raise ModelError("input powers and gains differ in shape")
    if pin.size < 3:
        raise ModelError("at least three levels are needed")
    if np.any(~np.isfinite(pin)) or np.any(~np.isfinite(gain)):
        raise ModelError("the sweep holds values that are not finite")
    order = np.argsort(pin)
    pin, gain = pin[order], gain[order]
    if np.any(np.diff(pin) <= 0):
        raise ModelError("two levels share the same input power")

    power = 10 ** (pin / 10)
    amplitude = 10 ** (gain / 20)
    slope = (amplitude[1] - amplitude[0]) / (power[1] - power[0])
    small = amplitude[0] - slope * power[0]
    if small <= 0:
        raise ModelError("the two lowest levels extrapolate to no small-signal gain")
    small_db = 20 * np.log10(small)
    if abs(small_db - gain[0]) > start_db:
        raise ModelError(f"the lowest level is {small_db - gain[0]:+.3f} dB from the small-signal gain, "
                         f"so the sweep must start lower")

    ratio = amplitude / small
    target = 10 ** (-compression_db / 20)
    below = np.nonzero(ratio <= target)[0]
    if below.size == 0:
        raise ModelError(f"the sweep compresses by at most {-20 * np.log10(ratio.min()):.3f} dB up to "
                         f"{pin[-1]:.2f} dBm, so it does not bracket the {compression_db:g} dB point")
    index = below[0]
    if index == 0:
        raise ModelError("the lowest level is already past the 1 dB point")
    share = (ratio[index - 1] - target) / (ratio[index - 1] - ratio[index])
    ip1db = 10 * np.log10(power[index - 1] + share * (power[index] - power[index - 1]))
    return Compression(float(small_db), float(ip1db), list(zip(pin.tolist(), gain.tolist())))


# Reading runs

def sweep_points(path, dwell=DWELL, window=WINDOW, freq=FREQ):
    """Available input power and transducer gain at the end of every step of a sweep."""
    plot = read_plot(path)
    for name in ("time", "v(tone)", "v(out)"):
        if name not in plot:
            raise ModelError(f"{path}: no vector {name}")
    time = plot["time"].real
    steps = int(round(time[-1] / dwell))
    if steps < 3 or abs(time[-1] - steps * dwell) > 0.01 * dwell:
        raise ModelError(f"{path}: {time[-1]:.4g} s is not a whole number of {dwell:.3g} s steps")
    points = []
    for step in range(steps):
        inside = (time >= step * dwell) & (time <= (step + 1) * dwell * (1 + 1e-9))
        source, _ = tone.amplitude(time[inside], plot["v(tone)"][inside], freq, window)
        output, _ = tone.amplitude(time[inside], plot["v(out)"][inside], freq, window)
        points.append((available_power_dbm(source), transducer_gain_db(source, output)))
    return points


@dataclass
class SmallSignal:
    freq: np.ndarray
    s21: np.ndarray
    z11: np.ndarray
    z22: np.ndarray

    def at(self, values, f0=FREQ):
        index = int(np.argmin(np.abs(self.freq - f0)))
        if abs(self.freq[index] - f0) > 1e-6 * f0:
            raise ModelError(f"the sweep has no point at {f0 / 1e9:g} GHz")
        return values[index]


def small_signal(folder, name):
    """S21, Z11 and Z22 from the bench's ac runs of one range."""
    forward = read_plot(Path(folder) / f"ac_{name}.raw")
    backward = read_plot(Path(folder) / f"zout_{name}.raw")
    for plot, names in ((forward, ("frequency", "v(src)", "v(in)", "v(out)")), (backward, ("frequency", "v(out)"))):
        for vector in names:
            if vector not in plot:
                raise ModelError(f"range {name}: no vector {vector}")
    freq = forward["frequency"].real
    if not np.array_equal(freq, backward["frequency"].real):
        raise ModelError(f"range {name}: the two ac runs have different frequencies")
    source, node, output = forward["v(src)"], forward["v(in)"], forward["v(out)"]
    current = (source - node) / RESISTANCE
    if np.any(np.abs(current) == 0):
        raise ModelError(f"range {name}: no input current")
    z11 = node / current
    # the load's 50 ohm sits across the output drive
    admittance = 1 / backward["v(out)"] - 1 / RESISTANCE
    return SmallSignal(freq, 2 * output / source, z11, 1 / admittance)


def noise_figure(folder, name, temp_c, freq=FREQ):
    spectrum, _ = read_noise(Path(folder) / f"noise_{name}.raw")
    points = spectrum["frequency"].real
    index = int(np.argmin(np.abs(points - freq)))
    if abs(points[index] - freq) > 1e-6 * freq:
        raise ModelError(f"noise_{name}.raw has no point at {freq / 1e9:g} GHz")
    return float(noise_figure_db(spectrum["inoise_spectrum"].real[index], temp_c))


def _mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"fewer than three time points from {start:.3g} to {stop:.3g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def power_down(folder, freq=FREQ, window=IDLE_WINDOW):
    """S21 at freq and VDD current, IREF's excluded, from the bench's EN-low runs."""
    folder = Path(folder)
    forward = read_plot(folder / "ac_off.raw")
    idle = read_plot(folder / "idle_off.raw")
    for plot, names in ((forward, ("frequency", "v(src)", "v(out)")), (idle, ("time", "i(vsup)"))):
        for vector in names:
            if vector not in plot:
                raise ModelError(f"EN-low run: no vector {vector}")
    points = forward["frequency"].real
    index = int(np.argmin(np.abs(points - freq)))
    if abs(points[index] - freq) > 1e-6 * freq:
        raise ModelError(f"ac_off.raw has no point at {freq / 1e9:g} GHz")
    source = forward["v(src)"][index]
    if source == 0:
        raise ModelError("EN-low run: no source")
    s21 = complex(2 * forward["v(out)"][index] / source)

    time = idle["time"].real
    current = -idle["i(vsup)"].real - IREF
    end = time[-1]
    if end < 2 * window:
        raise ModelError(f"the EN-low transient lasts {end:.3g} s, under {2 * window:.3g} s")
    last = _mean_over(time, current, end - window, end)
    before = _mean_over(time, current, end - 2 * window, end - window)
    if not np.isfinite(last) or abs(last - before) > max(IDLE_DRIFT * abs(last), IDLE_FLOOR):
        raise ModelError(f"the EN-low supply current has not settled: {before:.4g} A, then {last:.4g} A")
    return s21, last


def signed_gain(target, response):
    """Real gain that gives |target| from a unit-gain response, signed to the nearer phase."""
    turn = complex(target) / complex(response)
    if turn == 0 or not np.isfinite(abs(turn)):
        raise ModelError(f"no gain gives {target} from {response}")
    return abs(turn) if turn.real >= 0 else -abs(turn)


LOG_FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def log_figures(path):
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = LOG_FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# The model

@dataclass
class Fit:
    params: dict
    fit_error_db: float
    transistors: dict


def fit(folder, temp_c):
    """Parameters of model/lna.va from the transistor runs in folder."""
    folder = Path(folder)
    logged = log_figures(folder / "run.log")
    for name in RANGES:
        for key in (f"idd_{name}_a", f"viref_{name}_v"):
            if key not in logged:
                raise ModelError(f"run.log has no {key}")
    runs = {name: small_signal(folder, name) for name in RANGES}
    freq = runs["hi"].freq
    if any(not np.array_equal(run.freq, freq) for run in runs.values()):
        raise ModelError("the ranges were swept over different frequencies")

    # input and output, both ranges together
    stacked = np.concatenate([freq, freq])
    coil = coil_impedance(freq)
    series = np.concatenate([1 / (1 / runs[name].z11 - 1 / coil) for name in RANGES])
    r_in, l_in, c_in = fit_series_rlc(stacked, series)
    r_out, l_out, c_out = fit_series_rlc(stacked, np.concatenate([runs[name].z22 for name in RANGES]))

    # gain and resonators from what the input and output leave of S21
    z_series = series_impedance(freq, r_in, l_in, c_in)
    z_in = 1 / (1 / coil + 1 / z_series)
    z_out = series_impedance(freq, r_out, l_out, c_out)
    ends = 2 * z_in / (z_in + RESISTANCE) * r_in / z_series * RESISTANCE / (RESISTANCE + z_out)
    targets = {name: np.abs(runs[name].s21 / ends) for name in RANGES}
    sections, gains, fit_error = fit_sections(freq, targets)

    # sign of the gain that puts the model's phase at 4 GHz nearer the transistors'
    chain = ends * chain_response(freq, sections)
    signs = {}
    for name in RANGES:
        turn = runs[name].at(runs[name].s21) / runs[name].at(chain)
        signs[name] = 1.0 if turn.real >= 0 else -1.0

    # power-down gain through the same input, output and resonators
    s21_off, idd_off = power_down(folder)
    gain_off = signed_gain(s21_off, runs["hi"].at(chain))

    # cubic from each range's own sweep
    compressions = {}
    params = {}
    for name in RANGES:
        compressions[name] = compression(*zip(*sweep_points(folder / f"sweep_{name}.raw")))
        source = np.sqrt(8 * RESISTANCE * 1e-3 * 10 ** (compressions[name].ip1db_dbm / 10))
        drive = abs(runs[name].at(z_in / (z_in + RESISTANCE) * r_in / z_series))
        params[f"gain_{name}"] = signs[name] * gains[name]
        params[f"vsat_{name}"] = saturation_for(gains[name] * drive * source)

    # Compression at -22 dBm is printed and judged by its own row, not
    # refused here: a bench that exits non-zero gives no figure, and a fault
    # that makes low gain compress early must fail a row by its value.
    drop = compressions["lo"].drop_at(LOW_GAIN_LEVEL_DBM)

    noise = {name: noise_figure(folder, name, temp_c) for name in RANGES}
    params.update({
        "r_in": r_in, "l_in": l_in, "c_in": c_in,
        "r_out": r_out, "l_out": l_out, "c_out": c_out,
        "in2_hi": noise_current_psd(noise["hi"]), "in2_lo": noise_current_psd(noise["lo"]),
        "idd_hi": logged["idd_hi_a"] - IREF, "idd_lo": logged["idd_lo_a"] - IREF,
        "r_iref": logged["viref_hi_v"] / IREF,
        "gain_off": gain_off, "idd_off": idd_off,
    })
    for index, (f0, q) in enumerate(sections, start=1):
        params[f"f{index}"] = f0
        params[f"q{index}"] = q

    transistors = {}
    for name in RANGES:
        transistors[f"s21_{name}_db"] = float(20 * np.log10(abs(runs[name].at(runs[name].s21))))
        transistors[f"ip1db_{name}_dbm"] = compressions[name].ip1db_dbm
        transistors[f"nf_{name}_db"] = noise[name]
    transistors["drop_lo_22dbm_db"] = drop
    transistors["s21_off_4g_db"] = float(20 * np.log10(abs(s21_off)))
    transistors["idd_off_ua"] = idd_off * 1e6
    return Fit(params, fit_error, transistors)


def model_card(params, name="lna_fit"):
    lines = [f".model {name} lna_model"]
    for key in sorted(params):
        lines.append(f"+ {key}={params[key]:.9g}")
    return "\n".join(lines) + "\n"


INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def model_deck(bench, header, osdi, card):
    """The bench with the model in place of the transistors and coils."""
    lines = Path(bench).read_text(errors="replace").splitlines()
    if not lines:
        raise ModelError(f"{bench}: empty testbench")
    body = [line for line in lines[1:] if not INCLUDE_LINE.match(line)]
    head = [lines[0], ".control", f"pre_osdi {Path(osdi).resolve()}", ".endc",
            f".include {Path(header).resolve()}", f".include {WRAPPER}", f".include {Path(card).resolve()}"]
    return "\n".join(head + body) + "\n"


def run_ngspice(deck, folder):
    with open(Path(folder) / "run.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise ModelError(f"ngspice exited with {finished.returncode}; see {Path(folder) / 'run.log'}")


def compile_model(folder):
    target = Path(folder) / "lna.osdi"
    finished = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if finished.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {SOURCE}: {finished.stdout}{finished.stderr}")
    return target


def model_figures(fitted, folder, temp_c):
    """Figures of the model's own runs against the transistors'."""
    figures = {}
    for name in RANGES:
        run = small_signal(folder, name)
        s21 = float(20 * np.log10(abs(run.at(run.s21))))
        model_compression = compression(*zip(*sweep_points(Path(folder) / f"sweep_{name}.raw")))
        figures[f"s21_{name}_db"] = fitted.transistors[f"s21_{name}_db"]
        figures[f"model_s21_{name}_db"] = s21
        figures[f"s21_error_{name}_db"] = abs(s21 - fitted.transistors[f"s21_{name}_db"])
        figures[f"transistor_ip1db_{name}_dbm"] = fitted.transistors[f"ip1db_{name}_dbm"]
        figures[f"ip1db_{name}_dbm"] = model_compression.ip1db_dbm
        figures[f"nf_{name}_db"] = fitted.transistors[f"nf_{name}_db"]
        figures[f"model_nf_{name}_db"] = noise_figure(folder, name, temp_c)
    s21_off, idd_off = power_down(folder)
    figures["s21_off_4g_db"] = fitted.transistors["s21_off_4g_db"]
    figures["model_s21_off_4g_db"] = float(20 * np.log10(abs(s21_off)))
    figures["idd_off_ua"] = fitted.transistors["idd_off_ua"]
    figures["model_idd_off_ua"] = idd_off * 1e6
    figures["transistor_drop_lo_22dbm_db"] = fitted.transistors["drop_lo_22dbm_db"]
    figures["fit_error_db"] = fitted.fit_error_db
    return figures


def run(folder, header, netlist, temp_c, bench=BENCH):
    """Transistor runs, fit, model runs and figures, all inside folder."""
    folder = Path(folder)
    transistors = folder / "transistors"
    behavioural = folder / "model"
    for path in (transistors, behavioural):
        shutil.rmtree(path, ignore_errors=True)
        path.mkdir(parents=True)

    deck = transistors / "run.sp"
    deck.write_text(bench_deck(bench, header, netlist, ROOT))
    run_ngspice(deck, transistors)
    fitted = fit(transistors, temp_c)

    # The cubic's 1 dB point is exact in closed form, but the model's own
    # transient lands about 0.05 dB away from it, so each range's vsat is
    # corrected once from a first model run.
    card = behavioural / "lna_fit.mod"
    osdi = compile_model(behavioural)
    deck = behavioural / "run.sp"
    deck.write_text(model_deck(bench, header, osdi, card))
    corrections = {}
    for attempt in range(2):
        card.write_text(model_card(fitted.params))
        run_ngspice(deck, behavioural)
        if attempt == 0:
            for name in RANGES:
                ip1db = compression(*zip(*sweep_points(behavioural / f"sweep_{name}.raw"))).ip1db_dbm
                corrections[name] = fitted.transistors[f"ip1db_{name}_dbm"] - ip1db
                fitted.params[f"vsat_{name}"] *= 10 ** (corrections[name] / 20)

    figures = model_figures(fitted, behavioural, temp_c)
    for name in RANGES:
        figures[f"vsat_correction_{name}_db"] = corrections[name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.model", description=__doc__)
    parser.add_argument("--signoff", action="store_true",
                        help="run in $SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST at $SIGNOFF_TEMP")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--temp", type=float, help="temperature in C (default $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)

    try:
        settings = {}
        for key, variable in (("folder", "SIGNOFF_DIR"), ("header", "SIGNOFF_HEADER"),
                              ("netlist", "SIGNOFF_NETLIST"), ("temp", "SIGNOFF_TEMP")):
            value = getattr(args, key)
            if value is None and args.signoff:
                value = os.environ.get(variable)
            if value is None or value == "":
                raise ModelError(f"give --{key} or --signoff with {variable} set")
            settings[key] = value
        figures = run(settings["folder"], settings["header"], settings["netlist"], float(settings["temp"]))
    except (ModelError, HeadroomError, RawError, tone.ToneError, band.BandError, OSError, ValueError) as error:
        print(f"dervish.model: {error}", file=sys.stderr)
        return 1
    band.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
