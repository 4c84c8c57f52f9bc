"""Amplitude and phase of one tone in a transient record."""

import numpy as np

# Uniform samples per period after resampling.
SAMPLES_PER_PERIOD = 64


class ToneError(ValueError):
    """A record that cannot give the tone asked for."""


def window_samples(time, signal, freq, window):
    """The last `window` seconds of a record, resampled onto a uniform grid.

    The grid starts at the window start and stops one sample short of the end,
    so that a whole number of periods is covered without repeating a point.
    """
    time = np.asarray(time, dtype=float).real
    signal = np.asarray(signal, dtype=float).real
    if time.ndim != 1 or time.shape != signal.shape:
        raise ToneError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if freq <= 0 or window <= 0:
        raise ToneError(f"frequency {freq:g} Hz and window {window:g} s must be positive")
    periods = window * freq
    if abs(periods - round(periods)) > 1e-6 * periods or round(periods) < 1:
        raise ToneError(f"window {window:g} s is not a whole number of periods at {freq:g} Hz")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ToneError("time does not rise through the record")
    if np.any(~np.isfinite(signal)):
        raise ToneError("signal holds NaN or infinite values")

    stop = time[-1]
    start = stop - window
    if time[0] > start + 1e-9 * window:
        raise ToneError(f"record of {stop - time[0]:g} s is shorter than the {window:g} s window")

    # ngspice can repeat a time point at a breakpoint, keep the last value there
    # so that np.interp sees a rising axis.
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]

    inside = np.count_nonzero(time >= start)
    count = max(int(round(periods)) * SAMPLES_PER_PERIOD, 2 * inside)
    grid = start + window * np.arange(count) / count
    return grid, np.interp(grid, time, signal)


def amplitude(time, signal, freq, window):
    """Peak amplitude and phase (radians, cosine reference at t = 0) of the tone at freq."""
    grid, samples = window_samples(time, signal, freq, window)
    phasor = 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))
    return float(np.abs(phasor)), float(np.angle(phasor))


def mean(time, signal, window):
    """Time average of a record over its last `window` seconds."""
    time = np.asarray(time, dtype=float).real
    signal = np.asarray(signal, dtype=float).real
    stop = time[-1]
    start = stop - window
    if time[0] > start + 1e-9 * window:
        raise ToneError(f"record of {stop - time[0]:g} s is shorter than the {window:g} s window")
    inside = time > start
    points = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return float(np.trapezoid(values, points) / window)
