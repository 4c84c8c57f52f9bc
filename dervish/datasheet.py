"""The datasheet's plots, drawn from signoff sim runs by make datasheet."""

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from skrf import plotting as skrf_plotting  # noqa: E402

from dervish import band, model, noise, records, sparams  # noqa: E402
from dervish.raw import RawError  # noqa: E402

MODES = sparams.MODES
# The corners take these colours in the configuration's order, so a corner has
# the same colour on every plot. Each range has its own line style.
PALETTE = ("#1f77b4", "#2ca02c", "#d62728", "#9467bd", "#ff7f0e", "#8c564b", "#17becf")
STYLES = {"hi": "-", "lo": "--"}
RANGE_NAMES = {"hi": "high gain", "lo": "low gain"}
SIZE = (8, 5)
# The datasheet_lm deck sweeps 0.5 to 10 GHz.
LM_LOW, LM_HIGH = 0.5e9, 10e9
DPI = 100
BAND_COLOUR = "#fff2cc"
LIMIT_COLOUR = "#555555"
# Curves of the two ranges closer than this, in dB, are said to overlap.
OVERLAP_DB = 0.1
GENERATOR = "make datasheet (python3 -m dervish.datasheet)"
# Largest difference in S, in linear units, that the nominal run of the
# mismatch record may show against this datasheet's own run at tt.
SAME_CIRCUIT = 1e-3


class DatasheetError(ValueError):
    """Runs that no plot can be drawn from."""


# Runs

@dataclass
class Runs:
    """The run folders of make datasheet, by name, and what the plots share."""

    folders: dict
    config: Path = Path("signoff/dervish_rx.toml")
    selected: tuple = None
    samples: int = 100
    cache: dict = field(default_factory=dict)

    @property
    def corners(self):
        """Every corner of the configuration in its order, or those that `selected` names."""
        corners, _ = self.setup()
        if not self.selected:
            return tuple(corners)
        unknown = [corner for corner in self.selected if corner not in corners]
        if unknown:
            raise DatasheetError(f"{self.config} has no corner {', '.join(unknown)}")
        return tuple(self.selected)

    @property
    def colours(self):
        return corner_colours(self.setup()[0])

    def folder(self, name):
        if name not in self.folders:
            raise DatasheetError(f"no --runs {name}=FOLDER was given")
        folder = Path(self.folders[name])
        if not (folder / "spec").is_dir():
            raise DatasheetError(f"{folder}: no signoff runs (no spec folder)")
        return folder

    def run(self, name, bench, corner):
        """The folder of one run, which must hold the deck that signoff wrote for it."""
        folder = self.folder(name) / "spec" / bench / corner
        if not (folder / "run.sp").is_file():
            raise DatasheetError(f"{folder}: no run of {bench} at {corner} (no run.sp)")
        return folder

    def setup(self):
        """Corners of the configuration and the limits of its rows, read once."""
        if "setup" not in self.cache:
            try:
                specs, corners = records.load_config(self.config)
            except records.RecordError as error:
                raise DatasheetError(str(error)) from error
            if not corners:
                raise DatasheetError(f"{self.config} names no corners")
            self.cache["setup"] = corners, records.limits_of(specs)
        return self.cache["setup"]

    def limit(self, figure):
        return self.setup()[1].get(figure)


def corner_colours(corners):
    """{corner: colour}, the palette taken in the order of the corners."""
    corners = list(corners)
    if len(corners) > len(PALETTE):
        raise DatasheetError(f"{len(corners)} corners ({', '.join(corners)}) and only "
                             f"{len(PALETTE)} colours; add colours to PALETTE")
    return dict(zip(corners, PALETTE))


def checked_deck(folder, corner, corners):
    """The header of a run deck, refused unless it ran at the corner's temperature, supply and
    MOS section."""
    if corner not in corners:
        raise DatasheetError(f"the configuration has no corner {corner}")
    deck = records.read_deck(folder / "run.sp")
    expected = corners[corner]
    temp = deck.get("temp")
    if temp is None or not math.isclose(temp, expected["temp"], abs_tol=1e-9):
        raise DatasheetError(f"{folder}: the deck runs at {temp} C, not at {corner}'s "
                             f"{expected['temp']} C")
    vdd = deck["params"].get("vdd")
    if vdd is None or not math.isclose(records.spice_number(vdd), expected["vdd"], rel_tol=1e-9):
        raise DatasheetError(f"{folder}: the deck has vdd {vdd}, not {corner}'s {expected['vdd']}")
    mos = deck["sections"].get("mos", set())
    if mos != {f"mos_{expected['process']}"}:
        found = ", ".join(sorted(mos)) or "no MOS section"
        raise DatasheetError(f"{folder}: the deck carries {found}, not mos_{expected['process']}")
    return deck


