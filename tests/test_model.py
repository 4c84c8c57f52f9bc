import re
import shutil

import numpy as np
import pytest

from dervish import model
from dervish.raw import RawError

ROOT = model.ROOT
SHORTFALL = 1 - 10 ** (-1 / 20)


def _cubic_ip1db(vsat):
    # x = X (1 - X^2/(4 vsat^2)) at the fundamental, X half the source EMF
    emf = 2 * 2 * vsat * np.sqrt(SHORTFALL)
    return 10 * np.log10(emf ** 2 / (8 * 50) / 1e-3)


def _cubic_gains(levels, vsat, small_db=12.0):
    # only up to the peak of the cubic's fundamental, at X = 2 vsat / sqrt(3)
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(levels) / 10))
    x = emf / 2
    assert np.all(x < 2 * vsat / np.sqrt(3))
    return small_db + 20 * np.log10(1 - x ** 2 / (4 * vsat ** 2))


# Cubic and compression

def test_cubic_recovered_from_its_own_sweep(ngspice, tmp_path):
    folder = ngspice("model_cubic_sweep.sp", tmp_path)
    points = model.sweep_points(folder / "sweep_lo.raw")
    assert len(points) == 13
    assert points[0][0] == pytest.approx(-34, abs=0.02)
    assert points[-1][0] == pytest.approx(-10, abs=0.02)

    result = model.compression(*zip(*points))
    assert result.small_db == pytest.approx(20 * np.log10(4), abs=0.01)
    assert result.ip1db_dbm == pytest.approx(_cubic_ip1db(0.05), abs=0.03)

    # the EMF at the 1 dB point gives back vsat
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (result.ip1db_dbm / 10))
    assert model.saturation_for(emf / 2) == pytest.approx(0.05, rel=0.005)


def test_compression_exact_for_a_cubic_in_either_order():
    levels = np.arange(-34.0, -15.0, 2.0)
    gains = _cubic_gains(levels, 0.05)
    forward = model.compression(levels, gains)
    backward = model.compression(levels[::-1], gains[::-1])
    assert forward.ip1db_dbm == pytest.approx(_cubic_ip1db(0.05), abs=1e-9)
    assert backward.ip1db_dbm == pytest.approx(forward.ip1db_dbm, abs=1e-12)
    assert forward.small_db == pytest.approx(12.0, abs=1e-9)

    drop = -20 * np.log10(1 - (np.sqrt(8 * 50 * 1e-3 * 10 ** -2.2) / 2) ** 2 / (4 * 0.05 ** 2))
    assert forward.drop_at(-22.0) == pytest.approx(drop, abs=1e-9)


def test_saturation_matches_the_model_equation():
    vsat = model.saturation_for(0.3)
    # fundamental of u - u^3/(3 vsat^2) at amplitude 0.3, by the DFT of one period
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    u = 0.3 * np.cos(phase)
    x = u - u ** 3 / (3 * vsat ** 2)
    fundamental = 2 * np.mean(x * np.cos(phase))
    assert 20 * np.log10(fundamental / 0.3) == pytest.approx(-1.0, abs=1e-6)


def test_unbracketed_sweep_refused():
    levels = np.arange(-34.0, -23.0, 2.0)
    with pytest.raises(model.ModelError, match="does not bracket"):
        model.compression(levels, _cubic_gains(levels, 0.05))


def test_sweep_starting_too_high_refused():
    levels = np.arange(-22.0, -15.0, 2.0)
    with pytest.raises(model.ModelError, match="start lower"):
        model.compression(levels, _cubic_gains(levels, 0.05))


def test_low_gain_compressing_early_is_reported():
    # 1 dB points at -23.2 and -19.6 dBm
    levels = np.arange(-34.0, -19.0, 2.0)
    early = model.compression(levels, _cubic_gains(levels, 0.033))
    assert early.ip1db_dbm < -22
    assert early.drop_at(-22.0) > 1

    levels = np.arange(-34.0, -15.0, 2.0)
    late = model.compression(levels, _cubic_gains(levels, 0.05))
    assert 0 < late.drop_at(-22.0) < 1
    with pytest.raises(model.ModelError, match="outside the sweep"):
        late.drop_at(-40.0)


# Linear fits

