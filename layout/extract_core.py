# Writes build/extracted/lna_core.spice: Magic's extraction of the core's body, with the kit's ESD cells and their metal added

import json
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path("build/extracted")
BODY = "lna_core_body"
WHOLE = "lna_core_whole"

# Magic can't extract the kit's ESD cells, so it extracts the same core drawn
# without them (build/gds/lna_core_body.gds, from layout/lna_core.py), and the
# cells go back in as the esd block's instances. The cells' own Metal1 and
# Metal2 are added as lumped capacitors: Magic also extracts the whole core,
# and every capacitance between port nets that it finds there and not on the
# body goes in beside the cells. Internal nets are named differently in the
# two extractions, so only port nets are compared. On the present core that
# is about 30 fF on each protected pin (half to VDD, half to VSS) and 190 fF
# between VDD and VSS.

# Differences under this are Magic's noise, not metal
FLOOR = 0.1e-15

# signoff refuses a schematic that names the ESD cells, so the whole core is
# matched against a stand-in esd block that holds what Magic finds in each
# cell: no device in the diodes, and the clamp's fingers as one gate-grounded
# HV NMOS. The stand-in's devices stay out of the result.
MAGIC_VIEW = {
    "diodevdd_2kv": (["vdd", "pad", "vss"], []),
    "diodevss_2kv": (["vdd", "pad", "vss"], []),
    "nmoscl_2": (["vdd", "vss"], ["vdd vss vss vss sg13_hv_nmos w=168u l=0.36u"]),
}

