"""Peak voltages of the human-body-model runs, and their record in doc/records/esd.rst."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dervish import band
from dervish.raw import RawError, read_plot
from dervish.records import (Figure, Point, RecordError, circuit_state, committed_between,
                             duration, netlists, read_deck, runs_folder, spice_number, state_text,
                             table, take_figures, worst)

BENCH = "hbm"
RAW = "hbm.raw"
CHARGE_V = 2000.0

# instances of each kit cell in circuits/esd.sp
ESD_CELLS = {"diodevdd_2kv": 5, "diodevss_2kv": 5, "nmoscl_2": 1}
STOPPED = re.compile(r"Timestep too small; time = (\S+?),.*?trouble with (\S+?)(?::|\s|$)")


@dataclass(frozen=True)
class Device:
    name: str
    label: str
    plus: str
    minus: str


@dataclass(frozen=True)
class Pin:
    number: int
    label: str
    node: str
    devices: tuple


def esd_pair(pin):
    return (Device("esd_up", "ESD diode to VDD (diodevdd_2kv)", pin, "vdd"),
            Device("esd_down", "ESD diode to VSS (diodevss_2kv)", pin, "vss"))


Q1_BE = Device("q1_be", "Q1 base to emitter, through Lg", "xdut.b1", "xdut.e1")

# pin numbers as benches/hbm.sp selects them
PINS = (
    Pin(1, "RF_IN", "rf_in", esd_pair("rf_in") + (
        Device("c_in", "C_in", "rf_in", "xdut.lg_a"),
        Q1_BE,
        Device("q1_bc", "Q1 base to collector", "xdut.b1", "xdut.xcore.xin_q1c"),
        Device("pair", "VSS_RF pair and tie, reached through Lm", "vss_rf", "vss"))),
    Pin(2, "RF_OUT", "rf_out", esd_pair("rf_out") + (
        Device("c_out", "C_out", "rf_out", "xdut.xcore.xbuf_e7"),
        Device("q7_be", "Q7 base to emitter", "xdut.xcore.xbuf_b7", "xdut.xcore.xbuf_e7"),
        Device("q7_ce", "Q7 collector to emitter", "vdd", "xdut.xcore.xbuf_e7"),
        Device("m8_ds", "M8 drain to source (sg13_lv)", "xdut.xcore.xbuf_e7", "vss"))),
    Pin(3, "HI", "hi", esd_pair("hi") + (
        Device("inverter_p", "Range inverter PMOS gate to source", "hi", "vdd"),
        Device("inverter_n", "Range inverter NMOS gate to source (VL)", "hi", "xdut.xcore.vl"))),
    Pin(4, "IREF", "iref", esd_pair("iref") + (
        Device("rref", "Series resistor Rref", "iref", "xdut.xcore.xbias_ref"),
        Device("qw1", "Reference diode Qw1", "xdut.xcore.xbias_ref", "vss"),
        Device("qw2_be", "Widlar Qw2 base to emitter", "xdut.xcore.xbias_ref", "xdut.xcore.xbias_ew"))),
    Pin(5, "VSS_RF", "vss_rf", (
        Device("pair", "VSS_RF pair (diodevdd_2kv and diodevss_2kv) and 15 ohm tie", "vss_rf", "vss"),
        Q1_BE,
        Device("q1_ce", "Q1 collector to emitter", "xdut.xcore.xin_q1c", "xdut.e1"),
        Device("cb2", "Q2 base plate Cb2", "xdut.xcore.xin_b2", "vss_rf"),
        Device("cvb1", "Q1 bias plate Cvb1", "xdut.xcore.vb1", "vss_rf"),
        Device("plates", "Stage 1 supply plates", "xdut.vdd1", "vss_rf"))),
    Pin(6, "VDD", "vdd", (
        Device("clamp", "Clamp nmoscl_2 and supply plates", "vdd", "vss"),
        Device("rf_in_up", "RF_IN diode to VDD", "rf_in", "vdd"),
        Device("rf_out_up", "RF_OUT diode to VDD", "rf_out", "vdd"),
        Device("hi_up", "HI diode to VDD", "hi", "vdd"),
        Device("iref_up", "IREF diode to VDD", "iref", "vdd"),
        Device("en_up", "EN diode to VDD", "en", "vdd"),
        Device("q7_ce", "Q7 collector to emitter", "vdd", "xdut.xcore.xbuf_e7"),
        Device("m8_ds", "M8 drain to source (sg13_lv)", "xdut.xcore.xbuf_e7", "vss"))),
    Pin(7, "EN", "en", esd_pair("en") + (
        Device("inverter_p", "EN inverter PMOS gate to source (sg13_hv)", "en", "vdd"),
        Device("inverter_n", "EN inverter NMOS gate to source (sg13_hv)", "en", "vss"))),
)
PIN_BY_NUMBER = {pin.number: pin for pin in PINS}

SUMMARY_FIGURES = (Figure(BENCH, "pin_v", "Pin peak", "V"),
                   Figure(BENCH, "current_a", "Current peak", "A"),
                   Figure(BENCH, "rise_ns", "Rise, 10 to 90 %", "ns"))


def figures_of(pin):
    return SUMMARY_FIGURES + tuple(Figure(BENCH, f"{device.name}_v", device.label, "V")
                                   for device in pin.devices)


# Peaks of one run

def peak(values):
    """The sample of greatest magnitude, with its sign. The first of equal magnitudes wins."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("a waveform is empty or not finite")
    return float(values[np.argmax(np.abs(values))])


