import math
import shutil
import struct
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pytest

from dervish import datasheet, noise
from dervish.datasheet import DatasheetError, Runs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CONFIG = ROOT / "signoff" / "dervish_rx.toml"
FIVE = CASES / "five_corners.toml"
ORDER = CASES / "corner_order.toml"

# The corners as signoff writes them into each run deck
DECKS = {"tt": ("mos_tt", 27, 1.5), "ss_cold": ("mos_ss", -40, 1.425),
         "ss_hot": ("mos_ss", 85, 1.425), "ff_cold": ("mos_ff", -40, 1.575),
         "ss_hot_bcs": ("mos_ss", 85, 1.425)}
FOUR = ("tt", "ss_cold", "ss_hot", "ff_cold")
S21 = {"hi": 10.0, "lo": 2.0}  # 20 dB and 6.02 dB, a step of 13.98 dB


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # The configuration names its included limits file from the project's root.
    monkeypatch.chdir(ROOT)


def run_deck(folder, corner, seed=None, temp=None):
    mos, corner_temp, vdd = DECKS[corner]
    suffix = "_mismatch" if seed is not None else ""
    lines = [f"* run at {corner}"]
    lines += [f".lib /pdk/models/corner{kind}.lib {section}{suffix}" for kind, section in
              (("MOSlv", mos), ("MOShv", mos), ("RES", "res_typ"), ("CAP", "cap_typ"),
               ("HBT", "hbt_typ"))]
    lines.append(f".option seed={seed} reltol=1e-4" if seed is not None else ".option reltol=1e-4")
    lines += [f".temp {corner_temp if temp is None else temp}", f".param vdd={vdd}", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


def sp_vectors(freq, s21, s11=0.1):
    ones = np.ones(freq.size, dtype=complex)
    return {"frequency": freq.astype(complex), "s_1_1": s11 * ones, "s_1_2": 0.01 * ones,
            "s_2_1": s21 * ones, "s_2_2": 0.2 * ones}


def sparams_run(folder, write_raw, corner, seed=None, scale=1.0, mu=True):
    run_deck(folder, corner, seed)
    freq = np.linspace(0.5e9, 20e9, 79)
    for mode in ("hi", "lo"):
        write_raw(folder / f"sp_{mode}.raw", sp_vectors(freq, S21[mode] * scale), "SP Analysis")
        if not mu:
            continue
        for index, low in enumerate((0.5e9, 1e9, 2e9, 4e9, 8e9, 16e9), 1):
            part = np.linspace(low, min(2 * low, 20e9), 11)
            write_raw(folder / f"mu_{mode}_{index}.raw", sp_vectors(part, 2.0), "SP Analysis")
    return folder


def noise_run(folder, write_raw, corner, factor=2.0):
    """inoise of a two-port of noise factor `factor` at the corner's temperature."""
    run_deck(folder, corner)
    temp = DECKS[corner][1] + noise.KELVIN
    freq = np.linspace(3.1e9, 4.9e9, 73)
    power = 4 * noise.BOLTZMANN * 50.0 * (temp + noise.T0 * (factor - 1))
    inoise = np.full(freq.size, math.sqrt(power))
    write_raw(folder / "noise_hi.raw", {"frequency": freq, "inoise_spectrum": inoise,
                                        "onoise_spectrum": 10 * inoise},
              "Noise Spectral Density Curves")
    return folder


def mc_runs(folder, write_raw, samples=3, seeds=None):
    spec = folder / "spec" / "sparams"
    sparams_run(spec / "tt", write_raw, "tt", mu=False)
    for sample in range(1, samples + 1):
        seed = sample if seeds is None else seeds[sample - 1]
        sparams_run(spec / f"tt_sample_{sample}", write_raw, "tt", seed, 1 + 0.01 * sample,
                    mu=False)
    return folder


def all_runs(tmp_path, write_raw, corners=tuple(DECKS), linearity_corners=None, noisiest=None):
    """Runs of every plot at the corners, the noisiest with a noise factor of 2.5 and the rest 2."""
    folder = tmp_path / "corners"
    for corner in corners:
        sparams_run(folder / "spec" / "sparams" / corner, write_raw, corner)
        noise_run(folder / "spec" / "noise" / corner, write_raw, corner,
                  2.5 if corner == noisiest else 2.0)
    lm = run_deck(tmp_path / "lm" / "spec" / "datasheet_lm" / "tt", "tt")
    freq = np.linspace(0.5e9, 10e9, 381)
    write_raw(lm / "lm_with.raw", sp_vectors(freq, 10.0, 0.2), "SP Analysis")
    write_raw(lm / "lm_without.raw", sp_vectors(freq, 10.0, 0.4), "SP Analysis")
    mc_runs(tmp_path / "mc", write_raw)
    linearity = tmp_path / "linearity"
    for corner in corners if linearity_corners is None else linearity_corners:
        for name, vsat in (("hi", 0.019), ("lo", 0.066)):
            sweep_run(linearity / "model" / corner / "sweep" / f"sweep_{name}.raw", write_raw, vsat, -40, 1, 41)
            sweep_run(linearity / "fit" / "spec" / "model" / corner / "transistors" / f"sweep_{name}.raw",
                      write_raw, vsat, -34, 2, 7 if name == "hi" else 13)
    return {"corners": folder, "lm": tmp_path / "lm", "mc": tmp_path / "mc", "linearity": linearity}


def sweep_run(path, write_raw, vsat, start, step, steps, dwell=12e-9, window=5e-9):
    """A stepped tone into a cubic that holds its peak beyond vsat, sampled over each step's window."""
    path.parent.mkdir(parents=True, exist_ok=True)
    times = []
    for index in range(steps):
        begin, end = index * dwell, (index + 1) * dwell
        times += [begin] + list(np.linspace(end - window, end, 501))
    time = np.array(times)
    level = start + step * np.minimum(np.floor(time / dwell * (1 - 1e-12)), steps - 1)
    tone = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) * np.sin(2 * np.pi * 4e9 * time)
    x = np.clip(tone / 2, -vsat, vsat)
    out = 4 * (x - x ** 3 / (3 * vsat ** 2))
    write_raw(path, {"time": time, "v(tone)": tone, "v(out)": out})