def test_series_resonator_recovered():
    freq = np.linspace(2e9, 6e9, 41)
    impedance = model.series_impedance(freq, 32.0, 0.86e-9, 1.15e-12)
    r, l, c = model.fit_series_rlc(freq, impedance)
    assert (r, l, c) == pytest.approx((32.0, 0.86e-9, 1.15e-12), rel=1e-6)


def test_series_fit_refuses_an_inductor():
    freq = np.linspace(2e9, 6e9, 41)
    with pytest.raises(model.ModelError):
        model.fit_series_rlc(freq, 2j * np.pi * freq * 1e-9)


def test_parallel_resonators_and_gains_recovered():
    freq = np.linspace(2e9, 6e9, 81)
    truth = [(1.6e9, 1.3), (4.1e9, 0.9), (5.6e9, 1.2)]
    chain = model.chain_response(freq, truth)
    targets = {"hi": 90 * np.abs(chain), "lo": 22 * np.abs(chain)}
    sections, gains, error = model.fit_sections(freq, targets)
    assert error < 1e-4
    for (f0, q), (f_true, q_true) in zip(sections, truth):
        assert f0 == pytest.approx(f_true, rel=1e-3)
        assert q == pytest.approx(q_true, rel=1e-3)
    assert gains["hi"] == pytest.approx(90, rel=1e-4)
    assert gains["lo"] == pytest.approx(22, rel=1e-4)


def test_section_is_a_parallel_rlc_through_its_own_r():
    # R 1 kOhm, L 5 nH, C 0.3 pF driven by a current of 1/R
    r, l, c = 1e3, 5e-9, 0.3e-12
    freq = np.array([3e9, 4e9, 5e9])
    s = 2j * np.pi * freq
    expected = (1 / r) / (1 / r + s * c + 1 / (s * l))
    f0 = 1 / (2 * np.pi * np.sqrt(l * c))
    q = r * np.sqrt(c / l)
    assert model.section_response(freq, f0, q) == pytest.approx(expected, rel=1e-9)


def test_noise_current_gives_back_its_noise_figure():
    psd = model.noise_current_psd(3.0)
    factor = 1 + psd * 50 / (4 * 1.380649e-23 * 290)
    assert 10 * np.log10(factor) == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.noise_current_psd(-0.1)


# Bench and circuit agree with the constants

def test_bench_timing_matches():
    text = (ROOT / "benches" / "model.sp").read_text()
    assert re.search(r"\bdwell=12n\b", text)
    assert model.DWELL == pytest.approx(12e-9)
    assert re.search(r"\bpin_start=-34\b", text)


def test_shunt_coil_matches_the_circuit():
    lna = (ROOT / "circuits" / "lna.sp").read_text()
    coil = (ROOT / "circuits" / "coil.sp").read_text()
    assert re.search(r"\blm=6\.5n\b", lna)
    assert model.LM == pytest.approx(6.5e-9)
    assert re.search(r"\.subckt coil p n l=1n f0=3\.9e9", coil)
    assert model.COIL_F0 == pytest.approx(3.9e9)


# The Verilog-A model against its own equations

PARAMS = {
    "r_in": 32.0, "l_in": 0.86e-9, "c_in": 1.15e-12, "r_out": 18.0, "l_out": 0.06e-9, "c_out": 5.4e-12,
    "gain_hi": 90.0, "gain_lo": -22.0, "vsat_hi": 1.4, "vsat_lo": 1.2,
    "f1": 1.5e9, "q1": 1.4, "f2": 4.0e9, "q2": 0.8, "f3": 5.4e9, "q3": 1.1,
    "in2_hi": 2e-22, "in2_lo": 5e-22, "idd_hi": 16.5e-3, "idd_lo": 16.0e-3, "r_iref": 8e3,
    "gain_off": -0.03, "idd_off": 2.5e-6,
}


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice must be on PATH")
    folder = tmp_path_factory.mktemp("model")
    header = folder / "header.sp"
    header.write_text(".temp 27\n.param vdd=1.5\n")
    card = folder / "lna_fit.mod"
    card.write_text(model.model_card(PARAMS))
    osdi = model.compile_model(folder)
    deck = folder / "run.sp"
    deck.write_text(model.model_deck(model.BENCH, header, osdi, card))
    model.run_ngspice(deck, folder)
    return folder