def rise_time(time, current):
    """10 to 90 % rise of the current's magnitude, up to its peak."""
    magnitude = np.abs(current)
    top = int(np.argmax(magnitude))
    if top == 0:
        raise ValueError("the current peaks at the first sample, so no rise can be read")
    edge = magnitude[:top + 1]
    times = []
    for fraction in (0.1, 0.9):
        level = fraction * magnitude[top]
        after = int(np.argmax(edge >= level))
        if after == 0:
            times.append(time[0])
            continue
        low, high = edge[after - 1], edge[after]
        times.append(np.interp(level, [low, high], [time[after - 1], time[after]]))
    return times[1] - times[0]


def hbm_figures(path, pin, charge):
    """Peak pin voltage, current, rise and the peak across each device the pin reaches."""
    plot = read_plot(path)
    time = plot["time"].real
    current = plot["i(vzap)"].real
    top = peak(current)
    if top == 0 or math.copysign(1, top) != math.copysign(1, charge):
        raise ValueError(f"{path}: the current peaks at {top:g} A for a {charge:g} V charge")
    if abs(current[-1]) > 0.1 * abs(top):
        raise ValueError(f"{path}: the run ends with {abs(current[-1] / top):.0%} of the peak "
                         "current still flowing")

    figures = {"pin_v": peak(plot[f"v({pin.node})"].real), "current_a": top,
               "rise_ns": rise_time(time, current) * 1e9}
    for device in pin.devices:
        across = plot[f"v({device.plus})"].real - plot[f"v({device.minus})"].real
        figures[f"{device.name}_v"] = peak(across)
    return figures


def run_setting(deck_path):
    """The pin and the charge voltage that a run deck sets."""
    params = read_deck(deck_path)["params"]
    try:
        number = spice_number(params["pin"])
        charge = spice_number(params["vhbm"])
    except KeyError as error:
        raise RecordError(f"{deck_path} sets no {error.args[0]}") from None
    if number not in PIN_BY_NUMBER:
        raise RecordError(f"{deck_path} sets pin {params['pin']}, which the bench does not have")
    return PIN_BY_NUMBER[int(number)], charge


def post(folder):
    pin, charge = run_setting(folder / "run.sp")
    band.print_figures(hbm_figures(folder / RAW, pin, charge))


# Record

def polarity(charge):
    return f"{charge / 1000:+g} kV"


