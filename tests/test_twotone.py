import numpy as np
import pytest

from dervish import twotone

A1 = 10.0
A3 = -1333.0
LEVELS = (-50.0, -47.0, -44.0)
STEP = 2.5e-12
LENGTH = 20e-9


def _textbook_iip3_dbm(a1=A1, a3=A3):
    # x is the voltage across the matched input, half the source EMF, so the
    # available power of a tone of amplitude x is x^2 / (2 * 50).
    amplitude = np.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * np.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def _record(pin_dbm, coefficients, tones=twotone.TONES, phases=(0.3, 1.1), settle=None):
    """Source EMF and output of y = sum(c_k x^k) driven by two tones of equal available power."""
    time = np.arange(0, LENGTH + STEP / 2, STEP)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    x = sum(amplitude * np.cos(2 * np.pi * freq * time + phase)
            for freq, phase in zip(tones, phases))
    y = sum(coefficient * x ** power for power, coefficient in coefficients.items())
    if settle is not None:
        y = y + settle(time) * x ** 3
    return {"time": time, "v(src)": 2 * x, "v(out)": y}


def _folder(write_raw, folder, coefficients, levels=LEVELS, name="hi", **options):
    folder.mkdir(parents=True, exist_ok=True)
    for index, level in enumerate(levels, start=1):
        write_raw(folder / f"twotone_{name}_{index}.raw", _record(level, coefficients, **options))
    return folder


CUBIC = {0: 0.2, 1: A1, 2: 30.0, 3: A3}


def test_cubic_gives_the_textbook_intercept(write_raw, run_module, parse_figures, tmp_path):
    folder = _folder(write_raw, tmp_path, CUBIC)
    _folder(write_raw, tmp_path, {1: A1 / 4, 3: A3 / 4}, levels=(-40.0, -37.0), name="lo")
    result = run_module("dervish.twotone", folder)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)

    expected = _textbook_iip3_dbm()
    assert figures["iip3_hi_dbm"] == pytest.approx(expected, abs=0.1)
    for index in (1, 2, 3):
        assert figures[f"iip3_hi_{index}_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["im3_slope_hi"] == pytest.approx(3, abs=0.05)
    assert figures["gain_hi_db"] == pytest.approx(20 * np.log10(A1), abs=0.05)
    assert figures["iip3_lo_dbm"] == pytest.approx(expected, abs=0.1)
    assert "iip3_dbm" not in figures


def test_unnamed_runs_give_a_plain_figure(write_raw, tmp_path):
    folder = _folder(write_raw, tmp_path, CUBIC, levels=(-50.0, -46.0))
    for index in (1, 2):
        (folder / f"twotone_hi_{index}.raw").rename(folder / f"twotone_{index}.raw")
    figures = twotone.folder_figures(folder, out=None)
    assert figures["iip3_dbm"] == pytest.approx(_textbook_iip3_dbm(), abs=0.1)


def test_swapped_tones_agree(write_raw, tmp_path):
    path = write_raw(tmp_path / "twotone_1.raw", _record(-47.0, CUBIC))
    swapped = write_raw(tmp_path / "twotone_2.raw",
                        _record(-47.0, CUBIC, tones=twotone.TONES[::-1]))
    reference = twotone.measure(path).iip3_dbm
    assert twotone.measure(swapped).iip3_dbm == pytest.approx(reference, abs=1e-6)
    assert twotone.measure(path, tones=twotone.TONES[::-1]).iip3_dbm == pytest.approx(reference,
                                                                                      abs=1e-6)


def test_missing_vector_is_refused(write_raw, run_module, tmp_path):
    folder = _folder(write_raw, tmp_path, CUBIC)
    vectors = _record(-47.0, CUBIC)
    del vectors["v(out)"]
    write_raw(folder / "twotone_hi_2.raw", vectors)
    result = run_module("dervish.twotone", folder)
    assert result.returncode != 0
    assert "v(out)" in result.stderr
    assert "iip3" not in result.stdout


def test_garbled_file_is_refused(write_raw, run_module, tmp_path):
    folder = _folder(write_raw, tmp_path, CUBIC)
    path = folder / "twotone_hi_3.raw"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "\tgarbled"
    path.write_text("\n".join(lines) + "\n")
    result = run_module("dervish.twotone", folder)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_empty_folder_is_refused(run_module, tmp_path):
    result = run_module("dervish.twotone", tmp_path)
    assert result.returncode != 0
    assert "no twotone" in result.stderr


def test_window_of_part_periods_is_refused(write_raw, run_module, tmp_path):
    folder = _folder(write_raw, tmp_path, CUBIC)
    result = run_module("dervish.twotone", folder, "--window", "9.5e-9")
    assert result.returncode != 0
    assert "whole number of periods" in result.stderr

    # tones 100 MHz apart repeat every 20 ns, not 10
    with pytest.raises(twotone.IntermodError, match="3.95 GHz"):
        twotone.spectrum(np.linspace(0, 2e-8, 100), np.zeros(100), (3.95e9, 4.05e9), 1e-8)


def test_fifth_order_slope_is_refused(write_raw, run_module, tmp_path):
    folder = _folder(write_raw, tmp_path, {1: A1, 3: -1.0, 5: -3.2e8})
    result = run_module("dervish.twotone", folder)
    assert result.returncode != 0
    assert "not in the cubic region" in result.stderr


def test_im3_below_the_floor_is_refused(write_raw, tmp_path):
    path = write_raw(tmp_path / "twotone_1.raw", _record(-50.0, {1: A1, 3: -1e-3}))
    with pytest.raises(twotone.IntermodError, match="numerical floor"):
        twotone.measure(path)


def test_unsettled_run_is_refused(write_raw, tmp_path):
    path = write_raw(tmp_path / "twotone_1.raw",
                     _record(-47.0, {1: A1}, settle=lambda time: A3 * (1 - time / LENGTH)))
    with pytest.raises(twotone.IntermodError, match="settled"):
        twotone.measure(path)


def test_one_level_is_refused():
    level = twotone.Level(None, -47.0, -27.0, -93.0, 1e-3, 1e-6, 0.0)
    with pytest.raises(twotone.IntermodError, match="two levels"):
        twotone.intercept([level])


def test_record_names_its_runs_and_failures(write_raw, run_module, tmp_path):
    folder = _folder(write_raw, tmp_path / "tt_high_1.0", CUBIC)
    (folder / "run.sp").write_text("* run at tt, 1.5 V, 27 C\n.end\n")
    (folder / "cells.spice").write_text("* The cells of bench twotone\n"
                                        "* lna_core, extracted by Magic\n")
    empty = tmp_path / "tt_high_0.0"
    empty.mkdir()
    output = tmp_path / "twotone_tt.rst"
    state = run_module("dervish.twotone", "--state").stdout.strip()
    result = run_module("dervish.twotone", folder, empty, "--record", output, "--command",
                        "signoff sim test", "--seconds", "75", "--before", state)
    assert result.returncode != 0
    text = " ".join(output.read_text().split())
    assert "Generated by ``make twotone-tt``" in text
    assert "at tt, 1.5 V, 27 C with lna_core, extracted by Magic" in text
    assert f"commit {state.split()[0]}" in text and "1 min 15 s" in text
    assert f"High gain {_textbook_iip3_dbm():.2f}" in text
    assert f"{folder}/twotone_hi_1.raw" in text
    assert "no twotone_*.raw files" in text
