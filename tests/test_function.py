import numpy as np
import pytest

from dervish import function


def _function_raw(folder, write_raw, settle=0.0):
    time = np.linspace(0, 15e-9, 6001)
    time[1:-1] += np.random.default_rng(3).uniform(-0.4, 0.4, time.size - 2) * 2.5e-12
    source = 0.02 * np.cos(2 * np.pi * 4e9 * time)
    # 12 dB transducer gain means 2 |Vout| / |Vsrc| = 10^(12/20).
    output = 0.5 * 10 ** (12 / 20) * 0.02 * np.cos(2 * np.pi * 4e9 * time + 1.0)
    vdd = np.full(time.size, 1.2)
    current = -10e-3 * (1 - settle * np.exp(-time / 2e-9))
    return write_raw(folder / "function.raw", {"time": time, "v(src)": source, "v(out)": output,
                                               "v(vdd)": vdd, "i(vsup)": current})


def test_gain_and_power(tmp_path, write_raw, run_module, parse_figures):
    _function_raw(tmp_path, write_raw)
    result = run_module("dervish.function", "--signoff", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["gain_hi_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["power_hi_mw"] == pytest.approx(12.0, rel=1e-4)
    assert figures["settled_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_settling_ratio(tmp_path, write_raw):
    _function_raw(tmp_path, write_raw, settle=0.5)
    figures = function.function_figures(tmp_path / "function.raw")
    last = 1 - 0.5 * 2 / 5 * (np.exp(-5) - np.exp(-7.5))
    before = 1 - 0.5 * 2 / 5 * (np.exp(-2.5) - np.exp(-5))
    assert figures["settled_ratio"] == pytest.approx(last / before, rel=1e-4)


def test_short_record_fails(tmp_path, write_raw, run_module):
    time = np.linspace(0, 8e-9, 2001)
    write_raw(tmp_path / "function.raw", {"time": time, "v(src)": np.sin(time), "v(out)": np.sin(time),
                                          "v(vdd)": np.ones(time.size), "i(vsup)": -np.ones(time.size)})
    result = run_module("dervish.function", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_high_band_tone(tmp_path, write_raw, run_module, parse_figures):
    # 12 dB at 8 GHz and 6 dB at 4 GHz in one record, so each band reads its own tone
    time = np.linspace(0, 15e-9, 6001)
    source = 0.02 * (np.cos(2 * np.pi * 8e9 * time) + np.cos(2 * np.pi * 4e9 * time))
    output = 0.01 * (10 ** (12 / 20) * np.cos(2 * np.pi * 8e9 * time + 1.0)
                     + 10 ** (6 / 20) * np.cos(2 * np.pi * 4e9 * time + 0.5))
    write_raw(tmp_path / "function.raw", {"time": time, "v(src)": source, "v(out)": output,
                                          "v(vdd)": np.full(time.size, 1.5),
                                          "i(vsup)": np.full(time.size, -10e-3)})
    for name, gain in (("hb", 12.0), ("lb", 6.0)):
        result = run_module("dervish.function", "--signoff", "--band", name, env={"SIGNOFF_DIR": str(tmp_path)})
        assert result.returncode == 0, result.stderr
        figures = parse_figures(result.stdout)
        assert set(figures) == {"gain_hi_db", "power_hi_mw", "settled_ratio"}
        assert figures["gain_hi_db"] == pytest.approx(gain, abs=0.01)