def stop_reason(folder):
    """Why ngspice stopped short, from a run's log, or an empty string."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        return ""
    text = log.read_text(errors="replace")
    stopped = STOPPED.search(text)
    if not stopped:
        return ""
    reason = f"ngspice stopped at {float(stopped.group(1)) * 1e9:.3g} ns (timestep too small at " \
             f"{stopped.group(2)})"
    if "temperature limiting function received NaN" in text:
        reason += " after an HBT's self-heating ran away"
    return reason


def state_at_stop(path, pin):
    """Pin current and voltage at the last sample of a stopped run, where its raw file has them."""
    try:
        plot = read_plot(path)
        current = plot["i(vzap)"].real[-1]
        voltage = plot[f"v({pin.node})"].real[-1]
    except (RawError, OSError):
        return ", and its raw file cannot be read"
    return f", with {current:.3g} A into the pin at {voltage:.3g} V"


def missing_cells(netlist):
    """The kit's ESD cells that a simulated netlist holds fewer of than circuits/esd.sp."""
    found = dict.fromkeys(ESD_CELLS, 0)
    for line in Path(netlist).read_text(errors="replace").lower().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        cell = next((field for field in reversed(fields) if "=" not in field), "")
        if cell in found:
            found[cell] += 1
    return [f"{cell} ({found[cell]} of {count})" for cell, count in ESD_CELLS.items()
            if found[cell] < count]


def collect(spec, charges):
    """One point per pin and charge, each holding its run's figures or its problems."""
    found = {}
    for deck_path in sorted((spec / BENCH).glob("*/run.sp")):
        pin, charge = run_setting(deck_path)
        key = (pin.number, charge)
        if key in found:
            raise RecordError(f"two runs of {pin.label} at {polarity(charge)}: "
                              f"{found[key].name} and {deck_path.parent.name}")
        found[key] = deck_path.parent
    extra = [f"{PIN_BY_NUMBER[number].label} at {charge:g} V" for number, charge in found
             if charge not in charges]
    if extra:
        raise RecordError("runs at charges the record does not cover: " + ", ".join(extra))

    points = {}
    for pin in PINS:
        for charge in charges:
            point = Point(f"{pin.label} {polarity(charge)}")
            folder = found.get((pin.number, charge))
            if folder is None:
                point.problems.append("no run")
                points[(pin.number, charge)] = point
                continue
            reason = stop_reason(folder)
            if reason:
                point.problems.append(reason + state_at_stop(folder / RAW, pin))
            else:
                take_figures(point, folder, figures_of(pin))
            netlist = folder / "cells.spice"
            if not netlist.is_file():
                point.problems.append("signoff left no cells.spice, so the ESD cells cannot be "
                                      "checked")
            else:
                lacking = missing_cells(netlist)
                if lacking:
                    point.problems.append("the simulated core lacks " + ", ".join(lacking))
            points[(pin.number, charge)] = point
    return points


def value_text(point, name, digits=3):
    value = point.values.get((BENCH, name))
    return "no value" if value is None else f"{value:.{digits}g}"


def header(arguments):
    after = state_text(*circuit_state())
    if arguments.before:
        before_commit, *before_changed = arguments.before.split()
        before = state_text(before_commit, before_changed)
        state = f"The circuit was that of {before}."
        if before != after:
            state += (" It changed while the runs went on, so the results may mix the two, "
                      f"and the record was written at {after}.")
            state += committed_between(before_commit, circuit_state()[0])
    else:
        state = f"The record was written at {after}."
    if arguments.status:
        outcome = (f"signoff sim exited with status {arguments.status}, which it does when a run "
                   "fails.")
    else:
        outcome = "signoff sim exited with status 0."
    return [state, netlists(arguments.runs),
            f"The runs took {duration(arguments.seconds)}. {outcome}"]