# Magic's substrate when no port taps it, tied to 0 by signoff
GROUND = {"0": "0", "untied_substrate": "0"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def lines_of(text):
    """A SPICE text's lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def subcircuit(lines, name):
    """(ports, body lines) of .subckt name."""
    start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise ValueError(f"no .subckt {name}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f".subckt {name} has no .ends")
    return lines[start].split()[2:], lines[start + 1:end]


def farads(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnua]?)", word.lower())
    if not match:
        raise ValueError(f"'{word}' is no capacitance")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def capacitances(text, name):
    """(ports, {(net, net): farads}) of a flat extracted .subckt, parallel ones summed."""
    ports, body = subcircuit(lines_of(text), name)
    pairs = defaultdict(float)
    for line in body:
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise ValueError(f"cannot read the capacitor '{line}' in {name}")
        first, second = (GROUND.get(net, net) for net in words[1:3])
        if first != second:
            pairs[tuple(sorted((first, second)))] += farads(words[3])
    return ports, dict(pairs)


@dataclass
class Difference:
    added: list = field(default_factory=list)     # (net, net, farads)
    dropped: int = 0                              # negative or under the floor
    untouched: list = field(default_factory=list)  # (net, net, farads) with a net no ESD cell is on
    whole_more: float = 0.0                       # all the whole core has more, internal nets too


def metal_difference(whole_text, whole_name, body_text, body_name, touched, floor=FLOOR):
    """The capacitance between port nets (and ground) that the whole core has and the body has not."""
    whole_ports, whole = capacitances(whole_text, whole_name)
    body_ports, body = capacitances(body_text, body_name)
    if sorted(whole_ports) != sorted(body_ports):
        raise ValueError(f"{whole_name} has the ports {' '.join(whole_ports)}, {body_name} {' '.join(body_ports)}")
    compared = set(body_ports) | {"0"}
    touched = set(touched) | {"0"}

    found = Difference(whole_more=sum(whole.values()) - sum(body.values()))
    for pair in sorted(set(whole) | set(body)):
        if not set(pair) <= compared:
            continue
        more = whole.get(pair, 0.0) - body.get(pair, 0.0)
        if more == 0.0:
            continue
        if more < floor:
            found.dropped += 1
        elif set(pair) <= touched:
            found.added.append((*pair, more))
        else:
            found.untouched.append((*pair, more))
    return found


def extract(toml, folder):
    """Run signoff extract on a configuration of ours, and fail with it."""
    done = subprocess.run(["signoff", "extract", str(toml), "--to", str(folder)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    if done.returncode:
        sys.exit(f"extract_core.py: signoff extract failed on {toml}")


def configuration(name, cell, files):
    path = FOLDER / f"{name}.toml"
    (ROOT / path).write_text(
        f"# generated by layout/extract_core.py\nkind = \"analog\"\nkit = \"ihp-sg13g2\"\n\n[library]\n"
        f'cells = ["{cell}"]\nlayout = "build/gds/{{cell}}.gds"\nschematic = {json.dumps(files)}\n')
    return path


def main(target):
    config = tomllib.loads((ROOT / "signoff/lna_core.toml").read_text())
    others = [file for file in config["library"]["schematic"] if file not in ("circuits/lna_core.sp", "circuits/esd.sp")]
    core_file = (ROOT / "circuits/lna_core.sp").read_text()
    esd_line = re.search(r"^x\S+ (.*) esd\s*$", core_file, re.M)
    if not esd_line:
        sys.exit("extract_core.py: circuits/lna_core.sp has no esd instance")
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)

    # the esd block's cells
    esd_ports, esd_body = subcircuit(lines_of((ROOT / "circuits/esd.sp").read_text()), "esd")
    nets = dict(zip(esd_ports, esd_line[1].split()))
    cells, stand_in, touched = [], [], set()
    for line in esd_body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            sys.exit(f"extract_core.py: circuits/esd.sp holds '{line}', which is no kit cell")
        count = len(words) - 1 - sum("=" in word for word in words)
        pins, model = words[1:count], words[count]
        if not set(pins) <= set(nets):
            sys.exit(f"extract_core.py: '{line}' in circuits/esd.sp is on a net that is no port of the esd block")
        if model not in MAGIC_VIEW:
            sys.exit(f"extract_core.py: what Magic finds in the kit's {model} is not known; extract the whole core once and add it to MAGIC_VIEW")
        cells.append(" ".join([f"xesd_{words[0][1:]}", *(nets[pin] for pin in pins), *words[count:]]))
        touched |= {nets[pin] for pin in pins}
        kit_pins, devices = MAGIC_VIEW[model]
        local = dict(zip(kit_pins, pins))
        stand_in += [f"xm_{words[0][1:]}_{k} " + " ".join(local.get(word, word) for word in device.split())
                     for k, device in enumerate(devices)]

    # body: lna_core without its esd instance
    body_text = core_file.replace(esd_line[0] + "\n", "")
    body_text = re.sub(r"^\.subckt lna_core ", f".subckt {BODY} ", body_text, flags=re.M)
    body_text = re.sub(r"^\.ends lna_core\b", f".ends {BODY}", body_text, flags=re.M)
    (ROOT / FOLDER / f"{BODY}.sp").write_text(f"* {BODY}: generated by layout/extract_core.py\n{body_text}")
    body_toml = configuration(BODY, BODY, [str(FOLDER / f"{BODY}.sp"), *others])

    # whole core: the esd block as Magic sees it
    whole_text = core_file.replace(esd_line[0].rstrip(), esd_line[0].rstrip() + "_magic", 1)
    whole_text += "\n".join(["", f".subckt esd_magic {' '.join(esd_ports)}", *stand_in, ".ends esd_magic", ""])
    (ROOT / FOLDER / f"{WHOLE}.sp").write_text(f"* {WHOLE}: generated by layout/extract_core.py\n{whole_text}")
    whole_toml = configuration(WHOLE, "lna_core", [str(FOLDER / f"{WHOLE}.sp"), *others])

    # Magic's netlists
    extract(body_toml, FOLDER)
    extract(whole_toml, FOLDER / "whole")
    body = (ROOT / FOLDER / f"{BODY}.spice").read_text()
    whole = (ROOT / FOLDER / "whole" / "lna_core.spice").read_text()
    try:
        ports, _ = capacitances(body, BODY)
        found = metal_difference(whole, "lna_core", body, BODY, touched)
    except ValueError as error:
        sys.exit(f"extract_core.py: {error}")
    missing = sorted(touched - set(ports))
    if missing:
        sys.exit(f"extract_core.py: the esd block's nets {missing} are no ports of {BODY}")

    # what the cells' metal adds
    metal = sum(value for *_, value in found.added)
    print(f"the whole core has {found.whole_more * 1e15:.1f} fF more than the body; "
          f"{len(found.added)} capacitors of {metal * 1e15:.1f} fF between the ESD cells' nets go in")
    print(f"{found.dropped} differences under {FLOOR * 1e15:g} fF or negative left out")
    for first, second, value in found.untouched:
        print(f"warning: {value * 1e15:.2f} fF more between {first} and {second}, a net that no ESD cell is on; left out")
    capacitors = [f"Cesd{k} {first} {second} {value:.6g}" for k, (first, second, value) in enumerate(found.added)]

    lines = body.splitlines()
    header = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {BODY}"))
    footer = next(k for k in range(header, len(lines)) if lines[k].lower().startswith(".ends"))
    text = [f"* lna_core: generated by layout/extract_core.py from Magic's extraction of {BODY}, with the kit's ESD "
            f"cells added and {len(capacitors)} lumped capacitors for their own metal (Magic's lna_core less {BODY})",
            *lines[1:header], f".subckt lna_core {' '.join(ports)}", *lines[header + 1:footer],
            "* ESD cells", *cells,
            "* their own metal, from Magic's extraction of the whole core", *capacitors,
            ".ends lna_core", ""]
    (ROOT / target).write_text("\n".join(text))
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(FOLDER / "lna_core.spice"))
