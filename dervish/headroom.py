"""Device headroom of the LNA over the transient of the headroom testbench."""

import argparse
import fnmatch
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dervish import band
from dervish.raw import RawError, read_plot

RANGES = ("hi", "lo")
VCE_FLOOR_V = 0.4
MARGIN_FLOOR_V = 0.1
LV_LIMIT_V = 1.2

# Estimates only, for decks that do not save the device's own vth. They are the
# ngspice operating-point vth at the typical corner, zero body bias, |VDS| near
# the supply and minimum length (0.13 um LV, 0.45 um HV nmos, 0.4 um HV pmos).
VTH_ESTIMATE_V = {
    "sg13_lv_nmos": 0.45,
    "sg13_lv_pmos": 0.40,
    "sg13_hv_nmos": 0.58,
    "sg13_hv_pmos": 0.59,
}

# The range-control inverters, the EN inverter, the divider's switch and the mirror's supply switch run
# their conducting device at zero VDS, so they are listed and never counted in
# the margin. They are found by the nets they drive, because an extracted
# netlist renumbers its devices but keeps the net names (xsw.range becomes
# xsw_range).
TRIODE_BY_DESIGN = ("*.xsw.xmi*", "*.xbias.xmen", "*.xbias.xmvl", "*.xbias.xmhs")
TRIODE_NETS = ("v(*xsw[._]range)", "v(*xsw[._]range_b)", "v(*xbias[._]vlb)", "v(*xbias[._]enb)", "v(*xbias[._]vdds)")

# ngspice's listing shows the element inside each kit cell and its model
# card, not the cell, so the cell is known by its card. The element's name
# would mislead, because the kit's nmoscl_2 clamp is an NMOS named
# Nsg13_lv_pmos.
KIT_CARDS = {
    "npn13g2_nx_vbic": "npn13g2",
    "npn13g2l_nx_vbic": "npn13g2l",
    "npn13g2v_nx_vbic": "npn13g2v",
    "sg13g2_lv_nmos_psp": "sg13_lv_nmos",
    "sg13g2_lv_nmos_psp_rf": "sg13_lv_nmos",
    "sg13g2_lv_pmos_psp": "sg13_lv_pmos",
    "sg13g2_lv_pmos_psp_rf": "sg13_lv_pmos",
    "sg13g2_hv_nmos_psp": "sg13_hv_nmos",
    "sg13g2_hv_nmos_psp_rf": "sg13_hv_nmos",
    "sg13g2_hv_pmos_psp": "sg13_hv_pmos",
    "sg13g2_hv_pmos_psp_rf": "sg13_hv_pmos",
}

# nodes of those elements in order, the npn's substrate and thermal node unnamed
NPN_NODES = ("c", "b", "e", "", "")
MOS_NODES = ("d", "g", "s", "b")

LISTING_LINE = re.compile(r"^\s*\d+ : (\S.*)$")
KIT_ELEMENT = re.compile(r"^(qnpn13g2|nsg13_)")
NODE = re.compile(r"^[^=:(){}'\"]+$")


class HeadroomError(Exception):
    """A headroom figure that cannot be computed from the files given."""


@dataclass
class Device:
    name: str
    model: str
    terminals: dict
    element: str


@dataclass
class Reading:
    device: str
    value: float


@dataclass
class RangeResult:
    name: str
    points: int
    span_s: float
    vce: list = field(default_factory=list)
    margin: list = field(default_factory=list)
    stress: list = field(default_factory=list)
    off: list = field(default_factory=list)
    triode: list = field(default_factory=list)
    vth_from_device: int = 0
    vth_estimated: int = 0


def is_npn_model(model):
    return model.startswith("npn13g2")


def is_npn(device):
    return is_npn_model(device.model)


def is_mos(device):
    return device.model in VTH_ESTIMATE_V


def is_lv(device):
    return is_mos(device) and device.model.startswith("sg13_lv_")


def op_vector(device, quantity):
    """The save name of an operating-point output of the PSP instance inside a MOS device."""
    return f"@{device.element}[{quantity}]"


