import numpy as np
import pytest
import skrf

from dervish import sparams
from dervish.raw import read_plot

S21 = 2 / 3.9
S12 = 0.2 / 3.9
S11 = 0.1 / 3.9


@pytest.mark.parametrize("reverse", [False, True])
def test_port_order(ngspice, tmp_path, reverse):
    replace = {"xnet p1 p2 twoport": "xnet p2 p1 twoport"} if reverse else None
    folder = ngspice("twoport_sp.sp", tmp_path, replace)
    plot = read_plot(folder / "sp_hi.raw")

    # ngspice's s_2_1 is the wave out of port 2 for a wave into port 1.
    forward = plot["s_1_2" if reverse else "s_2_1"]
    assert np.allclose(forward, S21, atol=1e-6)

    net = sparams.network(plot, input_port=2 if reverse else 1)
    assert np.allclose(net.s[:, 1, 0], S21, atol=1e-6)
    assert np.allclose(net.s[:, 0, 1], S12, atol=1e-6)
    assert np.allclose(net.s[:, 0, 0], S11, atol=1e-6)
    assert np.allclose(sparams.mu_factor(net.s), 19.0, rtol=1e-6)


def test_pad_s21(ngspice, tmp_path):
    folder = ngspice("pad_3db.sp", tmp_path)
    figures = sparams.sparam_figures(sparams.read_network(folder / "sp_hi.raw"), "hi")
    assert figures["s21_hi_min_db"] == pytest.approx(-3.0103, abs=0.005)
    assert figures["s21_hi_4g_db"] == pytest.approx(-3.0103, abs=0.005)
    assert figures["s21_hi_2g45_db"] == pytest.approx(-3.0103, abs=0.005)
    assert figures["s21_hi_5g5_db"] == pytest.approx(-3.0103, abs=0.005)
    assert figures["s11_hi_max_db"] < -60


def test_mu_is_input_side():
    # S11 = 0.5, S22 = 0, S12 = 0.1, S21 = 2, so delta = -0.2 and
    # mu = 0.75 / (0.1 + 0.2) = 2.5, while the output-side value would be 1/0.7.
    s = np.array([[[0.5, 0.1], [2.0, 0.0]]], dtype=complex)
    assert sparams.mu_factor(s)[0] == pytest.approx(2.5)


def test_s2p_round_trip(tmp_path):
    freq = np.linspace(1e9, 5e9, 5)
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 1, 0] = 3 - 1j
    s[:, 0, 1] = 0.01j
    net = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    path = sparams.write_s2p(net, tmp_path / "lna_hi.s2p")
    back = skrf.Network(str(path))
    assert np.allclose(back.f, freq)
    assert np.allclose(back.s, s)


def _sp_vectors(freq, s21, s11=0.1, s22=0.2, s12=0.01):
    ones = np.ones(freq.size, dtype=complex)
    return {"frequency": freq.astype(complex), "s_1_1": s11 * ones, "s_1_2": s12 * ones,
            "s_2_1": s21 * ones, "s_2_2": s22 * ones}


def _signoff_folder(folder, write_raw, mu_spans=((0.5e9, 2e9), (2e9, 8e9), (8e9, 20e9)), top=20e9):
    freq = np.linspace(0.5e9, top, int(round((top - 0.5e9) / 0.1e9)) + 1)
    s21_hi = np.full(freq.size, 10.0, dtype=complex)
    s21_hi[(freq > 3.4e9) & (freq < 3.6e9)] = 8.0
    write_raw(folder / "sp_hi.raw", _sp_vectors(freq, s21_hi), "SP Analysis")
    write_raw(folder / "sp_lo.raw", _sp_vectors(freq, np.full(freq.size, 1.0)), "SP Analysis")
    for mode in ("hi", "lo"):
        for index, (start, stop) in enumerate(mu_spans, 1):
            part = np.linspace(start, stop, 11)
            s21 = np.full(part.size, 2.0, dtype=complex)
            if mode == "hi" and index == 2:
                s21[5] = 4.0
            write_raw(folder / f"mu_{mode}_{index}.raw", _sp_vectors(part, s21), "SP Analysis")