def covering(net, low, high, where):
    """The network, refused unless its sweep reaches from low to high."""
    slack = band.EDGE_SLACK * high
    if net.f[0] > low + slack or net.f[-1] < high - slack:
        raise DatasheetError(f"{where}: the sweep runs from {net.f[0] / 1e9:g} to "
                             f"{net.f[-1] / 1e9:g} GHz, not {low / 1e9:g} to {high / 1e9:g} GHz")
    return net


def read_network(path, low=sparams.MU_LOW, high=sparams.MU_HIGH):
    try:
        return covering(sparams.read_network(path), low, high, path)
    except RawError as error:
        raise DatasheetError(str(error)) from error


def corner_networks(runs, name="corners"):
    """{(corner, range): Network} of the sparams bench over 0.5 to 20 GHz."""
    key = ("networks", name)
    if key not in runs.cache:
        corners, _ = runs.setup()
        networks = {}
        for corner in runs.corners:
            folder = runs.run(name, "sparams", corner)
            checked_deck(folder, corner, corners)
            for mode in MODES:
                networks[corner, mode] = read_network(folder / f"sp_{mode}.raw")
        runs.cache[key] = networks
    return runs.cache[key]


def mu_curves(folder, mode):
    """mu of each stability octave as (frequency, mu) pairs, and the least mu over them all.

    sparams.mu_figures refuses files that leave part of 0.5 to 20 GHz out.
    """
    paths = sparams.mu_files(folder, mode)
    try:
        least = sparams.mu_figures(paths, mode)
        curves = []
        for path in paths:
            net = sparams.read_network(path)
            curves.append((net.f, sparams.mu_factor(net.s)))
    except (RawError, band.BandError) as error:
        raise DatasheetError(f"{folder}: {error}") from error
    return curves, least[f"mu_{mode}_min"], least[f"mu_{mode}_min_ghz"]


def noise_figure(folder, mode, temp_c):
    """NF over the band, against a 50 ohm source at 290 K, from the noise bench's raw."""
    path = folder / f"noise_{mode}.raw"
    try:
        spectrum, _ = noise.read_noise(path)
        freq = np.asarray(spectrum["frequency"].real, dtype=float)
        nf = noise.noise_figure_db(spectrum["inoise_spectrum"].real, temp_c)
        worst, worst_freq = band.worst_in_band(freq, nf, band.LOW, band.HIGH, "max")
    except (RawError, band.BandError) as error:
        raise DatasheetError(str(error)) from error
    return freq, nf, worst, worst_freq


def gain_step(folder):
    """S21 in high gain less S21 in low gain at 4 GHz, in dB, from a sparams run folder."""
    try:
        s21 = {mode: sparams.sparam_figures(sparams.read_network(folder / f"sp_{mode}.raw"), mode)
               [f"s21_{mode}_4g_db"] for mode in MODES}
    except (RawError, band.BandError) as error:
        raise DatasheetError(str(error)) from error
    return s21["hi"] - s21["lo"]


def mismatch_steps(runs, name="mc", corner="tt"):
    """Gain step of every seed of the mismatch record, and of its run without mismatch.

    Every seed from 1 to runs.samples must have run with its own seed and the
    kit's mismatch sections.
    """
    steps, seeds = [], set()
    for sample in range(1, runs.samples + 1):
        folder = runs.folder(name) / "spec" / "sparams" / f"{corner}_sample_{sample}"
        if not (folder / "run.sp").is_file():
            raise DatasheetError(f"{folder}: no run of mismatch sample {sample} (no run.sp)")
        deck = records.read_deck(folder / "run.sp")
        if "seed" not in deck:
            raise DatasheetError(f"{folder}: the run deck sets no seed")
        sections = [section for group in deck["sections"].values() for section in group]
        if not sections or not all(section.endswith("_mismatch") for section in sections):
            raise DatasheetError(f"{folder}: the run deck carries no mismatch sections")
        seeds.add(deck["seed"])
        steps.append(gain_step(folder))
    if len(seeds) != runs.samples:
        raise DatasheetError(f"{runs.folder(name)}: {runs.samples} samples ran with only "
                             f"{len(seeds)} different seeds")
    nominal = runs.run(name, "sparams", corner)
    checked_deck(nominal, corner, runs.setup()[0])
    return np.array(steps), gain_step(nominal), nominal


