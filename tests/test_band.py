import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dervish import band

ROOT = Path(__file__).resolve().parent.parent


def test_value_at_interpolates():
    freq = np.array([3e9, 4e9, 5e9])
    assert band.value_at(freq, [1.0, 3.0, 2.0], 3.5e9) == pytest.approx(2.0)
    assert band.value_at(freq, [1.0, 3.0, 2.0], 5e9) == pytest.approx(2.0)


def test_value_at_outside_raises():
    with pytest.raises(band.BandError):
        band.value_at([3e9, 4e9], [1.0, 2.0], 4.5e9)
    with pytest.raises(band.BandError):
        band.value_at([3e9, 4e9], [1.0, 2.0], 2.9e9)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_inside_band(reverse):
    freq = np.linspace(3e9, 5e9, 21)
    values = np.full(freq.size, 10.0)
    values[4] = 7.0   # 3.4 GHz
    values[15] = 13.0  # 4.5 GHz
    if reverse:
        values = values[::-1]
    low = band.worst_in_band(freq, values, kind="min")
    high = band.worst_in_band(freq, values, kind="max")
    if reverse:
        assert low == pytest.approx((7.0, 4.6e9))
        assert high == pytest.approx((13.0, 3.5e9))
    else:
        assert low == pytest.approx((7.0, 3.4e9))
        assert high == pytest.approx((13.0, 4.5e9))


def test_worst_at_edge_between_grid_points():
    # The grid steps over both band edges, so the worst values come from interpolation.
    freq = np.array([3.0e9, 3.2e9, 4.0e9, 4.8e9, 5.0e9])
    rising = np.array([0.0, 2.0, 3.0, 4.0, 6.0])
    assert band.worst_in_band(freq, rising, kind="min") == pytest.approx((1.0, 3.1e9))
    assert band.worst_in_band(freq, rising, kind="max") == pytest.approx((5.0, 4.9e9))
    falling = rising[::-1]
    assert band.worst_in_band(freq, falling, kind="min") == pytest.approx((1.0, 4.9e9))
    assert band.worst_in_band(freq, falling, kind="max") == pytest.approx((5.0, 3.1e9))


def test_band_not_covered_raises():
    freq = np.linspace(3.2e9, 5e9, 10)
    with pytest.raises(band.BandError):
        band.worst_in_band(freq, np.zeros(10), kind="min")


def test_nan_in_band_raises():
    freq = np.linspace(3e9, 5e9, 11)
    values = np.zeros(11)
    values[5] = np.nan
    with pytest.raises(band.BandError):
        band.worst_in_band(freq, values, kind="max")


def test_print_figures_refuses_nan(capsys):
    with pytest.raises(band.BandError):
        band.print_figures({"gain_db": float("nan")})


def test_figure_of_merit_known_answer():
    # 20 dB is 10, 3.0103 dB is F = 2, 1.8 GHz over 2 mW
    assert band.figure_of_merit(20.0, 10 * np.log10(2), 2.0) == pytest.approx(9.0, rel=1e-9)
    # halving the power doubles it, and the gain enters as a voltage ratio
    assert band.figure_of_merit(26.0206, 10 * np.log10(2), 1.0) == pytest.approx(36.0, rel=1e-4)


@pytest.mark.parametrize("nf_db, power_mw", [(0.0, 20.0), (2.0, 0.0), (2.0, -1.0)])
def test_figure_of_merit_refuses_nonsense(nf_db, power_mw):
    with pytest.raises(band.BandError):
        band.figure_of_merit(20.0, nf_db, power_mw)


def test_bands_by_name():
    assert band.named("lb") is band.LB
    assert band.named("hb") is band.HB
    assert (band.LB.low, band.LB.high, band.LB.centre, band.LB.stability_top) == (3.1e9, 4.9e9, 4.0e9, 20e9)
    assert (band.HB.low, band.HB.high, band.HB.centre, band.HB.stability_top) == (6.0e9, 9.7e9, 8.0e9, 30e9)
    assert (band.LOW, band.HIGH, band.CENTRE) == (band.LB.low, band.LB.high, band.LB.centre)
    assert (band.LB.label, band.HB.label) == ("4g", "8g")


