import numpy as np
import pytest

from dervish import band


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