def _expected_s21(freq, gain):
    coil = model.coil_impedance(freq)
    series = model.series_impedance(freq, PARAMS["r_in"], PARAMS["l_in"], PARAMS["c_in"])
    z_in = 1 / (1 / coil + 1 / series)
    z_out = model.series_impedance(freq, PARAMS["r_out"], PARAMS["l_out"], PARAMS["c_out"])
    sections = [(PARAMS[f"f{k}"], PARAMS[f"q{k}"]) for k in (1, 2, 3)]
    return (2 * z_in / (z_in + 50) * PARAMS["r_in"] / series * gain * model.chain_response(freq, sections)
            * 50 / (50 + z_out))


def test_model_small_signal_follows_its_equations(model_run):
    for name in ("hi", "lo"):
        run = model.small_signal(model_run, name)
        expected = _expected_s21(run.freq, PARAMS[f"gain_{name}"])
        assert run.s21 == pytest.approx(expected, rel=1e-4)
        coil = model.coil_impedance(run.freq)
        series = model.series_impedance(run.freq, PARAMS["r_in"], PARAMS["l_in"], PARAMS["c_in"])
        assert run.z11 == pytest.approx(1 / (1 / coil + 1 / series), rel=1e-4)
        assert run.z22 == pytest.approx(model.series_impedance(run.freq, PARAMS["r_out"], PARAMS["l_out"],
                                                               PARAMS["c_out"]), rel=1e-4)


def test_model_noise_and_supply(model_run):
    for name in ("hi", "lo"):
        factor = 1 + PARAMS[f"in2_{name}"] * 50 / (4 * 1.380649e-23 * 290)
        assert model.noise_figure(model_run, name, 27) == pytest.approx(10 * np.log10(factor), abs=1e-3)
    logged = model.log_figures(model_run / "run.log")
    # the bench's supply also feeds IREF, which the model sinks at its pin
    assert logged["idd_hi_a"] == pytest.approx(16.6e-3, rel=1e-5)
    assert logged["idd_lo_a"] == pytest.approx(16.1e-3, rel=1e-5)


def test_model_compresses_at_its_own_saturation(model_run):
    for name in ("hi", "lo"):
        run = model.small_signal(model_run, name)
        coil = model.coil_impedance(run.freq)
        series = model.series_impedance(run.freq, PARAMS["r_in"], PARAMS["l_in"], PARAMS["c_in"])
        z_in = 1 / (1 / coil + 1 / series)
        drive = abs(run.at(z_in / (z_in + 50) * PARAMS["r_in"] / series)) * abs(PARAMS[f"gain_{name}"])
        # source EMF that puts the cubic's input at its 1 dB amplitude
        emf = 2 * PARAMS[f"vsat_{name}"] * np.sqrt(SHORTFALL) / drive
        expected = 10 * np.log10(emf ** 2 / (8 * 50) / 1e-3)
        result = model.compression(*zip(*model.sweep_points(model_run / f"sweep_{name}.raw")))
        assert result.ip1db_dbm == pytest.approx(expected, abs=0.15)


def test_model_power_down_follows_its_equations(model_run):
    s21, idd = model.power_down(model_run)
    expected = _expected_s21(np.array([4e9]), PARAMS["gain_off"])[0]
    assert s21 == pytest.approx(expected, rel=1e-3)
    assert idd == pytest.approx(PARAMS["idd_off"], rel=1e-3)


def test_power_down_gain_recovered_from_the_model_run(model_run):
    s21, _ = model.power_down(model_run)
    response = _expected_s21(np.array([4e9]), 1.0)[0]
    assert model.signed_gain(s21, response) == pytest.approx(PARAMS["gain_off"], rel=1e-3)
    assert model.signed_gain(-s21, response) == pytest.approx(-PARAMS["gain_off"], rel=1e-3)


# Missing and garbled runs

def test_missing_runs_refused(tmp_path):
    with pytest.raises(RawError):
        model.sweep_points(tmp_path / "sweep_lo.raw")
    with pytest.raises(RawError):
        model.small_signal(tmp_path, "hi")
    with pytest.raises((RawError, OSError)):
        model.noise_figure(tmp_path, "hi", 27)