def png_text(path):
    """The tEXt chunks of a PNG file, keyword to text."""
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, index = {}, 8
    while index < len(data):
        length, kind = struct.unpack(">I4s", data[index:index + 8])
        body = data[index + 8:index + 8 + length]
        if kind == b"tEXt":
            keyword, _, text = body.partition(b"\x00")
            chunks[keyword.decode("latin-1")] = text.decode("latin-1")
        index += 12 + length
    return chunks


# Refusals

def test_missing_run_folder_is_refused(tmp_path):
    runs = Runs({"corners": tmp_path / "nothing"}, CONFIG)
    with pytest.raises(DatasheetError, match="no signoff runs"):
        datasheet.corner_networks(runs)
    with pytest.raises(DatasheetError, match="no --runs lm"):
        runs.folder("lm")


def test_missing_corner_is_refused(tmp_path, write_raw):
    sparams_run(tmp_path / "spec" / "sparams" / "tt", write_raw, "tt")
    runs = Runs({"corners": tmp_path}, CONFIG, ("tt", "ss_hot"))
    with pytest.raises(DatasheetError, match="no run of sparams at ss_hot"):
        datasheet.corner_networks(runs)


def test_garbled_raw_is_refused(tmp_path):
    # The case is kept as .txt because the repository ignores raw files.
    folder = tmp_path / "spec" / "sparams" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_garbled_run.sp", folder / "run.sp")
    shutil.copy(CASES / "datasheet_garbled_sp_hi.txt", folder / "sp_hi.raw")
    runs = Runs({"corners": tmp_path}, CONFIG, ("tt",))
    with pytest.raises(DatasheetError, match="sp_hi.raw: expected 3 points"):
        datasheet.corner_networks(runs)


def test_deck_of_another_corner_is_refused(tmp_path, write_raw):
    folder = sparams_run(tmp_path / "spec" / "sparams" / "ss_hot", write_raw, "ss_hot")
    run_deck(folder, "ss_hot", temp=27)
    runs = Runs({"corners": tmp_path}, CONFIG, ("ss_hot",))
    with pytest.raises(DatasheetError, match="runs at 27.0 C, not at ss_hot's 85 C"):
        datasheet.corner_networks(runs)


def test_short_sweep_is_refused(tmp_path, write_raw):
    folder = sparams_run(tmp_path / "spec" / "sparams" / "tt", write_raw, "tt")
    freq = np.linspace(0.5e9, 10e9, 40)
    write_raw(folder / "sp_lo.raw", sp_vectors(freq, 2.0), "SP Analysis")
    with pytest.raises(DatasheetError, match="not 0.5 to 20 GHz"):
        datasheet.corner_networks(Runs({"corners": tmp_path}, CONFIG, ("tt",)))


def test_gap_in_mu_octaves_is_refused(tmp_path, write_raw):
    folder = sparams_run(tmp_path, write_raw, "tt")
    (folder / "mu_lo_3.raw").unlink()
    assert len(datasheet.mu_curves(folder, "hi")[0]) == 6
    with pytest.raises(DatasheetError, match="do not cover"):
        datasheet.mu_curves(folder, "lo")