def test_unknown_band_refused():
    with pytest.raises(band.BandError, match="unknown band 'xb': choose lb or hb"):
        band.named("xb")


def test_high_band_edges_and_centre():
    # 25 MHz grid from 5.5 to 10.5 GHz, values equal to the frequency in GHz
    freq = np.linspace(5.5e9, 10.5e9, 201)
    values = freq / 1e9
    for f0 in (6.0e9, 8.0e9, 9.7e9):
        assert band.value_at(freq, values, f0) == pytest.approx(f0 / 1e9)
    hb = band.HB
    assert band.worst_in_band(freq, values, hb.low, hb.high, "min") == pytest.approx((6.0, 6.0e9))
    assert band.worst_in_band(freq, values, hb.low, hb.high, "max") == pytest.approx((9.7, 9.7e9))


def test_high_band_ignores_the_low_band():
    # a deep notch at 4 GHz and a peak at 10 GHz lie outside 6.0 to 9.7 GHz
    freq = np.linspace(3e9, 11e9, 321)
    values = np.full(freq.size, 10.0)
    values[np.isclose(freq, 4e9)] = -20.0
    values[np.isclose(freq, 10e9)] = 40.0
    values[np.isclose(freq, 8.5e9)] = 7.0
    hb = band.HB
    assert band.worst_in_band(freq, values, hb.low, hb.high, "min") == pytest.approx((7.0, 8.5e9))
    assert band.worst_in_band(freq, values, hb.low, hb.high, "max") == pytest.approx((10.0, 6.0e9))
    assert band.worst_in_band(freq, values, kind="min") == pytest.approx((-20.0, 4e9))


def test_high_band_edges_between_grid_points():
    freq = np.array([5.8e9, 6.2e9, 8.0e9, 9.6e9, 9.8e9])
    rising = np.array([0.0, 2.0, 3.0, 4.0, 6.0])
    hb = band.HB
    assert band.worst_in_band(freq, rising, hb.low, hb.high, "min") == pytest.approx((1.0, 6.0e9))
    assert band.worst_in_band(freq, rising, hb.low, hb.high, "max") == pytest.approx((5.0, 9.7e9))


def test_low_band_sweep_does_not_cover_the_high_band():
    freq = np.linspace(0.5e9, 9.5e9, 361)
    with pytest.raises(band.BandError):
        band.worst_in_band(freq, np.zeros(freq.size), band.HB.low, band.HB.high, "min")


@pytest.mark.parametrize("module", ["dervish.sparams", "dervish.noise", "dervish.function",
                                    "dervish.p1db", "dervish.powerdown", "dervish.headroom"])
def test_every_post_refuses_an_unknown_band(module, tmp_path, run_module):
    result = run_module(module, "--signoff", "--band", "xb", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 2
    assert "unknown band 'xb': choose lb or hb" in result.stderr
    assert result.stdout == ""


def _make(*arguments):
    # A make that runs pytest must not hand its jobs or flags to this one,
    # and the environment is never rebuilt from here.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "-o", ".venv/installed", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=environment, timeout=60)


@pytest.mark.parametrize("target", ["sparams", "nf", "p1db", "stability", "signoff"])
def test_make_refuses_an_unknown_band(target):
    result = _make(target, "BAND=xb")
    assert result.returncode != 0
    assert "BAND must be lb or hb, not 'xb'" in result.stderr
    assert "signoff" not in result.stdout


@pytest.mark.parametrize("band_name, config, layout", [
    ("lb", "signoff/dervish_rx.toml", True),
    ("hb", "signoff/dervish_rx_hb.toml", False),
])
def test_make_targets_follow_the_band(band_name, config, layout):
    # -W makes the layout script look new, so a target that needs the GDS
    # lists its drawing in the dry run.
    for target in ("sparams", "nf", "p1db", "stability"):
        result = _make("-n", "-W", "layout/lna_core.py", target, f"BAND={band_name}")
        assert result.returncode == 0, result.stderr
        assert f"signoff sim {config} " in result.stdout
        assert ("layout/lna_core.py" in result.stdout) == layout
        if target in ("sparams", "stability"):
            assert f"--band {band_name}" in result.stdout