def test_garbled_sweep_refused(ngspice, tmp_path):
    folder = ngspice("model_cubic_sweep.sp", tmp_path)
    path = folder / "sweep_lo.raw"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\nnot a number\n")
    with pytest.raises(RawError):
        model.sweep_points(path)


def test_sweep_without_its_vectors_refused(write_raw, tmp_path):
    time = np.linspace(0, 36e-9, 3601)
    path = write_raw(tmp_path / "sweep_hi.raw", {"time": time, "v(out)": np.sin(2 * np.pi * 4e9 * time)})
    with pytest.raises(model.ModelError, match="v\\(tone\\)"):
        model.sweep_points(path)


def test_sweep_of_broken_steps_refused(write_raw, tmp_path):
    time = np.linspace(0, 40e-9, 4001)
    tone = np.sin(2 * np.pi * 4e9 * time)
    path = write_raw(tmp_path / "sweep_hi.raw", {"time": time, "v(tone)": tone, "v(out)": tone})
    with pytest.raises(model.ModelError, match="whole number"):
        model.sweep_points(path)


def _power_down_runs(write_raw, folder, end=20e-9, idle=None):
    freq = np.array([4e9])
    write_raw(folder / "ac_off.raw", {"frequency": freq + 0j, "v(src)": np.ones(1, dtype=complex),
                                      "v(out)": np.array([1e-4 - 2e-4j])}, plotname="AC Analysis")
    time = np.linspace(0, end, 201)
    current = idle(time) if idle else np.full_like(time, 3e-6)
    write_raw(folder / "idle_off.raw", {"time": time, "i(vsup)": -(model.IREF + current)})


def test_power_down_read_from_its_runs(write_raw, tmp_path):
    _power_down_runs(write_raw, tmp_path)
    s21, idd = model.power_down(tmp_path)
    assert s21 == pytest.approx(2e-4 - 4e-4j, rel=1e-9)
    assert idd == pytest.approx(3e-6, rel=1e-9)


def test_missing_power_down_runs_refused(write_raw, tmp_path):
    with pytest.raises(RawError):
        model.power_down(tmp_path)
    _power_down_runs(write_raw, tmp_path)
    (tmp_path / "idle_off.raw").unlink()
    with pytest.raises(RawError):
        model.power_down(tmp_path)


def test_garbled_power_down_run_refused(model_run, tmp_path):
    for name in ("ac_off.raw", "idle_off.raw"):
        shutil.copy(model_run / name, tmp_path / name)
    path = tmp_path / "idle_off.raw"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\nnot a number\n")
    with pytest.raises(RawError):
        model.power_down(tmp_path)


def test_power_down_run_without_supply_current_refused(write_raw, tmp_path):
    _power_down_runs(write_raw, tmp_path)
    time = np.linspace(0, 20e-9, 201)
    write_raw(tmp_path / "idle_off.raw", {"time": time, "v(out)": np.zeros_like(time)})
    with pytest.raises(model.ModelError, match="i\\(vsup\\)"):
        model.power_down(tmp_path)


def test_short_or_unsettled_power_down_refused(write_raw, tmp_path):
    _power_down_runs(write_raw, tmp_path, end=15e-9)
    with pytest.raises(model.ModelError, match="lasts"):
        model.power_down(tmp_path)
    _power_down_runs(write_raw, tmp_path, idle=lambda time: 1e-6 + time / 20e-9 * 1e-6)
    with pytest.raises(model.ModelError, match="not settled"):
        model.power_down(tmp_path)


def test_transistor_log_without_supply_current_refused(tmp_path):
    (tmp_path / "run.log").write_text("idd_hi_a = 0.0165\nviref_hi_v = 0.79\nviref_lo_v = 0.79\n")
    with pytest.raises(model.ModelError, match="idd_lo_a"):
        model.fit(tmp_path, 27)


def test_cli_without_a_run_fails(run_module):
    result = run_module("dervish.model", "--signoff", env={"SIGNOFF_HEADER": None, "SIGNOFF_NETLIST": None})
    assert result.returncode != 0
    assert "SIGNOFF" in result.stderr
    assert "s21_error" not in result.stdout