def test_missing_seed_is_refused(tmp_path, write_raw):
    folder = mc_runs(tmp_path, write_raw, samples=3)
    runs = Runs({"mc": folder}, CONFIG, samples=4)
    with pytest.raises(DatasheetError, match="no run of mismatch sample 4"):
        datasheet.mismatch_steps(runs)


def test_repeated_seed_is_refused(tmp_path, write_raw):
    folder = mc_runs(tmp_path, write_raw, samples=3, seeds=(1, 2, 2))
    with pytest.raises(DatasheetError, match="only 2 different seeds"):
        datasheet.mismatch_steps(Runs({"mc": folder}, CONFIG, samples=3))


def test_sample_without_mismatch_is_refused(tmp_path, write_raw):
    folder = mc_runs(tmp_path, write_raw, samples=2)
    run_deck(folder / "spec" / "sparams" / "tt_sample_2", "tt")
    with pytest.raises(DatasheetError, match="sets no seed"):
        datasheet.mismatch_steps(Runs({"mc": folder}, CONFIG, samples=2))


# Reductions with known answers

def test_gain_step_of_known_s21(tmp_path, write_raw):
    folder = sparams_run(tmp_path, write_raw, "tt", mu=False)
    assert datasheet.gain_step(folder) == pytest.approx(20 * math.log10(5), abs=1e-9)


def test_mismatch_steps_and_nominal(tmp_path, write_raw):
    # S21 scaled alike in both ranges leaves the step where it was.
    folder = mc_runs(tmp_path, write_raw, samples=3)
    steps, nominal, _ = datasheet.mismatch_steps(Runs({"mc": folder}, CONFIG, samples=3))
    assert steps == pytest.approx([20 * math.log10(5)] * 3, abs=1e-9)
    assert nominal == pytest.approx(20 * math.log10(5), abs=1e-9)


def test_noise_figure_at_the_corner_temperature(tmp_path, write_raw):
    folder = noise_run(tmp_path, write_raw, "ss_hot", factor=2.0)
    freq, nf, worst, _ = datasheet.noise_figure(folder, "hi", 85)
    assert freq.size == 73
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert worst == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_same_circuit(tmp_path, write_raw):
    ours = sparams_run(tmp_path / "ours", write_raw, "tt", mu=False)
    theirs = sparams_run(tmp_path / "theirs", write_raw, "tt", mu=False, scale=1.00005)
    other = sparams_run(tmp_path / "other", write_raw, "tt", mu=False, scale=1.01)
    nets = {name: {mode: datasheet.read_network(folder / f"sp_{mode}.raw") for mode in ("hi", "lo")}
            for name, folder in (("ours", ours), ("theirs", theirs), ("other", other))}
    datasheet.same_circuit(nets["ours"], nets["theirs"], "theirs")
    with pytest.raises(DatasheetError, match="made on another circuit"):
        datasheet.same_circuit(nets["ours"], nets["other"], "other")


# Corners of the configuration

def test_corners_and_colours_follow_the_configuration():
    five = Runs({}, FIVE)
    assert five.corners == FOUR + ("ss_hot_bcs",)
    assert list(five.colours.values()) == list(datasheet.PALETTE[:5])
    order = Runs({}, ORDER)
    assert order.corners == ("ff_cold", "ss_hot_bcs", "tt")
    assert order.colours == dict(zip(("ff_cold", "ss_hot_bcs", "tt"), datasheet.PALETTE))


def test_selected_corners_keep_their_colours():
    runs = Runs({}, FIVE, ("ss_hot_bcs", "tt"))
    assert runs.corners == ("ss_hot_bcs", "tt")
    assert runs.colours["ss_hot_bcs"] == datasheet.PALETTE[4]
    assert runs.colours["tt"] == datasheet.PALETTE[0]


def test_corner_outside_the_configuration_is_refused():
    with pytest.raises(DatasheetError, match="has no corner ss_cold"):
        Runs({}, ORDER, ("tt", "ss_cold")).corners


def test_configuration_without_corners_is_refused(tmp_path):
    config = tmp_path / "no_corners.toml"
    config.write_text('kind = "models"\n')
    with pytest.raises(DatasheetError, match="names no corners"):
        Runs({}, config).corners


def test_more_corners_than_colours_are_refused():
    names = [f"corner_{index}" for index in range(len(datasheet.PALETTE) + 1)]
    assert len(set(datasheet.corner_colours(names[:-1]).values())) == len(datasheet.PALETTE)
    with pytest.raises(DatasheetError, match="8 corners .* and only 7 colours"):
        datasheet.corner_colours(names)


