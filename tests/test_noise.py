import numpy as np
import pytest

from dervish import noise


@pytest.mark.parametrize("temp_c, expected, tolerance", [
    ("16.85", 3.0103, 0.05),
    ("85", 3.49, 0.02),
    ("-40", 2.56, 0.02),
])
def test_pad_noise_figure(ngspice, run_module, parse_figures, tmp_path, temp_c, expected, tolerance):
    folder = ngspice("pad_3db.sp", tmp_path, {".temp 16.85": f".temp {temp_c}"})
    result = run_module("dervish.noise", "--signoff",
                        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": temp_c})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["nf_hi_max_db"] == pytest.approx(expected, abs=tolerance)
    assert figures["nf_hi_4g_db"] == pytest.approx(expected, abs=tolerance)

    # Half of the pad's output noise comes from the source resistor.
    assert figures["share_rsource_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["share_xpad_pct"] == pytest.approx(50.0, abs=0.01)


def test_noise_figure_formula():
    # A noiseless two-port leaves only the source resistor, which reads 0 dB at
    # 290 K, and a source at 2 x 290 K reads 3 dB.
    thermal = np.sqrt(4 * noise.BOLTZMANN * 290.0 * 50.0)
    assert noise.noise_figure_db(thermal, 290.0 - noise.KELVIN) == pytest.approx(0.0, abs=1e-9)
    assert noise.noise_figure_db(np.sqrt(2) * thermal, 290.0 - noise.KELVIN) == pytest.approx(
        10 * np.log10(2))


def test_group_shares(ngspice, tmp_path):
    folder = ngspice("noise_groups.sp", tmp_path)
    _, integrated = noise.read_noise(folder / "noise_hi.raw")

    powers, total = noise.device_powers(integrated)
    assert len(powers) == 6
    assert sum(powers.values()) == pytest.approx(total, rel=1e-6)

    shares = noise.shares(integrated)
    expected = {"rsource": 50, "xdut.xlg": 10, "xdut.xcore.xin": 20,
                "xdut.xcore.xout": 10, "xdut.rtail": 10}
    assert set(shares) == set(expected)
    for group, share in expected.items():
        assert shares[group] == pytest.approx(share, abs=0.01)



def test_device_powers_from_spectrum(ngspice, tmp_path):
    folder = ngspice("noise_groups.sp", tmp_path)
    spectrum, integrated = noise.read_noise(folder / "noise_hi.raw")

    # ngspice overstates the integrated total of OSDI devices, so a wrong
    # total must give way to the integral of the device's own density.
    vector = "v(onoise_total_r.xdut.rtail)"
    integrated.vectors[vector] = integrated.vectors[vector] * 1.1
    with pytest.raises(ValueError):
        noise.device_powers(integrated)
    powers, total = noise.device_powers(integrated, spectrum)
    assert sum(powers.values()) == pytest.approx(total, rel=1e-3)
    assert noise.shares(integrated, spectrum=spectrum)["xdut.rtail"] == pytest.approx(10, abs=0.05)

def test_device_powers_with_a_nan_total(ngspice, tmp_path):
    folder = ngspice("noise_groups.sp", tmp_path)
    spectrum, integrated = noise.read_noise(folder / "noise_hi.raw")

    integrated.vectors["v(onoise_total)"] = integrated.vectors["v(onoise_total)"] * np.nan
    with pytest.raises(ValueError, match="onoise_total is nan"):
        noise.device_powers(integrated)
    powers, total = noise.device_powers(integrated, spectrum)
    assert np.isfinite(total)
    assert noise.shares(integrated, spectrum=spectrum)["rsource"] == pytest.approx(50, abs=0.05)


def test_group_names():
    assert noise.group_of("r.xdut.xcore.xin.xdeep.rdeep") == "xdut.xcore.xin"
    assert noise.group_of("q.xdut.xcore.xin.q1") == "xdut.xcore.xin"
    assert noise.group_of("r.xdut.xlg.rcoil") == "xdut.xlg"
    assert noise.group_of("r.xdut.rtail") == "xdut.rtail"
    assert noise.group_of("rsource") == "rsource"


def test_group_names_of_an_extracted_core():
    assert noise.group_of("r.xdut.xcore.x23.nr1") == "xdut.xcore"
    assert noise.group_of("q.xdut.xcore.xbias_xqr3.qnpn13g2") == "xdut.xcore.xbias"
    assert noise.group_of("r.xdut.xle3.rs") == "xdut.xle3"


def test_missing_temperature_fails(ngspice, run_module, tmp_path):
    folder = ngspice("pad_3db.sp", tmp_path)
    result = run_module("dervish.noise", folder)
    assert result.returncode != 0
    assert "temperature" in result.stderr
    result = run_module("dervish.noise", "--signoff", env={"SIGNOFF_DIR": str(folder)})
    assert result.returncode != 0
    assert "temperature" in result.stderr


def test_signoff_needs_high_gain_file(ngspice, run_module, tmp_path):
    folder = ngspice("pad_3db.sp", tmp_path)
    (folder / "noise_hi.raw").rename(folder / "noise_lo.raw")
    result = run_module("dervish.noise", "--signoff",
                        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27"})
    assert result.returncode != 0
    result = run_module("dervish.noise", folder, "--temp", "16.85")
    assert result.returncode == 0, result.stderr
    assert "nf_lo_max_db" in result.stdout


def test_pad_noise_figure_high_band(ngspice, run_module, parse_figures, tmp_path):
    folder = ngspice("pad_3db.sp", tmp_path, {"lin 21 3e9 5e9": "lin 41 5.5e9 10.5e9"})
    result = run_module("dervish.noise", "--signoff", "--band", "hb",
                        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "16.85"})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["nf_hi_max_db"] == pytest.approx(3.0103, abs=0.05)
    assert figures["nf_hi_8g_db"] == pytest.approx(3.0103, abs=0.05)
    assert "nf_hi_4g_db" not in figures

    # the low band's edges lie outside this sweep
    result = run_module("dervish.noise", "--signoff", env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "16.85"})
    assert result.returncode != 0
    assert result.stdout == ""