def required_vectors(devices):
    """Node vectors the checked devices connect to, in first-use order."""
    names = []
    for device in devices:
        if is_npn(device) or is_mos(device):
            for node in device.terminals.values():
                if node is not None and node not in names:
                    names.append(node)
    return names


def save_lines(devices):
    """The .save statement a deck needs for this check, device vth included."""
    items = ["all"] + [op_vector(device, "vth") for device in devices if is_mos(device)]
    lines = [".save " + items[0]]
    for item in items[1:]:
        lines.append("+ " + item)
    return lines


# Devices

def listing_deck(text):
    """The deck with its control blocks replaced by one that prints ngspice's expanded listing."""
    body = []
    in_control = False
    for line in text.splitlines():
        keyword = line.strip().lower()
        if keyword.startswith(".control"):
            in_control = True
        elif keyword.startswith(".endc"):
            in_control = False
        elif not in_control and keyword != ".end":
            body.append(line)
    return "\n".join(body + [".control", "set num_threads=1", "listing e", "quit 0", ".endc", ".end"]) + "\n"


def expanded_listing(text, folder):
    """What ngspice prints for `listing e` on the deck text, read from folder."""
    try:
        finished = subprocess.run(["ngspice", "-b"], input=listing_deck(text), cwd=folder,
                                  capture_output=True, text=True)
    except OSError as error:
        raise HeadroomError(f"cannot run ngspice: {error}") from None
    if finished.returncode != 0:
        errors = [line.strip() for line in (finished.stdout + finished.stderr).splitlines() if "error" in line.lower()]
        raise HeadroomError(f"ngspice exited with {finished.returncode} on the listing of the deck: "
                            + ("; ".join(errors[:4]) or "no message"))
    return finished.stdout


def read_listing(text, top):
    """The npn13G2 and MOS devices below instance top, from ngspice's expanded listing."""
    prefix = top.lower() + "."
    devices = []
    found_top = False
    started = False
    for line in text.splitlines():
        match = LISTING_LINE.match(line)
        if not started:
            started = bool(match)
        if not started or not line.strip():
            continue
        if not match:
            raise HeadroomError(f"cannot read the listing line {line.strip()[:80]!r}")
        tokens = match.group(1).split()
        if tokens[0] == ".end":
            break

        # element q.xdut.x1.qnpn13g2 of cell xdut.x1 uses card xdut.x1:npn13g2_nx_vbic
        name = tokens[0]
        if name[1:2] != "." or not name[2:].startswith(prefix):
            continue
        found_top = True
        path, _, leaf = name[2:].rpartition(".")
        cards = [index for index, token in enumerate(tokens) if token.startswith(path + ":")]
        if not cards:
            # a kit element without its card is a damaged line, not a device to skip
            if KIT_ELEMENT.match(leaf):
                raise HeadroomError(f"cannot read the model card of {name} in the listing")
            continue
        model = KIT_CARDS.get(tokens[cards[0]].partition(":")[2])
        if model is None:
            continue

        npn = is_npn_model(model)
        ports = NPN_NODES if npn else MOS_NODES
        nodes = tokens[1:cards[0]]
        if (name[0] != ("q" if npn else "n") or len(nodes) != len(ports)
                or not all(NODE.match(node) for node in nodes)):
            raise HeadroomError(f"cannot read the nodes of {name} in the listing")
        terminals = {port: None if node == "0" else f"v({node})" for port, node in zip(ports, nodes) if port}
        devices.append(Device(path, model, terminals, name))
    else:
        if not started:
            raise HeadroomError("ngspice printed no expanded listing")
        raise HeadroomError("the listing stops before its .end line")

    if not found_top:
        raise HeadroomError(f"the listing holds no instance {top}")
    if not devices:
        raise HeadroomError(f"instance {top} holds no npn13G2 or MOS device")
    return devices


def load_devices(deck, top):
    deck = Path(deck)
    try:
        text = deck.read_text(errors="replace")
    except OSError as error:
        raise HeadroomError(f"{deck}: {error.strerror}") from None
    return read_listing(expanded_listing(text, deck.resolve().parent), top)