def same_circuit(reference, other, where):
    """Refuse the runs of another record unless its nominal run matches this datasheet's."""
    for mode in MODES:
        ours, theirs = reference[mode], other[mode]
        if ours.f.shape != theirs.f.shape or not np.allclose(ours.f, theirs.f, rtol=1e-12):
            raise DatasheetError(f"{where}: its {mode} sweep is not on this datasheet's grid")
        change = float(np.max(np.abs(ours.s - theirs.s)))
        if change > SAME_CIRCUIT:
            raise DatasheetError(
                f"{where}: its run without mismatch differs from this datasheet's run at the same "
                f"corner by up to {change:.3g} in S ({mode}), so it was made on another circuit; "
                f"run make mc again")


# Drawing

PLOTS = {}


def plot(name):
    """Register a plot function under the name of its PNG."""
    def register(function):
        if name in PLOTS:
            raise ValueError(f"two plots are named {name}")
        PLOTS[name] = function
        return function
    return register


def figure(title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=12)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    return fig, axes


def shade_band(axes):
    axes.axvspan(band.LOW / 1e9, band.HIGH / 1e9, color=BAND_COLOUR, zorder=0, linewidth=0)


def limit_line(axes, value, low, high, label):
    axes.hlines(value, low, high, colors=LIMIT_COLOUR, linestyles=":", linewidth=1.6, zorder=3)
    axes.annotate(label, (high, value), xytext=(4, 2), textcoords="offset points", fontsize=8,
                  color=LIMIT_COLOUR, va="bottom")


def note(axes, lines, where=(0.99, 0.98), align="right", va="top"):
    axes.text(*where, "\n".join(lines), transform=axes.transAxes, ha=align, va=va,
              fontsize=8, bbox={"facecolor": "white", "edgecolor": "#cccccc", "alpha": 0.9})


def corner_legend(axes, runs, **options):
    """Colours for the corners, line styles for the ranges, and the band's shade."""
    colours = runs.colours
    handles = [Line2D([], [], color=colours[corner], label=corner) for corner in runs.corners]
    handles += [Line2D([], [], color="black", linestyle=STYLES[mode], label=RANGE_NAMES[mode])
                for mode in MODES]
    handles.append(Line2D([], [], color=BAND_COLOUR, linewidth=8, label="3.1 to 4.9 GHz"))
    axes.legend(handles=handles, fontsize=8, framealpha=0.9, **options)


def worst_over(networks, corners, mode, row, column, kind):
    """The worst in-band value of one S-parameter in dB over the corners, and its corner."""
    found = []
    for corner in corners:
        net = networks[corner, mode]
        value, _ = band.worst_in_band(net.f, sparams.db(net.s[:, row, column]), band.LOW,
                                      band.HIGH, kind)
        found.append((value, corner))
    return (min if kind == "min" else max)(found)


def sparam_plot(runs, row, column, name, kind, ylim):
    """One S-parameter in dB over 0.5 to 20 GHz, both ranges at every corner."""
    networks = corner_networks(runs)
    fig, axes = figure(f"{name}, 0.5 to 20 GHz, at {', '.join(runs.corners)}")
    shade_band(axes)
    colours = runs.colours
    for corner in runs.corners:
        for mode in MODES:
            net = networks[corner, mode]
            axes.plot(net.f / 1e9, sparams.db(net.s[:, row, column]), color=colours[corner],
                      linestyle=STYLES[mode], linewidth=1.2)
    summary = []
    for mode in MODES:
        value, corner = worst_over(networks, runs.corners, mode, row, column, kind)
        word = "least" if kind == "min" else "greatest"
        summary.append(f"{name} {RANGE_NAMES[mode]}, {word} in band: {value:.2f} dB ({corner})")
    # A dashed curve drawn over its solid twin vanishes, so say so.
    apart = max(float(np.max(np.abs(sparams.db(networks[corner, "hi"].s[:, row, column])
                                    - sparams.db(networks[corner, "lo"].s[:, row, column]))))
                for corner in runs.corners)
    if apart < OVERLAP_DB:
        gap = "less than 0.01 dB" if apart < 0.01 else f"at most {apart:.2f} dB"
        summary.append(f"low gain lies under high gain, {gap} apart")
    axes.set_xlim(0, 20)
    axes.set_xticks(np.arange(0, 21, 2))
    axes.set_ylim(*ylim)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(f"{name} (dB)")
    return fig, axes, summary


