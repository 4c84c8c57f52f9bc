"""Records of the crossing, mismatch, package, P1dB and out-of-band runs, written as reStructuredText."""

import argparse
import itertools
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from dervish import band

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
WORST_DEVICE_LINE = re.compile(r"^#\s*worst\s+(\w+)\s+device\s+(\S+)")
LIB_LINE = re.compile(r"^\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+(\S+)", re.IGNORECASE)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
GROUPS = {"moslv": "mos", "moshv": "mos", "res": "res", "cap": "cap", "hbt": "hbt"}


class RecordError(Exception):
    """Input that no record can be written from."""


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    label: str
    unit: str = ""
    frequency: str = ""
    rows_of: str = ""
    worst_is: str = "low"
    short: str = ""

    def on(self, rf_band):
        """The figure with the band's centre in its label."""
        return replace(self, label=self.label.format(centre=f"{rf_band.centre / 1e9:g} GHz"))

    def limit(self, limits):
        """The bar of the bench's own row, else of the row that rows_of names."""
        own = limits.get(f"{self.bench}.{self.name}")
        if own is None and self.rows_of:
            return limits.get(f"{self.rows_of}.{self.name}")
        return own


@dataclass
class Limit:
    low: float = None
    high: float = None
    corners: tuple = ()

    def text(self):
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            text = f"at least {self.low:g}"
        elif self.high is not None:
            text = f"at most {self.high:g}"
        else:
            return "none"
        return f"{text} at {', '.join(self.corners)} only" if self.corners else text

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins) if margins else None


@dataclass
class Point:
    label: str
    values: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    deck: dict = None
    leads: tuple = None
    devices: dict = field(default_factory=dict)


CORNER_FIGURES = [
    Figure("sparams", "s21_hi_min_db", "S21 least in band, high gain", "dB", "s21_hi_min_ghz",
           short="S21 hi"),
    Figure("sparams", "gain_step_db", "Gain step at {centre}", "dB", short="Step"),
    Figure("sparams", "s11_hi_max_db", "S11 greatest in band, high gain", "dB", short="S11 hi"),
    Figure("sparams", "s11_lo_max_db", "S11 greatest in band, low gain", "dB", short="S11 lo"),
    Figure("sparams", "mu_hi_min", "mu least, high gain", "", "mu_hi_min_ghz", short="mu hi"),
    Figure("sparams", "mu_lo_min", "mu least, low gain", "", "mu_lo_min_ghz", short="mu lo"),
    Figure("noise", "nf_hi_max_db", "NF greatest in band, high gain", "dB", short="NF hi"),
    Figure("function", "gain_hi_db", "Tone gain at {centre}, high gain", "dB", short="Gain hi"),
    Figure("function", "power_hi_mw", "Supply power, high gain", "mW", worst_is="high",
           short="Power hi"),
    Figure("sparams", "s22_hi_max_db", "S22 greatest in band, high gain", "dB", worst_is="high",
           short="S22 hi"),
    Figure("sparams", "s22_lo_max_db", "S22 greatest in band, low gain", "dB", worst_is="high",
           short="S22 lo"),
    Figure("powerdown", "idd_standby_ua", "VDD current with EN low", "uA", worst_is="high",
           short="Standby"),
]

MC_FIGURES = [
    Figure("sparams", "s21_hi_min_db", "S21 least in band, high gain", "dB", "s21_hi_min_ghz",
           short="S21 hi"),
    Figure("sparams", "s11_hi_max_db", "S11 greatest in band, high gain", "dB", short="S11 hi"),
    Figure("sparams", "s11_lo_max_db", "S11 greatest in band, low gain", "dB", short="S11 lo"),
    Figure("sparams", "gain_step_db", "Gain step at {centre}", "dB", short="Step"),
]

# The package bench prints the figures of the sparams post. Where it has no row
# of its own, a figure is judged by the sparams row of the same figure.
PACKAGE_FIGURES = [
    Figure("package", "mu_hi_min", "mu least, high gain", "", "mu_hi_min_ghz", "sparams"),
    Figure("package", "mu_lo_min", "mu least, low gain", "", "mu_lo_min_ghz", "sparams"),
    Figure("package", "s11_hi_max_db", "S11 greatest in band, high gain", "dB", "", "sparams"),
    Figure("package", "s11_lo_max_db", "S11 greatest in band, low gain", "dB", "", "sparams"),
    Figure("package", "s21_hi_min_db", "S21 least in band, high gain", "dB", "s21_hi_min_ghz",
           "sparams"),
]
PACKAGE_STEP = Figure("package", "gain_step_db", "Gain step at {centre}", "dB")

# The headroom bench is a command, so its figures are in command.log and its
# corner in the header that signoff wrote for it.
HEADROOM_FIGURES = [
    Figure("headroom", "lv_stress_max_off_v", "Thin-oxide stress with EN low", "V",
           worst_is="high"),
    Figure("headroom", "lv_stress_max_p1db_hi_v", "Thin-oxide stress at the high-gain P1dB level",
           "V", worst_is="high"),
    Figure("headroom", "lv_stress_max_p1db_lo_v", "Thin-oxide stress at the low-gain P1dB level",
           "V", worst_is="high"),
    Figure("headroom", "vce_min_hi_v", "Least VCE in high gain", "V"),
    Figure("headroom", "vce_min_lo_v", "Least VCE in low gain", "V"),
    Figure("headroom", "mos_margin_min_hi_v", "Least MOS margin in high gain", "V"),
    Figure("headroom", "mos_margin_min_lo_v", "Least MOS margin in low gain", "V"),
]
LEADS = ("lvdd", "lvss", "lvss_rf")

# The step through the package has an aim and no row, so a miss is printed in
# the record and fails no target.
STEP_AIM_DB = 0.5


# Reading runs

def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_figures(path):
    """Every `name = value` line of a post's log, values kept as text."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def take_figures(point, folder, figures, log_name="post.log"):
    """Fill point.values from the folder's log, and note every figure that is absent or unreadable."""
    log = Path(folder) / log_name
    if not log.is_file():
        point.problems.append(f"no {log_name} in {folder}{first_error(Path(folder) / 'run.log')}")
        return
    printed = read_figures(log)
    for figure in figures:
        for name in filter(None, (figure.name, figure.frequency)):
            if name not in printed:
                point.problems.append(f"{figure.bench} printed no {name}")
                continue
            try:
                value = float(printed[name])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                point.problems.append(f"{figure.bench} printed {name} = {printed[name]!r}")
                continue
            point.values[(figure.bench, name)] = value


