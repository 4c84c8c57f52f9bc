from pathlib import Path

import numpy as np
import pytest

from dervish.raw import read_plot


@pytest.fixture
def coil_runs(ngspice, tmp_path):
    coil = Path(__file__).resolve().parent.parent / "circuits" / "coil.sp"
    return ngspice("coil_q.sp", tmp_path, {"../../circuits/coil.sp": str(coil)})


def test_band_coil_q(coil_runs):
    plot = read_plot(coil_runs / "coil_band.raw")
    impedance = plot["v(band)"]
    quality = impedance.imag / impedance.real
    assert quality.min() >= 9.7
    assert quality.max() <= 10.0 + 1e-6
    assert np.argmax(quality) not in (0, len(quality) - 1)


def test_octave_coil(coil_runs):
    # Q of 10 at the octave's lower edge, and the in-band coil's DC resistance
    impedance = read_plot(coil_runs / "coil_octave.raw")["v(oct)"][0]
    assert impedance.imag / impedance.real == pytest.approx(10.0, rel=1e-3)

    dc = read_plot(coil_runs / "coil_dc.raw")
    series = 2 * np.pi * 3.9e9 * 2e-9 / 20 * 400 / 401
    assert dc["v(oct)"][0] == pytest.approx(1e-3 * series, rel=1e-3)
    assert dc["v(band)"][0] == pytest.approx(dc["v(oct)"][0], rel=1e-6)