@plot("s21.png")
def s21_plot(runs):
    fig, axes, summary = sparam_plot(runs, 1, 0, "S21", "min", (-50, 30))
    for mode in MODES:
        limit = runs.limit(f"sparams.s21_{mode}_min_db")
        if limit is not None and limit.low is not None:
            limit_line(axes, limit.low, band.LOW / 1e9, band.HIGH / 1e9,
                       f"{limit.low:g} dB, {RANGE_NAMES[mode]}")
    corner_legend(axes, runs, loc="lower left", ncol=2)
    note(axes, summary)
    return fig, summary


@plot("s11.png")
def s11_plot(runs):
    fig, axes, summary = sparam_plot(runs, 0, 0, "S11", "max", (-30, 0))
    limit = runs.limit("sparams.s11_hi_max_db")
    if limit is not None and limit.high is not None:
        limit_line(axes, limit.high, band.LOW / 1e9, band.HIGH / 1e9, f"{limit.high:g} dB")
    corner_legend(axes, runs, loc="lower right", ncol=2)
    note(axes, summary, where=(0.99, 0.55))  # below the curves' high-frequency tails
    return fig, summary


@plot("s22.png")
def s22_plot(runs):
    fig, axes, summary = sparam_plot(runs, 1, 1, "S22", "max", (-30, 0))
    corner_legend(axes, runs, loc="lower right", ncol=2)
    note(axes, summary, where=(0.99, 0.55))
    return fig, summary