def read_listing_file(path, top):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise HeadroomError(f"{path}: {error.strerror}") from None
    try:
        return read_listing(text, top)
    except HeadroomError as error:
        raise HeadroomError(f"{path}: {error}") from None


# Measurement

def _window(plot, window_s):
    if "time" not in plot:
        raise HeadroomError(f"plot {plot.name!r} has no time vector")
    time = np.asarray(plot["time"], dtype=float)
    if window_s is None:
        return np.ones(time.size, dtype=bool)
    if window_s <= 0:
        raise HeadroomError("the window must be positive")
    if time[-1] - time[0] < window_s * (1 - 1e-9):
        raise HeadroomError(f"the raw file spans {time[-1] - time[0]:.4g} s, less than the {window_s:.4g} s window")
    return time >= time[-1] - window_s


def _trace(plot, node, mask):
    if node is None:
        return np.zeros(int(mask.sum()))
    return np.asarray(plot[node], dtype=float)[mask]


def measure(plot, devices, name="", window_s=None, vth_override=None, triode=TRIODE_BY_DESIGN,
            triode_nets=TRIODE_NETS, powered=True):
    checked = [device for device in devices if is_npn(device) or is_mos(device)]
    if not checked:
        raise HeadroomError("the netlist holds no npn13G2 or MOS device to check")
    missing = [node for node in required_vectors(checked) if node not in plot]
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise HeadroomError(f"{len(missing)} node(s) of the netlist are not in the raw file: {shown}")

    mask = _window(plot, window_s)
    time = np.asarray(plot["time"], dtype=float)[mask]
    result = RangeResult(name, int(mask.sum()), float(time[-1] - time[0]))
    thresholds = dict(VTH_ESTIMATE_V)
    thresholds.update(vth_override or {})

    for device in checked:
        volts = {terminal: _trace(plot, node, mask) for terminal, node in device.terminals.items()}

        if is_npn(device):
            vce = volts["c"] - volts["e"]
            result.vce.append(Reading(device.name, float(vce.min())))
            continue

        drain, gate, source = volts["d"], volts["g"], volts["s"]
        if is_lv(device):
            stress = np.maximum.reduce([abs(gate - source), abs(gate - drain), abs(drain - source)])
            result.stress.append(Reading(device.name, float(stress.max())))

        # Take the source as the lower (nmos) or higher (pmos) channel end at every
        # instant, because switches and pass devices conduct in both directions.
        if device.model.endswith("pmos"):
            overdrive_base = np.maximum(drain, source) - gate
        else:
            overdrive_base = gate - np.minimum(drain, source)
        vds = abs(drain - source)

        op_name = "v(" + op_vector(device, "vth") + ")"
        if op_name in plot:
            vth = abs(np.asarray(plot[op_name], dtype=float)[mask])
            result.vth_from_device += 1
        else:
            vth = np.full(vds.size, thresholds[device.model])
            result.vth_estimated += 1

        overdrive = overdrive_base - vth
        if overdrive.mean() < 0:
            result.off.append(Reading(device.name, float(overdrive.mean())))
            continue
        margin = float((vds - overdrive).min())
        channel = (device.terminals["d"] or "", device.terminals["s"] or "")
        if (any(fnmatch.fnmatchcase(device.name, pattern.lower()) for pattern in triode)
                or any(fnmatch.fnmatchcase(node, pattern.lower()) for node in channel for pattern in triode_nets)):
            result.triode.append(Reading(device.name, margin))
        else:
            result.margin.append(Reading(device.name, margin))

    if not result.vce:
        raise HeadroomError("the netlist holds no npn13G2 device")
    if powered and not result.margin:
        raise HeadroomError("no MOS device conducts in saturation, so the margin is undefined")
    if not result.stress:
        raise HeadroomError("the netlist holds no sg13_lv device")
    return result


# Report

def _number(value):
    return f"{value:.6g}"


