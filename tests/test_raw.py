import numpy as np
import pytest

from dervish.raw import RawError, read_plot, read_raw


def _transient(path, write_raw):
    time = np.linspace(0, 12e-9, 2001)
    wave = 0.01 * np.sin(2 * np.pi * 4e9 * time)
    return write_raw(path, {"time": time, "v(src)": wave, "v(out)": 3 * wave,
                            "v(vdd)": np.full(time.size, 1.2), "i(vsup)": np.full(time.size, -5e-3)})


def _truncate(path):
    text = path.read_text()
    path.write_text(text[:len(text) * 3 // 5])


def _garble(path):
    lines = path.read_text().splitlines()
    values = lines.index("Values:")
    lines[values + 40] = "\t1.0e-3x"
    path.write_text("\n".join(lines) + "\n")


def test_good_file_reads(tmp_path, write_raw):
    plot = read_plot(_transient(tmp_path / "good.raw", write_raw))
    assert plot["v(out)"].shape == (2001,)
    assert plot["V(OUT)"][500] == pytest.approx(3 * plot["v(src)"][500])


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage", [_truncate, _garble])
def test_damaged_file_raises(tmp_path, write_raw, damage):
    path = _transient(tmp_path / "bad.raw", write_raw)
    damage(path)
    with pytest.raises(RawError):
        read_raw(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("")
    with pytest.raises(RawError):
        read_raw(path)


@pytest.mark.parametrize("damage", [None, _truncate, _garble])
def test_function_cli_fails(tmp_path, write_raw, run_module, damage):
    if damage is not None:
        damage(_transient(tmp_path / "function.raw", write_raw))
    result = run_module("dervish.function", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "function.raw" in result.stderr


@pytest.mark.parametrize("damage", [_truncate, _garble])
def test_p1db_cli_fails(tmp_path, write_raw, run_module, damage):
    for index in (1, 2, 3):
        _transient(tmp_path / f"p1db_{index}.raw", write_raw)
    damage(tmp_path / "p1db_2.raw")
    result = run_module("dervish.p1db", tmp_path)
    assert result.returncode != 0
    assert "ip1db_dbm" not in result.stdout


@pytest.mark.parametrize("damage", [None, _truncate, _garble])
def test_sparams_cli_fails(tmp_path, ngspice, run_module, damage):
    folder = ngspice("pad_3db.sp", tmp_path)
    if damage is None:
        (folder / "sp_hi.raw").unlink()
    else:
        damage(folder / "sp_hi.raw")
    result = run_module("dervish.sparams", folder, "--mode", "hi")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sp_hi.raw" in result.stderr


@pytest.mark.parametrize("damage", [_truncate, _garble])
def test_noise_cli_fails(tmp_path, ngspice, run_module, damage):
    folder = ngspice("pad_3db.sp", tmp_path)
    damage(folder / "noise_hi.raw")
    result = run_module("dervish.noise", folder, "--temp", "16.85")
    assert result.returncode != 0
    assert result.stdout == ""