@plot("nf.png")
def nf_plot(runs):
    corners, _ = runs.setup()
    fig, axes = figure("Noise figure, high gain, 50 ohm source at 290 K")
    summary = []
    for corner in runs.corners:
        folder = runs.run("corners", "noise", corner)
        deck = checked_deck(folder, corner, corners)
        freq, nf, worst, worst_freq = noise_figure(folder, "hi", deck["temp"])
        axes.plot(freq / 1e9, nf, color=runs.colours[corner], linewidth=1.4,
                  label=f"{corner} ({deck['temp']:g} C): {worst:.2f} dB at worst")
        summary.append((worst, corner, worst_freq))
    limit = runs.limit("noise.nf_hi_max_db")
    if limit is not None and limit.high is not None:
        limit_line(axes, limit.high, band.LOW / 1e9, band.HIGH / 1e9, f"{limit.high:g} dB")
        axes.set_ylim(0, limit.high + 1)
    else:
        axes.set_ylim(bottom=0)
    axes.set_xlim(band.LOW / 1e9, band.HIGH / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.legend(fontsize=8, loc="upper left", framealpha=0.9)
    worst, corner, worst_freq = max(summary)
    return fig, [f"NF high gain, greatest in band: {worst:.2f} dB ({corner}, "
                 f"{worst_freq / 1e9:.3g} GHz)"]


@plot("mu.png")
def mu_plot(runs):
    fig, axes = figure("Stability factor mu, each octave with its own coil models")
    axes.set_xscale("log")
    least = {}
    top = 1.0
    for corner in runs.corners:
        folder = runs.run("corners", "sparams", corner)
        for mode in MODES:
            curves, value, where = mu_curves(folder, mode)
            for freq, mu in curves:
                axes.plot(freq / 1e9, mu, color=runs.colours[corner], linestyle=STYLES[mode],
                          linewidth=1.2)
                top = max(top, float(np.max(mu)))
            least[corner, mode] = (value, where)
    shade_band(axes)
    for edge in (1, 2, 4, 8, 16):
        axes.axvline(edge, color="#bbbbbb", linewidth=0.6, zorder=1)
    limit = runs.limit("sparams.mu_hi_min")
    if limit is not None and limit.low is not None:
        axes.axhline(limit.low, color=LIMIT_COLOUR, linestyle=":", linewidth=1.6)
        axes.annotate(f"mu = {limit.low:g}", (sparams.MU_LOW / 1e9, limit.low), xytext=(4, 3),
                      textcoords="offset points", fontsize=8, color=LIMIT_COLOUR)
    axes.set_xlim(sparams.MU_LOW / 1e9, sparams.MU_HIGH / 1e9)
    axes.set_ylim(0, min(top * 1.05, 10))
    axes.set_xticks([0.5, 1, 2, 4, 8, 16, 20])
    axes.set_xticklabels(["0.5", "1", "2", "4", "8", "16", "20"])
    axes.set_xlabel("Frequency (GHz), octave boundaries marked")
    axes.set_ylabel("mu (input side)")
    corner_legend(axes, runs, loc="upper left", ncol=2)
    summary = []
    for mode in MODES:
        value, corner = min((least[corner, mode][0], corner) for corner in runs.corners)
        summary.append(f"mu {RANGE_NAMES[mode]}, least: {value:.3f} ({corner}, "
                       f"{least[corner, mode][1]:.3g} GHz)")
    note(axes, summary, where=(0.99, 0.02), va="bottom")
    return fig, summary


@plot("s11_lm.png")
def lm_plot(runs):
    """S11 in dB and on a Smith chart, with Lm and with its coil opened."""
    corners, _ = runs.setup()
    folder = runs.run("lm", "datasheet_lm", "tt")
    checked_deck(folder, "tt", corners)
    low, high = LM_LOW, LM_HIGH
    fig = plt.figure(figsize=SIZE, dpi=DPI)
    grid = fig.add_gridspec(1, 2, width_ratios=(1.55, 1))
    axes = fig.add_subplot(grid[0])
    smith = fig.add_subplot(grid[1])
    fig.suptitle("S11 with and without the shunt coil Lm, high gain, tt", fontsize=12)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    shade_band(axes)
    skrf_plotting.smith(ax=smith, draw_labels=False)
    for artist in smith.lines:
        artist.set_color("#cccccc")
        artist.set_linewidth(0.6)
    for artist in smith.patches:
        artist.set_facecolor("none")
        artist.set_edgecolor("#cccccc")
        artist.set_linewidth(0.6)
    summary = []
    for label, file, style, colour in (("with Lm", "lm_with.raw", "-", "#1f77b4"),
                                       ("Lm open", "lm_without.raw", "--", "#d62728")):
        net = read_network(folder / file, low, high)
        s11 = net.s[:, 0, 0]
        worst, _ = band.worst_in_band(net.f, sparams.db(s11), band.LOW, band.HIGH, "max")
        axes.plot(net.f / 1e9, sparams.db(s11), color=colour, linestyle=style, linewidth=1.4,
                  label=f"{label}: {worst:.2f} dB at worst in band")
        # The Smith chart holds the whole sweep thin and the band thick, with
        # the band edges marked.
        inside = (net.f >= band.LOW) & (net.f <= band.HIGH)
        smith.plot(s11.real, s11.imag, color=colour, linestyle=style, linewidth=0.9)
        smith.plot(s11.real[inside], s11.imag[inside], color=colour, linewidth=2.6)
        for edge, marker in ((band.LOW, "o"), (band.HIGH, "s")):
            point = complex(np.interp(edge, net.f, s11.real), np.interp(edge, net.f, s11.imag))
            smith.plot(point.real, point.imag, marker=marker, color=colour, markersize=5)
        summary.append(f"S11 {label}, greatest in band: {worst:.2f} dB")
    limit = runs.limit("sparams.s11_hi_max_db")
    if limit is not None and limit.high is not None:
        limit_line(axes, limit.high, band.LOW / 1e9, band.HIGH / 1e9, f"{limit.high:g} dB")
    axes.set_xlim(low / 1e9, high / 1e9)
    axes.set_ylim(-30, 0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    handles, _ = axes.get_legend_handles_labels()
    handles.append(Line2D([], [], color=BAND_COLOUR, linewidth=8, label="3.1 to 4.9 GHz"))
    axes.legend(handles=handles, fontsize=8, loc="lower right", framealpha=0.9)
    smith.set_title(f"{low / 1e9:g} to {high / 1e9:g} GHz, band thick,\n"
                    "3.1 GHz circle, 4.9 GHz square", fontsize=9)
    return fig, summary


@plot("gain_step_mc.png")
def gain_step_plot(runs):
    if "tt" not in runs.corners:
        raise DatasheetError("the histogram compares make mc's runs with this datasheet's run "
                             "at tt, which is not among the corners drawn")
    steps, nominal, nominal_folder = mismatch_steps(runs)
    reference = corner_networks(runs)
    ours = {mode: reference["tt", mode] for mode in MODES}
    theirs = {mode: read_network(nominal_folder / f"sp_{mode}.raw") for mode in MODES}
    same_circuit(ours, theirs, runs.folder("mc"))

    fig, axes = figure(f"Gain step at 4 GHz, {steps.size} mismatch seeds at tt")
    width = 0.02
    edges = np.arange(math.floor(steps.min() / width) * width,
                      steps.max() + width, width)
    counts, _, _ = axes.hist(steps, bins=edges, color="#9ecae1", edgecolor="#3182bd")
    axes.set_ylim(0, counts.max() * 1.5)  # room for the notes above the bars
    axes.axvline(nominal, color="black", linewidth=1.4, label=f"without mismatch: {nominal:.2f} dB")
    mean, sigma = float(np.mean(steps)), float(np.std(steps, ddof=1))
    axes.set_xlabel("S21 high gain less S21 low gain at 4 GHz (dB)")
    axes.set_ylabel("Seeds")
    axes.yaxis.get_major_locator().set_params(integer=True)
    lines = [f"mean {mean:.3f} dB, sigma {sigma:.3f} dB",
             f"least {steps.min():.2f} dB, greatest {steps.max():.2f} dB"]
    limit = runs.limit("sparams.gain_step_db")
    if limit is not None:
        lines.append(f"limit {limit.text()} dB")
    note(axes, lines + [f"seeds 1 to {steps.size} of make mc ({runs.folder('mc')}),",
                        "whose run without mismatch matches this datasheet's tt run"])
    axes.legend(fontsize=8, loc="upper left", framealpha=0.9)
    return fig, [f"gain step over {steps.size} seeds: " + "; ".join(lines)]


@plot("gain_pin.png")
def gain_pin_plot(runs):
    """Gain at 4 GHz against input power, the fitted model's curves over the transistors' points."""
    root = Path(runs.folders.get("linearity", ""))
    if "linearity" not in runs.folders:
        raise DatasheetError("no --runs linearity=FOLDER was given")
    fig, axes = figure("Gain at 4 GHz against input power, model (lines) and transistors (points)")
    summary = []
    colours = runs.colours
    for corner in runs.corners:
        transistors = root / "fit" / "spec" / "model" / corner / "transistors"
        behavioural = root / "model" / corner / "sweep"
        for mode in MODES:
            try:
                curve = model.sweep_points(behavioural / f"sweep_{mode}.raw")
                points = model.sweep_points(transistors / f"sweep_{mode}.raw")
                ip1db = model.compression(*zip(*curve)).ip1db_dbm
                measured = model.compression(*zip(*points)).ip1db_dbm
            except (RawError, model.ModelError, ValueError) as error:
                raise DatasheetError(f"{corner} {mode}: {error}") from error
            axes.plot(*zip(*curve), color=colours[corner], linestyle=STYLES[mode], linewidth=1.2)
            axes.plot(*zip(*points), color=colours[corner], linestyle="none", marker="o",
                      markersize=3.5)
            summary.append(f"{corner} {RANGE_NAMES[mode]}: P1dB {ip1db:.2f} dBm (model), "
                           f"{measured:.2f} dBm (transistors)")
    limit = runs.limit("model.ip1db_lo_dbm")
    if limit is not None and limit.low is not None:
        axes.axvline(limit.low, color=LIMIT_COLOUR, linestyle=":", linewidth=1.6)
        axes.annotate(f"{limit.low:g} dBm", (limit.low, 0), xytext=(3, 3), textcoords="offset points",
                      fontsize=8, color=LIMIT_COLOUR)
    axes.set_xlim(-40, 0)
    axes.set_ylim(0, 25)
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Transducer gain (dB)")
    handles = [Line2D([], [], color=colours[corner], label=corner) for corner in runs.corners]
    handles += [Line2D([], [], color="black", linestyle=STYLES[mode], label=f"{RANGE_NAMES[mode]}, model")
                for mode in MODES]
    handles.append(Line2D([], [], color="black", linestyle="none", marker="o", markersize=3.5,
                          label="transistors"))
    axes.legend(handles=handles, fontsize=8, loc="lower left", ncol=2, framealpha=0.9)
    return fig, summary


# Writing

def circuit_state():
    """Short commit and the tracked files outside doc/ that differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                  ".", ":!doc"], capture_output=True, text=True,
                                 check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from error
    return " ".join([commit, *(line[3:] for line in changed if line.strip())])


def state_text(state):
    commit, *changed = state.split()
    if changed:
        return f"commit {commit} with uncommitted changes to {', '.join(changed)}"
    return f"commit {commit}, clean"


@dataclass
class Stamp:
    """What each PNG says of its making: a footer on the plot and tEXt chunks."""

    before: str
    after: str
    command: str

    def footer(self):
        commit, *changed = self.before.split()
        text = f"make datasheet, commit {commit}, " + ("uncommitted changes" if changed else
                                                       "clean tree")
        if self.before != self.after:
            text += ", changed during the runs"
        return text

    def metadata(self):
        circuit = state_text(self.before)
        if self.before != self.after:
            circuit += f" (it changed while the runs ran, to {state_text(self.after)})"
        return {"Software": GENERATOR,
                "Comment": f"Generated by make datasheet from signoff sim runs of {circuit}",
                "Source": self.command}


def save(fig, path, stamp):
    """Write a small PNG that names its generator in tEXt chunks."""
    fig.text(0.995, 0.005, stamp.footer(), ha="right", va="bottom", fontsize=7, color="#888888")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(path, dpi=DPI, metadata=stamp.metadata())
    plt.close(fig)


def draw(runs, output, names, stamp):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    lines = []
    for name in names:
        if name not in PLOTS:
            raise DatasheetError(f"no plot named {name}; the plots are {', '.join(PLOTS)}")
        fig, summary = PLOTS[name](runs)
        save(fig, output / name, stamp)
        lines.append(f"wrote {output / name}")
        lines += [f"  {line}" for line in summary]
    return lines


def named_folders(pairs):
    folders = {}
    for pair in pairs:
        name, sep, folder = pair.partition("=")
        if not sep or not name or not folder:
            raise DatasheetError(f"--runs takes NAME=FOLDER, not {pair!r}")
        folders[name] = Path(folder)
    return folders


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.datasheet",
                                     description="The datasheet's plots from signoff sim runs.")
    parser.add_argument("what", nargs="?", choices=["state"],
                        help="state: print the commit and the changed files, for --before")
    parser.add_argument("--runs", action="append", default=[], metavar="NAME=FOLDER",
                        help="a --out folder of signoff sim: corners (sparams and noise at the "
                        "corners), lm (datasheet_lm at tt), mc (make mc's runs)")
    parser.add_argument("--output", default="doc/datasheet", help="folder for the PNG files")
    parser.add_argument("--config", default="signoff/dervish_rx.toml",
                        help="configuration whose corners are drawn, in its order, and whose "
                        "rows give the limits")
    parser.add_argument("--samples", type=int, default=100, help="mismatch seeds of the mc runs")
    parser.add_argument("--only", help="plots to draw, comma-separated (default: all)")
    parser.add_argument("--before", help="output of the state command ahead of the runs")
    parser.add_argument("--command", default="make datasheet",
                        help="the command that made the runs, for the PNG metadata")
    args = parser.parse_args(argv)

    try:
        if args.what == "state":
            print(circuit_state())
            return 0
        runs = Runs(named_folders(args.runs), Path(args.config), samples=args.samples)
        after = circuit_state()
        stamp = Stamp(args.before or after, after, args.command)
        names = args.only.split(",") if args.only else list(PLOTS)
        print("\n".join(draw(runs, args.output, names, stamp)))
    except (ValueError, records.RecordError, OSError) as error:
        print(f"dervish.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
