import numpy as np
import pytest

from dervish import tone


def _uneven_grid(stop, steps, seed=1):
    rng = np.random.default_rng(seed)
    widths = rng.uniform(0.3, 1.7, steps)
    return np.concatenate(([0.0], np.cumsum(widths))) * stop / widths.sum()


def test_sine_on_uneven_grid():
    time = _uneven_grid(10e-9, 4000)
    signal = 0.3 + 0.25 * np.cos(2 * np.pi * 4e9 * time + 0.7) + 0.05 * np.cos(2 * np.pi * 8e9 * time)
    amplitude, phase = tone.amplitude(time, signal, 4e9, 5e-9)
    assert amplitude == pytest.approx(0.25, rel=2e-3)
    assert phase == pytest.approx(0.7, abs=5e-3)


def test_repeated_time_point():
    time = np.linspace(0, 6e-9, 3001)
    time = np.sort(np.append(time, time[1500]))
    signal = np.sin(2 * np.pi * 4e9 * time)
    amplitude, phase = tone.amplitude(time, signal, 4e9, 5e-9)
    assert amplitude == pytest.approx(1.0, rel=1e-3)
    assert phase == pytest.approx(-np.pi / 2, abs=5e-3)


def test_short_record_raises():
    time = np.linspace(0, 4e-9, 1000)
    with pytest.raises(tone.ToneError):
        tone.amplitude(time, np.sin(2 * np.pi * 4e9 * time), 4e9, 5e-9)


def test_window_of_part_period_raises():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(tone.ToneError):
        tone.amplitude(time, np.sin(2 * np.pi * 4e9 * time), 4e9, 5.1e-9)


def test_mean_weights_by_time():
    # Half the window at 1 on a dense grid, half at 3 on a sparse one.
    time = np.concatenate((np.linspace(0, 1, 1001), np.linspace(1.0001, 2, 3)))
    signal = np.where(time <= 1, 1.0, 3.0)
    assert tone.mean(time, signal, 2.0) == pytest.approx(2.0, abs=1e-3)