def report(result, powered=True):
    name = result.name
    worst_stress = max(result.stress, key=lambda reading: reading.value)
    if result.vth_estimated:
        source = f"estimate table for {result.vth_estimated}, device operating point for {result.vth_from_device}"
    else:
        source = f"device operating point for all {result.vth_from_device}"

    lines = [
        f"# range {name}: {result.points} points over {result.span_s:.4g} s, "
        f"{len(result.vce)} npn13G2, {len(result.margin) + len(result.off) + len(result.triode)} MOS, "
        f"vth from {source}",
    ]
    # With EN low only the stress counts, since no device is meant to conduct
    worsts = [(f"lv_stress_max_{name}_v", worst_stress)]
    if powered:
        worsts[:0] = [(f"vce_min_{name}_v", min(result.vce, key=lambda reading: reading.value)),
                      (f"mos_margin_min_{name}_v", min(result.margin, key=lambda reading: reading.value))]
    for figure, worst in worsts:
        lines.append(f"{figure} = {_number(worst.value)}")
        lines.append(f"# worst {figure} device {worst.device} value {_number(worst.value)}")

    for reading in result.vce if powered else ():
        if reading.value < VCE_FLOOR_V:
            lines.append(f"# low vce {name} device {reading.device} value {_number(reading.value)}")
    for reading in result.margin if powered else ():
        if reading.value < MARGIN_FLOOR_V:
            lines.append(f"# low margin {name} device {reading.device} value {_number(reading.value)}")
    for reading in result.stress:
        if reading.value > LV_LIMIT_V:
            lines.append(f"# overstress {name} device {reading.device} value {_number(reading.value)}")
    for reading in result.off:
        lines.append(f"# off {name} device {reading.device} mean overdrive {_number(reading.value)}")
    for reading in result.triode:
        lines.append(f"# triode by design {name} device {reading.device} margin {_number(reading.value)} not counted")
    if not powered:
        for reading in result.margin:
            lines.append(f"# conducting with EN low {name} device {reading.device} margin {_number(reading.value)}")
    return lines


# Command line

SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def _defined_subckts(path):
    return {name.lower() for name in SUBCKT_LINE.findall(Path(path).read_text(errors="replace"))}


def bench_deck(bench, header, netlist, root, saves=()):
    """The testbench with the run's models and cells, ready for ngspice.

    Includes of files whose every subcircuit the run's netlist already holds
    are dropped, so the extracted core replaces its schematic. The bench's
    own .save statement gives way to the one given.
    """
    bench, root = Path(bench), Path(root)
    provided = _defined_subckts(netlist)
    lines = bench.read_text(errors="replace").splitlines()
    if not lines:
        raise HeadroomError(f"{bench}: empty testbench")
    body = []
    in_save = False
    for line in lines[1:]:
        stripped = line.strip()
        if in_save and stripped.startswith("+"):
            continue
        in_save = False
        if stripped.lower().startswith(".save"):
            in_save = True
            continue
        match = INCLUDE_LINE.match(line)
        if match:
            target = (root / match.group(1)).resolve()
            if not target.is_file():
                raise HeadroomError(f"{bench}: included file {match.group(1)} is missing")
            defined = _defined_subckts(target)
            if defined and defined <= provided:
                continue
            line = f".include {target}"
        body.append(line)
    head = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    return "\n".join(head + list(saves) + body) + "\n"