@pytest.mark.parametrize("config, noisiest", [(FIVE, "ss_hot_bcs"), (ORDER, "ff_cold")])
def test_plots_name_the_corners_in_order(tmp_path, write_raw, config, noisiest):
    # The noisiest corner is last in one configuration and first in the other.
    runs = Runs({"corners": tmp_path}, config)
    for corner in runs.corners:
        sparams_run(tmp_path / "spec" / "sparams" / corner, write_raw, corner, mu=False)
        noise_run(tmp_path / "spec" / "noise" / corner, write_raw, corner,
                  2.5 if corner == noisiest else 2.0)
    count = len(runs.corners)

    fig, _ = datasheet.s21_plot(runs)
    axes = fig.axes[0]
    assert axes.get_title() == f"S21, 0.5 to 20 GHz, at {', '.join(runs.corners)}"
    legend = axes.get_legend()
    assert [text.get_text() for text in legend.get_texts()][:count] == list(runs.corners)
    assert [handle.get_color() for handle in legend.legend_handles][:count] == \
        list(datasheet.PALETTE[:count])
    plt.close(fig)

    fig, summary = datasheet.nf_plot(runs)
    labels = [text.get_text() for text in fig.axes[0].get_legend().get_texts()]
    assert [label.split()[0] for label in labels] == list(runs.corners)
    assert summary[0].startswith(f"NF high gain, greatest in band: 3.98 dB ({noisiest}, ")
    plt.close(fig)


# The whole generator

def test_every_plot_is_written_with_its_generator(tmp_path, write_raw, run_module):
    folders = all_runs(tmp_path, write_raw)
    output = tmp_path / "png"
    result = run_module("dervish.datasheet", *[f"--runs={name}={folder}" for name, folder in
                                               folders.items()],
                        "--samples", 3, "--output", output, "--command", "signoff sim test")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in output.glob("*.png")) == sorted(datasheet.PLOTS)
    assert "gain step over 3 seeds: mean 13.979 dB" in result.stdout
    # S11 and S22 are the same in both ranges, S21 is not.
    assert result.stdout.count("low gain lies under high gain, less than 0.01 dB apart") == 2
    for path in output.glob("*.png"):
        text = png_text(path)
        assert text["Software"] == datasheet.GENERATOR
        assert text["Comment"].startswith("Generated by make datasheet from signoff sim runs "
                                          "of commit ")
        assert text["Source"] == "signoff sim test"
        assert path.stat().st_size < 200_000


def test_generator_fails_on_a_missing_file(tmp_path, write_raw, run_module):
    folders = all_runs(tmp_path, write_raw)
    (folders["corners"] / "spec" / "noise" / "ss_cold" / "noise_hi.raw").unlink()
    result = run_module("dervish.datasheet", *[f"--runs={name}={folder}" for name, folder in
                                               folders.items()],
                        "--samples", 3, "--output", tmp_path / "png", "--only", "nf.png")
    assert result.returncode == 1
    assert "noise_hi.raw: no such raw file" in result.stderr
    assert not (tmp_path / "png" / "nf.png").exists()


def test_plot_registry_refuses_a_second_name():
    with pytest.raises(ValueError, match="two plots"):
        datasheet.plot("s21.png")(lambda runs: None)


def test_every_plot_is_drawn_at_five_corners(tmp_path, write_raw, run_module):
    folders = all_runs(tmp_path, write_raw, noisiest="ss_hot_bcs")
    output = tmp_path / "png"
    result = run_module("dervish.datasheet", *[f"--runs={name}={folder}" for name, folder in
                                               folders.items()],
                        "--config", FIVE, "--samples", 3, "--output", output)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in output.glob("*.png")) == sorted(datasheet.PLOTS)
    assert "NF high gain, greatest in band: 3.98 dB (ss_hot_bcs, " in result.stdout
    assert "ss_hot_bcs low gain: P1dB" in result.stdout


def test_corner_missing_from_the_runs_fails(tmp_path, write_raw, run_module):
    folders = all_runs(tmp_path, write_raw, corners=FOUR)
    arguments = [f"--runs={name}={folder}" for name, folder in folders.items()]
    result = run_module("dervish.datasheet", *arguments, "--config", FIVE, "--samples", 3,
                        "--output", tmp_path / "png")
    assert result.returncode == 1
    assert "no run of sparams at ss_hot_bcs (no run.sp)" in result.stderr
    assert not (tmp_path / "png" / "s21.png").exists()


def test_corner_missing_from_the_linearity_runs_fails(tmp_path, write_raw, run_module):
    folders = all_runs(tmp_path, write_raw, linearity_corners=FOUR)
    arguments = [f"--runs={name}={folder}" for name, folder in folders.items()]
    result = run_module("dervish.datasheet", *arguments, "--config", FIVE, "--samples", 3,
                        "--output", tmp_path / "png", "--only", "gain_pin.png")
    assert result.returncode == 1
    assert "ss_hot_bcs hi: " in result.stderr and "no such raw file" in result.stderr
    assert not (tmp_path / "png" / "gain_pin.png").exists()