def test_signoff_cli(tmp_path, write_raw, run_module, parse_figures):
    _signoff_folder(tmp_path, write_raw)
    result = run_module("dervish.sparams", "--signoff", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["s21_hi_min_db"] == pytest.approx(20 * np.log10(8), abs=1e-6)
    assert figures["s21_hi_min_ghz"] == pytest.approx(3.5)
    assert figures["s21_hi_4g_db"] == pytest.approx(20.0)
    assert figures["s21_lo_4g_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_step_db"] == pytest.approx(20.0)
    assert figures["s11_hi_max_db"] == pytest.approx(-20.0)
    assert figures["s22_hi_max_db"] == pytest.approx(20 * np.log10(0.2))
    assert figures["mu_hi_min_ghz"] == pytest.approx(5.0)
    assert figures["mu_lo_min"] > figures["mu_hi_min"]
    assert (tmp_path / "lna_hi.s2p").is_file() and (tmp_path / "lna_lo.s2p").is_file()


def test_standalone_cli(tmp_path, write_raw, run_module, parse_figures):
    _signoff_folder(tmp_path, write_raw)
    result = run_module("dervish.sparams", tmp_path, "--mode", "lo", "--s2p", tmp_path / "out.s2p")
    assert result.returncode == 0, result.stderr
    assert set(parse_figures(result.stdout)) == {
        "s21_lo_min_db", "s21_lo_min_ghz", "s11_lo_max_db", "s22_lo_max_db", "s21_lo_4g_db",
        "s21_lo_2g45_db", "s21_lo_5g5_db"}
    assert (tmp_path / "out.s2p").is_file()

    result = run_module("dervish.sparams", tmp_path, "--stability")
    assert result.returncode == 0, result.stderr
    assert set(parse_figures(result.stdout)) == {"mu_hi_min", "mu_hi_min_ghz",
                                                 "mu_lo_min", "mu_lo_min_ghz"}


def test_missing_mu_files_fail(tmp_path, write_raw, run_module):
    _signoff_folder(tmp_path, write_raw)
    for path in tmp_path.glob("mu_lo_*.raw"):
        path.unlink()
    result = run_module("dervish.sparams", "--signoff", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "mu_lo" in result.stderr


def test_gap_in_mu_sweep_fails(tmp_path, write_raw, run_module):
    _signoff_folder(tmp_path, write_raw, mu_spans=((0.5e9, 2e9), (3e9, 20e9)))
    result = run_module("dervish.sparams", "--signoff", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "cover" in result.stderr


def test_band_not_covered_fails(tmp_path, write_raw, run_module):
    freq = np.linspace(0.5e9, 4e9, 20)
    write_raw(tmp_path / "sp_hi.raw", _sp_vectors(freq, np.ones(freq.size)), "SP Analysis")
    result = run_module("dervish.sparams", tmp_path, "--mode", "hi")
    assert result.returncode != 0
    assert result.stdout == ""


def _bias_log(path, octave_q3):
    lines = ["ic_q1_hi_ma = 0.300", "ic_q3_hi_ma = 0.800"]
    for index, value in enumerate(octave_q3, start=1):
        lines += [f"ic_q1_hi_oct{index}_ma = 0.300", f"ic_q3_hi_oct{index}_ma = {value}"]
    path.write_text("\n".join(["Doing analysis at TEMP = 27.0"] + lines) + "\n")
    return path


@pytest.mark.parametrize("octave_q3", [(0.8, 0.4), (0.4, 0.8)])
def test_octave_bias_error_finds_the_starved_octave(tmp_path, octave_q3):
    log = _bias_log(tmp_path / "run.log", octave_q3)
    assert sparams.octave_bias_error(log) == pytest.approx(50.0)


def test_octave_bias_error_matching(tmp_path):
    log = _bias_log(tmp_path / "run.log", (0.8, 0.8004))
    assert sparams.octave_bias_error(log) == pytest.approx(0.05)


def test_octave_bias_error_needs_both_runs(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ic_q3_hi_ma = 0.8\n")
    with pytest.raises(ValueError):
        sparams.octave_bias_error(log)
    with pytest.raises(OSError):
        sparams.octave_bias_error(tmp_path / "missing.log")


HIGH_BAND_SPANS = ((0.5e9, 2e9), (2e9, 8e9), (8e9, 16e9), (16e9, 30e9))


def test_signoff_cli_high_band(tmp_path, write_raw, run_module, parse_figures):
    # The notch at 3.5 GHz lies outside the high band and the dip at 8.5 GHz inside.
    _signoff_folder(tmp_path, write_raw, HIGH_BAND_SPANS, top=30e9)
    freq = np.linspace(0.5e9, 30e9, 296)
    s21 = np.full(freq.size, 10.0, dtype=complex)
    s21[(freq > 8.4e9) & (freq < 8.6e9)] = 8.0
    s21[(freq > 3.4e9) & (freq < 3.6e9)] = 1.0
    write_raw(tmp_path / "sp_hi.raw", _sp_vectors(freq, s21), "SP Analysis")

    result = run_module("dervish.sparams", "--signoff", "--band", "hb", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["s21_hi_min_db"] == pytest.approx(20 * np.log10(8), abs=1e-6)
    assert figures["s21_hi_min_ghz"] == pytest.approx(8.5)
    assert figures["s21_hi_8g_db"] == pytest.approx(20.0)
    assert figures["gain_step_db"] == pytest.approx(20.0)
    assert figures["s21_hi_2g45_db"] == pytest.approx(20.0)
    assert figures["s21_hi_5g5_db"] == pytest.approx(20.0)
    assert figures["mu_hi_min_ghz"] == pytest.approx(5.0)
    assert not [name for name in figures if "_4g_" in name]


def test_high_band_figure_names(tmp_path, write_raw, run_module, parse_figures):
    _signoff_folder(tmp_path, write_raw, HIGH_BAND_SPANS, top=30e9)
    result = run_module("dervish.sparams", tmp_path, "--mode", "lo", "--band", "hb")
    assert result.returncode == 0, result.stderr
    assert set(parse_figures(result.stdout)) == {
        "s21_lo_min_db", "s21_lo_min_ghz", "s11_lo_max_db", "s22_lo_max_db", "s21_lo_8g_db",
        "s21_lo_2g45_db", "s21_lo_5g5_db"}

    result = run_module("dervish.sparams", tmp_path, "--stability", "--band", "hb")
    assert result.returncode == 0, result.stderr
    assert set(parse_figures(result.stdout)) == {"mu_hi_min", "mu_hi_min_ghz",
                                                 "mu_lo_min", "mu_lo_min_ghz"}


def test_high_band_needs_mu_to_30_ghz(tmp_path, write_raw, run_module):
    _signoff_folder(tmp_path, write_raw, top=30e9)
    result = run_module("dervish.sparams", "--signoff", "--band", "hb", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "30 GHz" in result.stderr
    result = run_module("dervish.sparams", "--signoff", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr


def test_low_band_sweep_fails_the_high_band(tmp_path, write_raw, run_module):
    _signoff_folder(tmp_path, write_raw, HIGH_BAND_SPANS)
    freq = np.linspace(0.5e9, 9.5e9, 91)
    for mode in ("hi", "lo"):
        write_raw(tmp_path / f"sp_{mode}.raw", _sp_vectors(freq, np.ones(freq.size)), "SP Analysis")
    result = run_module("dervish.sparams", "--signoff", "--band", "hb", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""
