import numpy as np
import pytest

from dervish import p1db

A1 = 2.0
A3 = -29.0


def _analytic_ip1db():
    # The fundamental out of y = a1 x + a3 x^3 is a1 x + (3/4) a3 x^3, with x
    # half the source EMF across the matched input.
    x = np.sqrt((1 - 10 ** (-1 / 20)) * A1 / (-0.75 * A3))
    return 10 * np.log10((2 * x) ** 2 / (8 * 50) / 1e-3)


def test_cubic_compression(ngspice, run_module, parse_figures, tmp_path):
    folder = ngspice("cubic_p1db.sp", tmp_path)
    result = run_module("dervish.p1db", folder)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["ip1db_dbm"] == pytest.approx(_analytic_ip1db(), abs=0.1)
    assert figures["gain_small_db"] == pytest.approx(20 * np.log10(A1), abs=0.02)

    points = [line for line in result.stdout.splitlines() if line.startswith("# pin")]
    assert len(points) == 9
    assert points[0].startswith("# pin -36.0 dBm")


def test_available_power():
    assert p1db.available_power_dbm(np.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)


def test_interpolation_and_order():
    pin = [-10.0, -30.0, -20.0, 0.0]
    gain = [19.5, 20.0, 19.9, 18.5]
    assert p1db.compression_point(pin, gain) == pytest.approx((-5.0, 20.0))


def test_no_compression_fails():
    with pytest.raises(p1db.CompressionError):
        p1db.compression_point([-30, -20, -10], [20.0, 19.9, 19.5])


def test_sweep_starting_too_high_fails():
    with pytest.raises(p1db.CompressionError):
        p1db.compression_point([-30, -20, -10], [19.5, 20.0, 18.0])


def test_undecided_cli_fails(ngspice, run_module, tmp_path):
    folder = ngspice("cubic_p1db.sp", tmp_path)
    for index in (3, 7, 8, 9):
        (folder / f"p1db_{index}.raw").unlink()
    result = run_module("dervish.p1db", folder)
    assert result.returncode != 0
    assert "higher" in result.stderr
    assert "ip1db_dbm" not in result.stdout


def test_cubic_compression_high_band(ngspice, run_module, parse_figures, tmp_path):
    folder = ngspice("cubic_p1db.sp", tmp_path, {"sin(0 {amp} 4e9)": "sin(0 {amp} 8e9)"})
    result = run_module("dervish.p1db", folder, "--band", "hb")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["ip1db_dbm"] == pytest.approx(_analytic_ip1db(), abs=0.1)
    assert figures["gain_small_db"] == pytest.approx(20 * np.log10(A1), abs=0.02)
