import numpy as np
import pytest

from dervish import powerdown

EARLY = powerdown.EARLY_END
SETTLED = powerdown.SETTLED_END


def _run(path, write_raw, edge, early_db, settled_db, standby_ua, stop=None, freq=4e9):
    """A run whose tone has one gain up to edge + 320 ns and another after it."""
    stop = stop if stop is not None else edge + SETTLED + 1e-9
    coarse = np.arange(1.2e-6, stop, 1e-9)
    bursts = [np.linspace(edge + EARLY - 20e-9, edge + EARLY + 1e-9, 4001),
              np.linspace(edge + SETTLED - 20e-9, min(edge + SETTLED + 1e-9, stop), 4001)]
    time = np.unique(np.concatenate([coarse, *bursts, [stop]]))
    time = time[time <= stop]
    source = 0.02 * np.sin(2 * np.pi * freq * time)
    gain = np.where(time < edge + EARLY + 10e-9, early_db, settled_db)
    output = 0.5 * 10 ** (gain / 20) * source
    if freq != 4e9:
        # the low band's tone beside it at 0 dB, which only a 4 GHz reading sees
        low_tone = 0.02 * np.sin(2 * np.pi * 4e9 * time)
        source, output = source + low_tone, output + 0.5 * low_tone
    current = np.where(time < edge, -standby_ua * 1e-6, -12e-3)
    return write_raw(path, {"time": time, "v(src)": source, "v(out)": output,
                            "v(vdd)": np.full(time.size, 1.5), "i(vsup)": current})


def _folder(folder, write_raw, hi=(16.0, 16.0, 2.0), lo=(4.0, 4.0, 2.0), order=(16.0, 16.0, 2.0), freq=4e9):
    for name, values in (("hi", hi), ("lo", lo), ("order", order)):
        file, edge = powerdown.RUNS[name]
        _run(folder / file, write_raw, edge, *values, freq=freq)
    return folder


def test_known_gains_and_standby(tmp_path, write_raw, run_module, parse_figures):
    _folder(tmp_path, write_raw, hi=(15.0, 17.0, 3.0), lo=(4.5, 4.0, 1.0), order=(16.0, 16.0, 2.0))
    result = run_module("dervish.powerdown", "--signoff", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["gain_hi_300ns_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["gain_hi_settled_db"] == pytest.approx(17.0, abs=0.01)
    assert figures["wake_hi_error_db"] == pytest.approx(2.0, abs=0.01)
    assert figures["wake_lo_error_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["wake_order_error_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_step_settled_db"] == pytest.approx(13.0, abs=0.01)
    assert figures["idd_standby_ua"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("largest", ["hi", "lo", "order"])
def test_standby_is_the_largest_run(tmp_path, write_raw, largest):
    currents = {"hi": 2.0, "lo": 5.0, "order": 9.0}
    names = list(currents)
    values = sorted(currents.values())
    order = [largest] + [name for name in names if name != largest]
    currents = dict(zip(order, reversed(values)))
    _folder(tmp_path, write_raw, hi=(16.0, 16.0, currents["hi"]), lo=(4.0, 4.0, currents["lo"]),
            order=(16.0, 16.0, currents["order"]))
    assert powerdown.powerdown_figures(tmp_path)["idd_standby_ua"] == pytest.approx(9.0, rel=1e-3)


def test_missing_run_fails(tmp_path, write_raw, run_module):
    _folder(tmp_path, write_raw)
    (tmp_path / "powerdown_order.raw").unlink()
    result = run_module("dervish.powerdown", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_short_run_fails(tmp_path, write_raw):
    _folder(tmp_path, write_raw)
    file, edge = powerdown.RUNS["lo"]
    _run(tmp_path / file, write_raw, edge, 4.0, 4.0, 2.0, stop=edge + 500e-9)
    with pytest.raises(ValueError):
        powerdown.powerdown_figures(tmp_path)


def test_garbled_run_fails(tmp_path, write_raw, run_module):
    _folder(tmp_path, write_raw)
    (tmp_path / "powerdown_hi.raw").write_text("Title: cut short\nNo. Variables: 5\n")
    result = run_module("dervish.powerdown", tmp_path)
    assert result.returncode != 0


def test_high_band_tone(tmp_path, write_raw, run_module, parse_figures):
    _folder(tmp_path, write_raw, hi=(15.0, 17.0, 3.0), lo=(4.5, 4.0, 1.0), order=(16.0, 16.0, 2.0), freq=8e9)
    result = run_module("dervish.powerdown", "--signoff", "--band", "hb", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["wake_hi_error_db"] == pytest.approx(2.0, abs=0.01)
    assert figures["wake_lo_error_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["gain_step_settled_db"] == pytest.approx(13.0, abs=0.01)
    assert figures["idd_standby_ua"] == pytest.approx(3.0, rel=1e-3)

    result = run_module("dervish.powerdown", "--signoff", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["wake_hi_error_db"] == pytest.approx(0.0, abs=0.01)