def esd_record(arguments):
    spec = runs_folder(arguments.runs)
    charges = (CHARGE_V, -CHARGE_V)
    points = collect(spec, charges)

    title = "Human-body-model discharge into each pin"
    text = [title, "=" * len(title), "",
            "Generated by ``make esd`` through ``python3 -m dervish.esd``.",
            "Edits are lost when the target runs again.", "",
            "The pin protection block ``esd`` places a diodevdd_2kv and a diodevss_2kv on RF_IN, "
            "RF_OUT, HI, EN and IREF, an antiparallel pair between VSS_RF and VSS, and an nmoscl_2 "
            "clamp from VDD to VSS. ``benches/hbm.sp`` discharges 100 pF charged to 2 kV through "
            "1.5 kOhm and 7.5 uH into one pin of the whole LNA (core and coils) at a time, with "
            "both polarities. VSS is the return and VDD is held at 0 V, except when VDD is the "
            "stressed pin. VSS_RF, HI, EN, IREF and the RF pins float unless stressed, so a discharge "
            "into RF_IN has to cross the VSS_RF pair and the 15 ohm tie rather than leave through "
            "Lm. VDD is in the list because a discharge into it is the only one that reaches the "
            "clamp: with VDD held at 0 V, every other pin discharges through its own diodes.", "",
            "Note that the kit's diode and clamp models are not characterised at amperes, so these "
            "runs show the path that the discharge takes, not the voltage at which the pins "
            "clamp. In particular the models carry no snapback for nmoscl_2 and a breakdown "
            "voltage of about 10 to 12 V for the diodes and for the well-to-substrate diode "
            "inside every diode cell. The peaks below are therefore the simulator's reading of "
            "those models and must not be taken as the stress that the silicon will see.", "",
            *header(arguments), "", "The command was::", "", "    " + arguments.command, ""]

    rows = []
    for pin in PINS:
        for charge in charges:
            point = points[(pin.number, charge)]
            status = "see failures" if point.problems else "complete"
            rows.append([pin.label, polarity(charge), value_text(point, "pin_v"),
                         value_text(point, "current_a"), value_text(point, "rise_ns"), status])
    text += ["Pins", "----", "",
             "Peaks are signed, and each is the sample of greatest magnitude in its run. The "
             "rise is that of the pin current from 10 to 90 % of its peak.", "",
             table(["Pin", "Charge", "Pin peak (V)", "Current peak (A)", "Rise (ns)", "Run"],
                   rows), ""]

    text += ["Devices", "-------", "",
             "Each table gives the peak voltage across every device that the stressed pin "
             "reaches, from the first node named to the second.", ""]
    for pin in PINS:
        rows = []
        for device in pin.devices:
            name = f"{device.name}_v"
            values = [(polarity(charge), points[(pin.number, charge)].values.get((BENCH, name)))
                      for charge in charges]
            magnitudes = [(label, None if value is None else abs(value))
                          for label, value in values]
            pick = worst(magnitudes, None, "high")
            worst_text = "no value" if pick is None else f"{pick[1]:.3g} ({pick[0]})"
            rows.append([device.label, f"{device.plus} to {device.minus}",
                         *[value_text(points[(pin.number, charge)], name) for charge in charges],
                         worst_text])
        heading = f"{pin.label}"
        text += [heading, "~" * len(heading), "",
                 table(["Device", "Across", f"{polarity(charges[0])} (V)",
                        f"{polarity(charges[1])} (V)", "Greatest magnitude (V)"], rows), ""]

    problems = [f"{point.label}: {problem}" for point in points.values()
                for problem in point.problems]
    text += ["Failures", "--------", ""]
    text += [f"- {problem}" for problem in problems] or ["Every run gave every value."]
    return "\n".join(text) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.esd",
                                     description="Peaks of the human-body-model bench.")
    parser.add_argument("folder", nargs="?", help="run folder holding hbm.raw and run.sp")
    parser.add_argument("--signoff", action="store_true", help="read $SIGNOFF_DIR")
    parser.add_argument("--record", metavar="RUNS", help="--out folder of the signoff sim run")
    parser.add_argument("--output", help="record to write")
    parser.add_argument("--command", help="signoff sim command that was run")
    parser.add_argument("--status", type=int, default=0, help="its exit status")
    parser.add_argument("--seconds", type=float, default=0, help="its run time")
    parser.add_argument("--before", help="output of python3 -m dervish.records state ahead of the run")
    arguments = parser.parse_args(argv)

    if arguments.record:
        if not arguments.output or not arguments.command:
            parser.error("--record needs --output and --command")
        arguments.runs = arguments.record
        try:
            text, problems = esd_record(arguments)
        except (RecordError, ValueError, OSError) as error:
            print(f"dervish.esd: {error}", file=sys.stderr)
            return 2
        Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.output).write_text(text)
        print(f"wrote {arguments.output}")
        for problem in problems:
            print(f"dervish.esd: {problem}", file=sys.stderr)
        return 1 if problems else 0

    try:
        if arguments.signoff:
            if arguments.folder:
                parser.error("--signoff takes no folder")
            folder = band.signoff_folder()
        elif arguments.folder:
            folder = Path(arguments.folder)
        else:
            parser.error("give a run folder, --signoff or --record")
        post(folder)
    except (RawError, RecordError, ValueError, OSError) as error:
        print(f"dervish.esd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