def simulate(bench, ranges, folder, top="xdut"):
    """Run the headroom testbench on the run's netlist inside a sign-off command bench."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise HeadroomError(f"--bench needs {missing.args[0]} in the environment") from None
    listing = expanded_listing(bench_deck(bench, header, netlist, Path.cwd()), folder)
    (Path(folder) / "listing.log").write_text(listing)
    devices = read_listing(listing, top)
    deck = Path(folder) / "run.sp"
    deck.write_text(bench_deck(bench, header, netlist, Path.cwd(), save_lines(devices)))
    for name in ranges:
        (Path(folder) / f"headroom_{name}.raw").unlink(missing_ok=True)
    with open(Path(folder) / "run.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise HeadroomError(f"ngspice exited with {finished.returncode}; see {Path(folder) / 'run.log'}")
    return deck, devices


def _vth_pair(text):
    model, separator, value = text.partition("=")
    model = model.strip().lower()
    if not separator or model not in VTH_ESTIMATE_V:
        raise argparse.ArgumentTypeError(f"expected MODEL=VOLTS with MODEL one of {', '.join(VTH_ESTIMATE_V)}")
    try:
        return model, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{value!r} is not a voltage") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.headroom", description=__doc__)
    parser.add_argument("directory", nargs="?", help="folder that holds headroom_NAME.raw for every range")
    parser.add_argument("--signoff", action="store_true", help="read the raw files from $SIGNOFF_DIR")
    parser.add_argument("--deck", help="headroom testbench deck, whose devices ngspice lists")
    parser.add_argument("--listing", help="ngspice's expanded listing of the deck, such as listing.log of a "
                        "--bench run")
    parser.add_argument("--bench", help="with --signoff: build the deck from this testbench and the run's "
                        "$SIGNOFF_HEADER and $SIGNOFF_NETLIST, simulate it in $SIGNOFF_DIR and read it")
    parser.add_argument("--top", default="xdut", help="instance of the LNA in the deck (default xdut)")
    parser.add_argument("--window", type=float, help="seconds at the end of the transient to check (default all)")
    parser.add_argument("--vth", type=_vth_pair, action="append", default=[],
                        help="threshold estimate MODEL=VOLTS for devices whose vth the deck does not save")
    parser.add_argument("--triode", action="append", default=[],
                        help="glob of further devices meant to run in triode, such as closed switches")
    parser.add_argument("--ranges", nargs="+", default=list(RANGES),
                        help="names of the transients to read, headroom_NAME.raw each (default hi lo)")
    parser.add_argument("--powered-down", nargs="+", default=[], metavar="NAME",
                        help="ranges run with EN low, of which only the thin-oxide stress is read")
    parser.add_argument("--print-saves", action="store_true", help="print the .save statement the deck needs")
    band.add_band_option(parser)
    args = parser.parse_args(argv)

    if sum(bool(source) for source in (args.deck, args.bench, args.listing)) != 1:
        parser.error("give exactly one of --deck, --listing and --bench")
    if args.bench and not args.signoff:
        parser.error("--bench runs only inside a sign-off command bench (--signoff)")

    try:
        if args.bench:
            if not os.environ.get("SIGNOFF_DIR"):
                raise HeadroomError("--signoff needs SIGNOFF_DIR in the environment")
            _, devices = simulate(args.bench, args.ranges, os.environ["SIGNOFF_DIR"], args.top)
        elif args.listing:
            devices = read_listing_file(args.listing, args.top)
        else:
            devices = load_devices(args.deck, args.top)
        if args.print_saves:
            print("\n".join(save_lines(devices)))
            return 0

        if args.signoff:
            if args.directory:
                parser.error("give either DIR or --signoff")
            if not os.environ.get("SIGNOFF_DIR"):
                raise HeadroomError("--signoff needs SIGNOFF_DIR in the environment")
            folder = Path(os.environ["SIGNOFF_DIR"])
        elif args.directory:
            folder = Path(args.directory)
        else:
            parser.error("give DIR or --signoff")

        unknown = set(args.powered_down) - set(args.ranges)
        if unknown:
            raise HeadroomError(f"powered-down range(s) {', '.join(sorted(unknown))} are not among --ranges")
        # The tone is the deck's, so the band only labels the report.
        lines = [f"# band {args.band.name}"]
        for name in args.ranges:
            powered = name not in args.powered_down
            if not name.replace("_", "").isalnum():
                raise HeadroomError(f"{name!r} is not a range name")
            path = folder / f"headroom_{name}.raw"
            plot = read_plot(path, "transient")
            try:
                result = measure(plot, devices, name, args.window, dict(args.vth),
                                 TRIODE_BY_DESIGN + tuple(args.triode), powered=powered)
            except HeadroomError as error:
                raise HeadroomError(f"{path}: {error}") from None
            lines.extend(report(result, powered))
    except (HeadroomError, RawError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