def first_error(log):
    """The first error line of an ngspice log, shortened, for a run that left no figures."""
    if not log.is_file():
        return ", and no run.log"
    for line in log.read_text(errors="replace").splitlines():
        if "error" in line.lower():
            line = line.strip()
            return f" (run.log: {line[:100]}{'...' if len(line) > 100 else ''})"
    return ""


def read_deck(path):
    """Corner sections, temperature, supply, seed and parameters from the header of a run deck."""
    deck = {"sections": {}, "params": {}}
    for line in Path(path).read_text(errors="replace").splitlines():
        lib = LIB_LINE.match(line)
        if lib:
            deck["sections"].setdefault(GROUPS[lib.group(1).lower()], set()).add(lib.group(2))
        elif line.startswith(".temp"):
            deck["temp"] = spice_number(line.split()[1])
        elif line.startswith(".option") and "seed=" in line:
            deck["seed"] = int(re.search(r"seed=(\d+)", line).group(1))
        elif re.fullmatch(r"\.param\s+\w+=\S+\s*", line):
            name, _, value = line.split(None, 1)[1].strip().partition("=")
            deck["params"][name] = value
    return deck


# Configuration and limits

def load_config(path, seen=()):
    """Spec rows and corners of a configuration and of everything it includes."""
    path = Path(path)
    if path in seen:
        raise RecordError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error

    specs, corners = [], {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_specs, more_corners = load_config(name, seen + (path,))
        specs += more_specs
        corners.update(more_corners)
    specs += data.get("spec", [])
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    return specs, corners


def limits_of(specs):
    """The bar on each figure, from the rows that hold everywhere where there are any.

    A figure judged only by rows with their own corners keeps those corners in
    its limit, so that the record can say the limit is not stated elsewhere.
    Stretch rows gate nothing and are left out.
    """
    limits = {}
    for spec in sorted(specs, key=lambda spec: bool(spec.get("corners"))):
        if spec.get("stretch"):
            continue
        corners = tuple(spec.get("corners", ()))
        limit = limits.setdefault(spec["figure"], Limit(corners=corners))
        if limit.corners != corners:
            continue
        if "min" in spec:
            limit.low = spec["min"] if limit.low is None else max(limit.low, spec["min"])
        if "max" in spec:
            limit.high = spec["max"] if limit.high is None else min(limit.high, spec["max"])
    return limits


# Judging

def worst(entries, limit, worst_is="low"):
    """The (label, value) pair nearest to failing, or the extreme one where there is no limit.

    The first of equal values wins, so that the order of the runs decides ties.
    """
    entries = [(label, value) for label, value in entries if value is not None]
    if not entries:
        return None
    margin = limit.margin(entries[0][1]) if limit else None
    if margin is None:
        sign = 1 if worst_is == "low" else -1
        return min(entries, key=lambda entry: sign * entry[1])
    return min(entries, key=lambda entry: limit.margin(entry[1]))


def applies(limit, label):
    """A limit stated at some corners only is not judged at a point of another name."""
    return limit is not None and (not limit.corners or label in limit.corners)


def missed(value, limit):
    if value is None or limit is None:
        return False
    margin = limit.margin(value)
    return margin is not None and margin < 0


def failures(points, figures, limits):
    """Every missing value and every missed limit, in run order."""
    lines = []
    for point in points:
        lines += [f"{point.label}: {problem}" for problem in point.problems]
        for figure in figures:
            value = point.values.get((figure.bench, figure.name))
            limit = figure.limit(limits)
            if applies(limit, point.label) and missed(value, limit):
                lines.append(f"{point.label}: {figure.label} is "
                             f"{f'{figure_number(figure, value)} {figure.unit}'.rstrip()} "
                             f"against a limit of {limit.text()}")
    return lines


# Writing

def table(header, rows):
    """A reStructuredText simple table."""
    rows = [[str(cell) if str(cell) else "-" for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(),
             rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def number(value, digits=4):
    return "no value" if value is None else f"{value:.{digits}g}"


def figure_number(figure, value):
    """Decibels and milliwatts to 0.01, volts and mu to 0.001."""
    if value is None:
        return "no value"
    return f"{value:.2f}" if figure.unit not in ("", "V") else f"{value:.3f}"


def circuit_state():
    """Short commit and the tracked files that differ from it.

    The records themselves are left out, because a target that runs after
    another would otherwise report the first one's fresh record as a change.
    """
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                  ".", ":!doc/records"],
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git cannot name the commit: {error}") from error
    return commit, [line[3:] for line in changed if line.strip()]


def duration(seconds):
    minutes, seconds = divmod(int(seconds), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def committed_between(first, last):
    """The files that commits between first and last touched, as a sentence."""
    if first == last:
        return ""
    result = subprocess.run(["git", "diff", "--name-only", first, last], capture_output=True,
                            text=True)
    if result.returncode:
        return f" The files changed from {first} to {last} could not be listed."
    return f" From {first} to {last}, commits changed " + ", ".join(result.stdout.split()) + "."


def state_text(commit, changed):
    if changed:
        return f"commit {commit}, with uncommitted changes to " + ", ".join(changed)
    return f"commit {commit}, with a clean working tree"


def netlists(runs):
    """How signoff netlisted each cell, from the heads of the netlists it wrote."""
    found = []
    for path in sorted((Path(runs) / "netlists").glob("*.spice")):
        cell, _, kind = path.name.removesuffix(".spice").partition(".")
        head = path.read_text(errors="replace").split("\n", 1)[0]
        if kind:
            found.append(f"{cell} ({kind})")
        elif head.startswith(f"* {cell}, "):
            found.append(f"{cell} ({head[len(cell) + 4:].strip()})")
        else:
            found.append(cell)
    if not found:
        return "signoff left no netlists."
    return "The cells were simulated from these netlists: " + ", ".join(found) + "."


def state_sentence(before):
    """Where the circuit stood, from the state taken ahead of the runs and the state now."""
    after = state_text(*circuit_state())
    if not before:
        return f"The record was written at {after}."
    then = state_text(before.split()[0], before.split()[1:])
    text = f"The circuit was that of {then}."
    if then != after:
        text += (f" It changed while the benches ran, so the results may mix the two, "
                 f"and the record was written at {after}.")
        text += committed_between(before.split()[0], circuit_state()[0])
    return text


def outcome_sentence(status):
    if status:
        return (f"signoff sim exited with status {status}, which it does when a row "
                "is missed or a run fails.")
    return "signoff sim exited with status 0."


def make_words(target, arguments):
    """The make command that wrote a record, naming BAND only away from the low band."""
    rf_band = getattr(arguments, "band", band.LB)
    return target if rf_band is band.LB else f"{target} BAND={rf_band.name}"


BAND_WORDS = {"lb": "low band", "hb": "high band"}


def band_title(title, arguments):
    rf_band = getattr(arguments, "band", band.LB)
    return title if rf_band is band.LB else f"{title}, {BAND_WORDS[rf_band.name]}"


def generated(make, target):
    return [f"Generated by ``make {make}`` through ``python3 -m dervish.records {target}``.",
            "Edits are lost when the target runs again.", ""]


def preamble(title, target, arguments, summary, make=None):
    title = band_title(title, arguments)
    return "\n".join([
        title, "=" * len(title), "",
        *generated(make or make_words(target, arguments), target),
        summary, state_sentence(arguments.before), netlists(arguments.runs),
        f"The runs took {duration(arguments.seconds)}. {outcome_sentence(arguments.status)}", "",
        "The command was::", "", "    " + arguments.command, ""])


def failure_section(lines, clean):
    text = ["Failures", "--------", ""]
    if lines:
        text += [f"- {line}" for line in lines]
    else:
        text.append(clean)
    return text + [""]


def worst_rows(points, figures, limits):
    rows = []
    for figure in figures:
        limit = figure.limit(limits)
        entries = [(point, point.values.get((figure.bench, figure.name))) for point in points]
        pick = worst(entries, limit, figure.worst_is)
        absent = sum(value is None for _, value in entries)
        if pick is None:
            value, where = None, "no run gave a value"
        else:
            point, value = pick
            where = point.label
            if figure.frequency:
                where += f" at {number(point.values.get((figure.bench, figure.frequency)), 3)} GHz"
        if limit and pick is not None and not applies(limit, pick[0].label):
            status = "not judged here"
        else:
            status = "missed" if missed(value, limit) else "met" if limit else "no limit"
        if absent:
            status = f"{absent} without a value" if value is None else \
                f"{status}, {absent} without a value"
        rows.append([figure.label, figure.unit, limit.text() if limit else "none",
                     figure_number(figure, value), where, status])
    return rows


WORST_HEADER = ["Figure", "Unit", "Limit", "Worst", "Where", "Status"]


# Targets

def runs_folder(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RecordError(f"{folder} holds no signoff runs (no spec folder)")
    return spec


def deck_problems(bench, deck, corner):
    """Where a run deck's sections, temperature or supply differ from its corner."""
    problems = []
    expected = {"mos": f"mos_{corner['process']}"}
    for group in ("res", "cap", "hbt"):
        expected[group] = f"{group}_{corner.get(group, 'typ')}"
    for group, section in expected.items():
        if deck["sections"].get(group) != {section}:
            found = ", ".join(sorted(deck["sections"].get(group, []))) or "nothing"
            problems.append(f"{bench} deck carries {found}, not {section}")
    if deck.get("temp") != corner["temp"]:
        problems.append(f"{bench} deck runs at {deck.get('temp')} C")
    if deck["params"].get("vdd") is None or \
            not math.isclose(spice_number(deck["params"]["vdd"]), corner["vdd"]):
        problems.append(f"{bench} deck has vdd {deck['params'].get('vdd')}")
    return problems


def corner_points(spec, crossings, corners, figures=CORNER_FIGURES):
    """One point per corner, each bench's run deck checked against the corner."""
    points = []
    for name in crossings:
        if name not in corners:
            raise RecordError(f"the configuration has no corner {name}")
        point = Point(name)
        for bench in dict.fromkeys(figure.bench for figure in figures):
            folder = spec / bench / name
            if not (folder / "run.sp").is_file():
                point.problems.append(f"{bench} left no run deck")
                continue
            deck = read_deck(folder / "run.sp")
            point.problems += deck_problems(bench, deck, corners[name])
            if bench == figures[0].bench:
                point.deck = deck
            take_figures(point, folder, [figure for figure in figures if figure.bench == bench])
        points.append(point)
    return points


def headroom_points(spec, crossings, corners):
    """One point per crossing from the headroom bench, with the device behind each worst figure."""
    points = []
    for name in crossings:
        if name not in corners:
            raise RecordError(f"the configuration has no corner {name}")
        point = Point(name)
        folder = spec / "headroom" / name
        if not (folder / "header.spice").is_file():
            point.problems.append("headroom left no run header")
            points.append(point)
            continue
        point.deck = read_deck(folder / "header.spice")
        point.problems += deck_problems("headroom", point.deck, corners[name])
        take_figures(point, folder, HEADROOM_FIGURES, "command.log")
        log = folder / "command.log"
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = WORST_DEVICE_LINE.match(line)
                if match:
                    point.devices[match.group(1)] = match.group(2)
                elif line.startswith("headroom: error:"):
                    point.problems.append(f"headroom: {line.partition('error:')[2].strip()}")
        points.append(point)
    return points


def headroom_limits(limits):
    """The headroom rows' limits, judged at any crossing, and the corners the rows name."""
    judged, stated = {}, []
    for figure in HEADROOM_FIGURES:
        limit = figure.limit(limits)
        if limit is None:
            raise RecordError(f"the configuration has no row on {figure.bench}.{figure.name}")
        judged[f"{figure.bench}.{figure.name}"] = replace(limit, corners=())
        stated += [corner for corner in limit.corners if corner not in stated]
    return judged, stated


def headroom_section(points, limits, stated, arguments, corners):
    crossings = [f"{point.label} ({corner_text(corners[point.label])})" for point in points]
    about = [f"The headroom bench ran at {spoken(crossings)} in a run of its own."]
    if stated:
        about.append(f"Its rows are stated at {spoken(stated)} only, and the plan asks for the "
                     f"bench at {'this crossing' if len(points) == 1 else 'these crossings'} as "
                     "well (dervish-rx architecture, \"Both bands at a fifth corner, then the "
                     "high band drawn\"), so each figure is judged here against its row's limit.")
    about += [netlists(arguments.headroom_runs), outcome_sentence(arguments.headroom_status)]

    rows, verdicts = [], []
    for point in points:
        for figure in HEADROOM_FIGURES:
            value = point.values.get((figure.bench, figure.name))
            limit = figure.limit(limits)
            status = "no value" if value is None else "missed" if missed(value, limit) else "met"
            rows.append([point.label, figure.label, f"{limit.text()} {figure.unit}",
                         figure_number(figure, value), point.devices.get(figure.name, ""), status])
            if status == "missed":
                verdicts.append(f"At {point.label} the {figure.label[0].lower()}{figure.label[1:]} "
                                f"is {figure_number(figure, value)} V, which misses its limit by "
                                f"{-limit.margin(value):.3f} V.")
    if not verdicts and not any(point.problems for point in points):
        verdicts.append("Every headroom and stress figure meets its limit.")
    elif not verdicts:
        verdicts.append("Every figure that the bench gave meets its limit, and some gave no value "
                        "(see Failures).")

    text = ["Headroom and stress", "-------------------", "", " ".join(about), "",
            "The command was::", "", "    " + arguments.headroom_command, "",
            " ".join(verdicts), "",
            "The device named is the one that sets each figure:", "",
            table(["Crossing", "Figure", "Limit", "Value (V)", "Device", "Status"], rows), ""]
    return text


def corners_record(arguments):
    spec = runs_folder(arguments.runs)
    specs, corners = load_config(arguments.config)
    limits = limits_of(specs)
    crossings = arguments.corners.split(",")
    figures = [figure.on(arguments.band) for figure in CORNER_FIGURES]
    points = corner_points(spec, crossings, corners, figures)
    stress_limits, stated = headroom_limits(limits)
    headroom = headroom_points(runs_folder(arguments.headroom_runs),
                               arguments.headroom.split(","), corners)

    summary = ("The sparams, noise, function and powerdown benches ran once at each crossing of the "
               "specification's process, temperature and supply ranges that is not a corner "
               "of the configuration, and the headroom bench at "
               f"{spoken(arguments.headroom.split(','))}.")
    text = [preamble("Crossings of the specification's ranges", "corners", arguments, summary)]

    # crossings as the decks ran them
    rows = []
    for point in points:
        deck = point.deck
        if deck is None:
            rows.append([point.label, "no deck", "", "", "", "", ""])
            continue
        sections = [", ".join(sorted(deck["sections"].get(group, []))) or "none"
                    for group in ("mos", "res", "cap", "hbt")]
        rows.append([point.label, *sections, f"{deck.get('temp', 'none'):g}",
                     deck["params"].get("vdd", "none")])
    text += ["Crossings", "---------", "",
             "The kit's sections, temperature and supply, as read from the sparams run deck:", "",
             table(["Crossing", "MOS", "Resistors", "Capacitors", "HBT", "Temp (C)", "VDD (V)"],
                   rows), ""]

    text += ["Worst cases", "-----------", "",
             "Each figure's worst crossing is the one nearest to its limit:", "",
             table(WORST_HEADER, worst_rows(points, figures, limits)), ""]

    header = ["Crossing"] + [f"{figure.short} ({figure.unit})" if figure.unit else figure.short
                             for figure in figures]
    rows = [[point.label] + [figure_number(figure, point.values.get((figure.bench, figure.name)))
                             for figure in figures] for point in points]
    text += ["Values", "------", "", table(header, rows), ""]

    text += headroom_section(headroom, stress_limits, stated, arguments, corners)

    lines = failures(points, figures, limits) + failures(headroom, HEADROOM_FIGURES, stress_limits)
    text += failure_section(lines, "Every crossing gave every value and met every limit.")
    return "\n".join(text), points + headroom


def mc_record(arguments):
    spec = runs_folder(arguments.runs)
    specs, _ = load_config(arguments.config)
    limits = limits_of(specs)
    figures = [figure.on(arguments.band) for figure in MC_FIGURES]

    nominal = Point(f"{arguments.corner} without mismatch")
    take_figures(nominal, spec / "sparams" / arguments.corner, figures)

    points = []
    for sample in range(1, arguments.samples + 1):
        folder = spec / "sparams" / f"{arguments.corner}_sample_{sample}"
        point = Point(f"sample {sample}")
        if not (folder / "run.sp").is_file():
            point.problems.append("no run deck")
        else:
            deck = read_deck(folder / "run.sp")
            if "seed" in deck:
                point.label = f"seed {deck['seed']}"
            else:
                point.problems.append("run deck sets no seed")
            plain = [section for sections in deck["sections"].values() for section in sections
                     if not section.endswith("_mismatch")]
            if plain or not deck["sections"]:
                point.problems.append("run deck carries no mismatch sections")
            take_figures(point, folder, figures)
        points.append(point)

    summary = (f"The sparams bench ran {arguments.samples} mismatch samples with fixed seeds at "
               f"{arguments.corner}, and once without mismatch for reference.")
    text = [preamble(f"Mismatch at {arguments.corner}", "mc", arguments, summary)]

    text += ["Worst cases", "-----------", "",
             "Each figure's worst seed is the one nearest to its limit:", "",
             table(WORST_HEADER, worst_rows(points, figures, limits)), ""]

    rows = []
    for figure in figures:
        values = [point.values[(figure.bench, figure.name)] for point in points
                  if (figure.bench, figure.name) in point.values]
        spread = statistics.stdev(values) if len(values) > 1 else None
        rows.append([figure.label, figure.unit,
                     figure_number(figure, nominal.values.get((figure.bench, figure.name))),
                     figure_number(figure, statistics.fmean(values) if values else None),
                     number(spread, 3), figure_number(figure, min(values) if values else None),
                     figure_number(figure, max(values) if values else None), len(values)])
    text += ["Spread", "------", "",
             table(["Figure", "Unit", "Nominal", "Mean", "Sigma", "Least", "Greatest", "Samples"],
                   rows), ""]

    lines = failures([nominal] + points, figures, limits)
    text += failure_section(lines, "Every sample gave every value and met every limit.")
    return "\n".join(text), [nominal] + points


def lead_text(leads, names=LEADS):
    return ", ".join(f"{name} {value * 1e9:g} nH" for name, value in zip(names, leads))


def package_points(spec, vdd_leads, vss_leads, vss_rf_leads):
    found = {}
    for deck_path in sorted((spec / "package").glob("*/run.sp")):
        params = read_deck(deck_path)["params"]
        try:
            leads = tuple(spice_number(params[name]) for name in LEADS)
        except (KeyError, ValueError):
            continue
        found[leads] = deck_path.parent

    points = []
    for leads in itertools.product(vdd_leads, vss_leads, vss_rf_leads):
        point = Point(lead_text(leads), leads=leads)
        folder = next((path for key, path in found.items()
                       if all(math.isclose(a, b, abs_tol=1e-16) for a, b in zip(key, leads))),
                      None)
        if folder is None:
            point.problems.append("no run at this lead set")
        else:
            take_figures(point, folder, PACKAGE_FIGURES + [PACKAGE_STEP])
        points.append(point)
    return points


def step_of(point):
    return point.values.get((PACKAGE_STEP.bench, PACKAGE_STEP.name))


def step_section(points, rf_band=band.LB):
    """The gain step against the run with ideal leads, and a problem where no such run is swept."""
    ideal = next((point for point in points if not any(point.leads)), None)
    reference = step_of(ideal) if ideal else None
    stepped = [(point, step_of(point)) for point in points if step_of(point) is not None]
    problems = []

    # reference
    if ideal is None:
        problem = Point("ideal leads")
        problem.problems.append("the lead lists give no set with every lead at 0 nH, so the "
                                "gain step has no reference")
        problems.append(problem)
        facts = ["The sweep has no run with every lead at 0 nH, so the step has no reference."]
    elif reference is None:
        facts = ["The run with every lead at 0 nH gave no gain step (see Failures), so the step "
                 "has no reference."]
    else:
        facts = [f"With ideal leads, that is every lead at 0 nH with the bench's own lead "
                 f"resistances, the step is {reference:.2f} dB."]

    # spread
    if stepped:
        least = min(stepped, key=lambda entry: entry[1])
        greatest = max(stepped, key=lambda entry: entry[1])
        facts.append(f"Over the lead sets it runs from {least[1]:.2f} dB ({least[0].label}) to "
                     f"{greatest[1]:.2f} dB ({greatest[0].label}).")
    if len(stepped) < len(points):
        facts.append(f"{len(points) - len(stepped)} of {len(points)} lead sets gave no step.")
    paragraphs = [" ".join(facts)]

    # aim
    if reference is not None:
        point, step = max(stepped, key=lambda entry: abs(entry[1] - reference))
        difference = step - reference
        aim = [f"The largest difference from the step with ideal leads is {difference:+.2f} dB, "
               f"at {point.label}.",
               f'The plan (dervish-rx architecture, "A packageable part") aims for a step '
               f"through the package within {STEP_AIM_DB:g} dB of the step with ideal leads. "
               "It is an aim for the gain step, not a row of the specification."]
        if rf_band is not band.LB:
            aim.append("The high band's plan carries the low band's package rows over and does "
                       "not restate the aim, so it is applied here as it stands.")
        if abs(difference) <= STEP_AIM_DB:
            aim.append(f"The sweep meets the aim, with {STEP_AIM_DB - abs(difference):.2f} dB "
                       "in hand.")
        else:
            aim.append(f"The sweep misses the aim by {abs(difference) - STEP_AIM_DB:.2f} dB.")
        paragraphs.append(" ".join(aim))

    # least and greatest at each VDD lead
    rows = []
    for vdd in dict.fromkeys(point.leads[0] for point in points):
        entries = [entry for entry in stepped if entry[0].leads[0] == vdd]
        if not entries:
            rows.append([f"{vdd * 1e9:g}", "no value", "", "no value", ""])
            continue
        low = min(entries, key=lambda entry: entry[1])
        high = max(entries, key=lambda entry: entry[1])
        rows.append([f"{vdd * 1e9:g}",
                     f"{low[1]:.2f}", lead_text(low[0].leads[1:], LEADS[1:]),
                     f"{high[1]:.2f}", lead_text(high[0].leads[1:], LEADS[1:])])

    text = ["Gain step through the package", "-----------------------------", ""]
    for paragraph in paragraphs:
        text += [paragraph, ""]
    text += ["At each VDD lead, over the ground leads:", "",
             table(["lvdd (nH)", "Least (dB)", "Where", "Greatest (dB)", "Where"], rows), ""]
    return "\n".join(text), problems


def package_record(arguments):
    spec = runs_folder(arguments.runs)
    specs, _ = load_config(arguments.config)
    limits = limits_of(specs)
    leads = [[spice_number(text) for text in values.split(",")]
             for values in (arguments.lvdd, arguments.lvss, arguments.lvss_rf)]
    points = package_points(spec, *leads)

    borrowed = [f"``{figure.name}``" for figure in PACKAGE_FIGURES
                if f"{figure.bench}.{figure.name}" not in limits]
    summary = (f"The package bench ran at {arguments.corner} for every set of VDD, VSS and "
               "VSS_RF lead inductance below, with the lead resistances as in the bench.")
    if borrowed:
        summary += (" Figures without a package row (" + ", ".join(borrowed) + ") are judged "
                    "by the sparams row of the same figure.")
    text = [preamble(f"Package leads at {arguments.corner}", "package", arguments, summary)]

    text += ["Worst cases", "-----------", "",
             "Each figure's worst lead set is the one nearest to its limit:", "",
             table(WORST_HEADER, worst_rows(points, PACKAGE_FIGURES, limits)), ""]

    step_text, unreferenced = step_section(points, arguments.band)
    text.append(step_text)

    rows = []
    for point in points:
        row = [f"{lead * 1e9:g}" for lead in point.leads]
        for figure in PACKAGE_FIGURES + [PACKAGE_STEP]:
            value = point.values.get((figure.bench, figure.name))
            cell = figure_number(figure, value)
            if figure.frequency and value is not None:
                cell += f" ({number(point.values.get((figure.bench, figure.frequency)), 3)})"
            row.append(cell)
        lost = point.problems or failures([point], PACKAGE_FIGURES, limits)
        row.append("fails" if lost else "met")
        rows.append(row)
    text += ["Sweep", "-----", "",
             "Frequencies in GHz are given in parentheses.", "",
             table(["lvdd (nH)", "lvss (nH)", "lvss_rf (nH)", "mu hi", "mu lo", "S11 hi (dB)",
                    "S11 lo (dB)", "S21 hi (dB)", "Step (dB)", "Status"], rows), ""]

    lines = failures(points + unreferenced, PACKAGE_FIGURES, limits)
    text += failure_section(lines, "Every lead set gave every value and met every limit.")
    return "\n".join(text), points + unreferenced


RANGE_WORDS = {"hi": "high", "lo": "low"}
HIGH_PIN = {"hi": 1, "lo": 0}


def spoken(items):
    """Items joined as in a sentence (a, b and c)."""
    items = list(items)
    return " and ".join(filter(None, [", ".join(items[:-1]), items[-1]])) if items else ""


def corner_text(corner):
    sections = [f"mos_{corner['process']}"] + [f"{group}_{corner.get(group, 'typ')}"
                                                for group in ("res", "cap", "hbt")]
    return f"{spoken(sections)} at {corner['vdd']:g} V and {corner['temp']:g} C"


def param_is(deck, name, value):
    try:
        return math.isclose(spice_number(deck["params"][name]), value, rel_tol=1e-9, abs_tol=1e-12)
    except (KeyError, ValueError):
        return False


# P1dB sweeps

SWEEP_LINE = re.compile(r"^#\s*pin\s+(\S+)\s+dBm\s+gain\s+(\S+)\s+dB\s*$")
TONE_LINE = re.compile(r"^#\s*tone\s+(\S+)\s+GHz\s*$")

# The p1db row is judged on the configuration's own bench, whose deck runs at
# the band's centre in low gain, so only a sweep at both is held to it.
P1DB_ROW_MODE = "lo"


@dataclass
class Sweep:
    corner: str
    freq: float
    point: Point
    pairs: list = field(default_factory=list)


def take_sweep(sweep, folder):
    """Gain at each input power, the tone the post read and any complaint of the post."""
    point = sweep.point
    log = folder / "post.log"
    if not log.is_file():
        point.problems.append(f"no post.log in {folder}{first_error(folder / 'run.log')}")
        return
    lines = log.read_text(errors="replace").splitlines()
    tones = [match.group(1) for match in map(TONE_LINE.match, lines) if match]
    if not tones:
        point.problems.append("the post named no tone frequency")
    else:
        try:
            tone = float(tones[0]) * 1e9
        except ValueError:
            tone = math.nan
        if not math.isclose(tone, sweep.freq, rel_tol=1e-6):
            point.problems.append(f"the post read the tone at {tones[0]} GHz, not at "
                                  f"{sweep.freq / 1e9:g} GHz")
    for match in filter(None, map(SWEEP_LINE.match, lines)):
        try:
            sweep.pairs.append((float(match.group(1)), float(match.group(2))))
        except ValueError:
            point.problems.append(f"the post printed {match.group(0)!r}")
    if not sweep.pairs:
        point.problems.append("the post printed no gain at any input power")
    point.problems += [f"post: {line.partition(':')[2].strip()}" for line in lines
                       if line.startswith("dervish.p1db:")]


def p1db_sweeps(spec, bench, wanted, corners, frequencies, mode, figures):
    decks = [(path.parent, read_deck(path)) for path in sorted((spec / bench).glob("*/run.sp"))]
    sweeps = []
    for name in wanted:
        if name not in corners:
            raise RecordError(f"the configuration has no corner {name}")
        for freq in frequencies:
            sweep = Sweep(name, freq, Point(f"{name} at {freq / 1e9:g} GHz"))
            found = [(folder, deck) for folder, deck in decks
                     if (folder.name == name or folder.name.startswith(f"{name}_"))
                     and param_is(deck, "freq", freq) and param_is(deck, "high", HIGH_PIN[mode])]
            # a longer corner name can start with this one (ss_cold_bcs), so a
            # deck of this very corner is taken first
            found.sort(key=lambda entry: bool(deck_problems(bench, entry[1], corners[name])))
            if not found:
                sweep.point.problems.append(f"no {bench} run at this corner and tone in "
                                            f"{RANGE_WORDS[mode]} gain")
            else:
                folder, deck = found[0]
                sweep.point.deck = deck
                sweep.point.problems += deck_problems(bench, deck, corners[name])
                take_sweep(sweep, folder)
                take_figures(sweep.point, folder, figures)
            sweeps.append(sweep)
    return sweeps


def p1db_text(sweep, arguments, corners, limit, count):
    rf_band, mode = arguments.band, arguments.mode
    point = sweep.point
    ip1db = point.values.get((arguments.bench, "ip1db_dbm"))
    small = point.values.get((arguments.bench, "gain_small_db"))
    frequencies = spoken(f"{spice_number(text) / 1e9:g}" for text in arguments.freqs.split(","))

    summary = (f"The {arguments.bench} bench ran a tone at {sweep.freq / 1e9:g} GHz in "
               f"{RANGE_WORDS[mode]} gain at {sweep.corner} ({corner_text(corners[sweep.corner])}), "
               "one transient for each available input power, and its post read the gain of "
               f"each from the tone at the output. The command ran {count} sweeps, at "
               f"{spoken(arguments.corners.split(','))}, each at {frequencies} GHz, and each "
               "sweep has a record of its own.")
    title = f"P1dB sweep at {sweep.corner}, {RANGE_WORDS[mode]} gain, {sweep.freq / 1e9:g} GHz"
    text = [preamble(title, "p1db", arguments, summary,
                     make=f"{make_words('p1db-records', arguments)} MODE={mode}")]

    if ip1db is None:
        result = ["The sweep gave no input P1dB (see Failures)."]
    else:
        gain = "no value" if small is None else f"{small:.2f} dB"
        result = [f"The input P1dB is {ip1db:.2f} dBm and the small-signal gain {gain}."]
    if limit is None:
        result.append(f"The p1db row is judged at {rf_band.centre / 1e9:g} GHz in low gain "
                      "only, so this sweep is a record and is not judged.")
    else:
        result.append(f"The p1db row asks for {limit.text()} dBm here.")
        if ip1db is not None:
            margin = limit.margin(ip1db)
            result.append(f"The sweep meets it with {margin:.2f} dB in hand." if margin >= 0 else
                          f"The sweep misses it by {-margin:.2f} dB.")
    text += ["Result", "------", "", " ".join(result), ""]

    if sweep.pairs:
        reference = sweep.pairs[0][1]
        rows = [[f"{power:.1f}", f"{gain:.2f}", f"{reference - gain:.2f}"]
                for power, gain in sweep.pairs]
        text += ["Sweep", "-----", "",
                 "Available input power, gain, and compression against the gain at the lowest "
                 "power, as the post printed them:", "",
                 table(["Input (dBm)", "Gain (dB)", "Compression (dB)"], rows), ""]

    figures = [Figure(arguments.bench, "ip1db_dbm", "Input P1dB", "dBm", rows_of="p1db")]
    limits = {} if limit is None else {"p1db.ip1db_dbm": limit}
    lines = failures([point], figures, limits)
    text += failure_section(lines, "The sweep gave every value and met every limit that applies.")
    return "\n".join(text)


def p1db_records(arguments):
    if arguments.mode not in HIGH_PIN:
        raise RecordError(f"the gain range must be hi or lo, not {arguments.mode!r}")
    spec = runs_folder(arguments.runs)
    specs, corners = load_config(arguments.config)
    row = limits_of(specs).get("p1db.ip1db_dbm")
    frequencies = [spice_number(text) for text in arguments.freqs.split(",")]
    figures = [Figure(arguments.bench, "ip1db_dbm", "Input P1dB", "dBm"),
               Figure(arguments.bench, "gain_small_db", "Small-signal gain", "dB")]
    sweeps = p1db_sweeps(spec, arguments.bench, arguments.corners.split(","), corners,
                         frequencies, arguments.mode, figures)

    records = {}
    for sweep in sweeps:
        judged = (row is not None and arguments.mode == P1DB_ROW_MODE
                  and math.isclose(sweep.freq, arguments.band.centre)
                  and (not row.corners or sweep.corner in row.corners))
        limit = replace(row, corners=()) if judged else None
        name = f"p1db_{sweep.corner}_{arguments.mode}_{sweep.freq / 1e9:g}g.rst"
        records[Path(arguments.records) / name] = p1db_text(sweep, arguments, corners, limit,
                                                           len(sweeps))
    return records, [sweep.point for sweep in sweeps]


# Gain at the WLAN channels

OUT_OF_BAND_REFERENCE = Figure("sparams", "s21_hi_min_db", "S21 least in band, high gain", "dB",
                               "s21_hi_min_ghz")
OUT_OF_BAND_FIGURES = [Figure("sparams", f"s21_{mode}_{name}_db",
                              f"S21 at {frequency / 1e9:g} GHz, {RANGE_WORDS[mode]} gain", "dB")
                       for mode in RANGE_WORDS for name, frequency in band.INTERFERERS.items()]


def by_band(values, option):
    """BAND=VALUE options as a dict, in the order given."""
    found = {}
    for value in values:
        name, equals, rest = value.partition("=")
        if not equals or name not in band.BANDS:
            raise RecordError(f"--{option} takes BAND=VALUE with BAND one of "
                              f"{', '.join(band.BANDS)}, not {value!r}")
        found[name] = rest
    return found


def band_heading(rf_band):
    return (f"{BAND_WORDS[rf_band.name].capitalize()}, {rf_band.low / 1e9:.1f} to "
            f"{rf_band.high / 1e9:.1f} GHz")


def attenuation(point, figure):
    reference = point.values.get((OUT_OF_BAND_REFERENCE.bench, OUT_OF_BAND_REFERENCE.name))
    value = point.values.get((figure.bench, figure.name))
    return None if reference is None or value is None else reference - value


def out_of_band_record(arguments):
    runs = by_band(arguments.runs, "runs")
    configs = by_band(arguments.config, "config")
    commands = by_band(arguments.command, "command")
    statuses = {name: int(value) for name, value in by_band(arguments.status, "status").items()}
    for name in runs:
        if name not in configs or name not in commands:
            raise RecordError(f"band {name} needs its --config and --command as well as --runs")
    wanted = arguments.corners.split(",")
    figures = [OUT_OF_BAND_REFERENCE] + OUT_OF_BAND_FIGURES
    channels = [figure.label.removeprefix("S21 at ") for figure in OUT_OF_BAND_FIGURES]

    title = "Gain outside the bands"
    text = [title, "=" * len(title), "", *generated("out-of-band", "out-of-band"),
            f"Each band's sparams bench ran at {spoken(wanted)} as ``make sparams`` runs it, "
            "on the netlists named in the band's section. The WLAN channels at 2.45 and 5.5 GHz reach the amplifier through the antenna "
            "filter, and the plan records how much less gain they get than the band "
            '(dervish-rx architecture, "The high band"). Neither figure is a row.',
            "The attenuation of a channel is the least S21 over the band in high gain less S21 "
            "at the channel in the range named, so a positive value means that the channel gets "
            "less gain than any frequency of the band does in high gain.",
            state_sentence(arguments.before), f"The runs took {duration(arguments.seconds)}.", ""]

    every = []
    least = []
    for name, folder in runs.items():
        rf_band = band.named(name)
        spec = runs_folder(folder)
        _, corners = load_config(configs[name])
        points = corner_points(spec, wanted, corners, figures)
        for point in points:
            point.label = f"{BAND_WORDS[name]} at {point.label}"
        every += points

        rows = []
        for corner, point in zip(wanted, points):
            reference = point.values.get((OUT_OF_BAND_REFERENCE.bench, OUT_OF_BAND_REFERENCE.name))
            at = point.values.get((OUT_OF_BAND_REFERENCE.bench, OUT_OF_BAND_REFERENCE.frequency))
            rows.append([corner, figure_number(OUT_OF_BAND_REFERENCE, reference), number(at, 3)]
                        + [figure_number(figure, point.values.get((figure.bench, figure.name)))
                           for figure in OUT_OF_BAND_FIGURES])
        simulated = table(["Corner", "Least in band (dB)", "At (GHz)"]
                          + [f"{channel} (dB)" for channel in channels], rows)
        rows = [[corner] + [figure_number(figure, attenuation(point, figure))
                            for figure in OUT_OF_BAND_FIGURES]
                for corner, point in zip(wanted, points)]
        attenuated = table(["Corner"] + [f"{channel} (dB)" for channel in channels], rows)

        for figure, channel in zip(OUT_OF_BAND_FIGURES, channels):
            entries = [(corner, attenuation(point, figure)) for corner, point in zip(wanted, points)]
            pick = worst(entries, None, "low")
            frequency, _, gain_range = channel.partition(", ")
            least.append([BAND_WORDS[name].capitalize(), frequency, gain_range,
                          figure_number(figure, pick[1] if pick else None),
                          pick[0] if pick else "no corner gave a value"])

        heading = band_heading(rf_band)
        text += [heading, "-" * len(heading), "",
                 netlists(folder) + " " + outcome_sentence(statuses.get(name, 0)), "",
                 "The command was::", "", "    " + commands[name], "",
                 "S21 as simulated, with the least in-band S21 in high gain and its frequency:", "",
                 simulated, "", "Attenuation below the least in-band S21:", "", attenuated, ""]

    text += ["Least attenuation", "-----------------", "",
             "Each channel's least attenuation over the corners, in each band and range:", "",
             table(["Band", "Channel", "Range", "Least (dB)", "Corner"], least), ""]
    lines = failures(every, figures, {})
    text += failure_section(lines, "Every corner of both bands gave every value.")
    return "\n".join(text), every


def run_options(target, output=True):
    target.add_argument("--command", required=True, help="signoff sim command that was run")
    target.add_argument("--status", type=int, default=0, help="its exit status")
    target.add_argument("--seconds", type=float, default=0, help="its run time")
    target.add_argument("--before", help="output of the state command ahead of the run")
    if output:
        target.add_argument("--output", required=True, help="record to write")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.records")
    targets = parser.add_subparsers(dest="target", required=True)
    for name in ("corners", "mc", "package"):
        target = targets.add_parser(name)
        target.add_argument("runs", help="--out folder of the signoff sim run")
        target.add_argument("--config", default="signoff/dervish_rx.toml",
                            help="configuration holding the rows and corners")
        run_options(target)
        band.add_band_option(target)
        if name == "corners":
            target.add_argument("--corners", required=True, help="crossings, comma-separated")
            target.add_argument("--headroom", required=True,
                                help="crossings of the headroom run, comma-separated")
            target.add_argument("--headroom-runs", required=True,
                                help="--out folder of the headroom run")
            target.add_argument("--headroom-command", required=True,
                                help="signoff sim command of the headroom run")
            target.add_argument("--headroom-status", type=int, default=0, help="its exit status")
        else:
            target.add_argument("--corner", default="tt")
        if name == "mc":
            target.add_argument("--samples", type=int, required=True)
        if name == "package":
            target.add_argument("--lvdd", required=True, help="VDD lead values, comma-separated")
            target.add_argument("--lvss", required=True, help="VSS lead values, comma-separated")
            target.add_argument("--lvss-rf", required=True,
                                help="VSS_RF lead values, comma-separated")

    target = targets.add_parser("p1db", help="one record for each corner and tone of a sweep run")
    target.add_argument("runs", help="--out folder of the signoff sim run")
    target.add_argument("--config", required=True, help="configuration holding the bench")
    target.add_argument("--bench", required=True, help="bench that swept the tone")
    target.add_argument("--corners", required=True, help="corners, comma-separated")
    target.add_argument("--freqs", required=True, help="tone frequencies in Hz, comma-separated")
    target.add_argument("--mode", required=True, help="gain range, hi or lo")
    target.add_argument("--records", required=True, help="folder of the records")
    run_options(target, output=False)
    band.add_band_option(target)

    target = targets.add_parser("out-of-band", help="S21 at the WLAN channels for the bands")
    for option, meaning in (("runs", "--out folder of the band's signoff sim run"),
                            ("config", "the band's configuration"),
                            ("command", "the band's signoff sim command"),
                            ("status", "its exit status")):
        target.add_argument(f"--{option}", action="append", default=[], metavar="BAND=VALUE",
                            help=meaning)
    target.add_argument("--corners", required=True, help="corners, comma-separated")
    target.add_argument("--seconds", type=float, default=0, help="run time of both")
    target.add_argument("--before", help="output of the state command ahead of the runs")
    target.add_argument("--output", required=True, help="record to write")

    targets.add_parser("state", help="print the commit and the changed files, for --before")
    arguments = parser.parse_args(argv)

    if arguments.target == "state":
        try:
            commit, changed = circuit_state()
        except RecordError as error:
            print(f"records: {error}", file=sys.stderr)
            return 2
        print(" ".join([commit, *changed]))
        return 0

    writers = {"corners": corners_record, "mc": mc_record, "package": package_record,
               "out-of-band": out_of_band_record}
    try:
        if arguments.target == "p1db":
            records, points = p1db_records(arguments)
        else:
            text, points = writers[arguments.target](arguments)
            records = {Path(arguments.output): text}
    except (RecordError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 2
    for path, text in records.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text.rstrip("\n") + "\n")
        print(f"wrote {path}")

    # A missing value means a run failed, so the target fails too, after the
    # record has said where.
    broken = [f"{point.label}: {problem}" for point in points for problem in point.problems]
    for problem in broken:
        print(f"records: {problem}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
