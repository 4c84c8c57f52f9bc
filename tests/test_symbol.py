import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

SYMBOL = ROOT / "circuits" / "lna.sym"
DIRECTIONS = {"rf_in": "in", "rf_out": "out", "vdd": "inout", "vss": "inout", "vss_rf": "inout",
              "iref": "in", "hi": "in", "en": "in"}


def symbol_pins(path):
    """Pin names and directions of an xschem symbol, in the order they are defined."""
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            attributes = dict(re.findall(r"(\w+)=(\S+)", line[line.index("{"):].strip("{}")))
            pins.append((attributes.get("name"), attributes.get("dir")))
    return pins


def subckt_ports(path, name="lna"):
    """Ports of one .subckt, continuation lines included and parameters left out."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"{path} has no .subckt {name}")


def module_ports(path, name="lna_model"):
    match = re.search(rf"\bmodule\s+{name}\s*\(([^)]*)\)", path.read_text())
    assert match, f"{path} has no module {name}"
    return [port.strip() for port in match.group(1).split(",")]


def mismatch(pins, ports):
    """What is wrong with a symbol's pins against a port list, or None."""
    names = [name for name, _ in pins]
    if names != ports:
        return f"symbol pins {names}, ports {ports}"
    wrong = [f"{name} is {direction}" for name, direction in pins if DIRECTIONS.get(name) != direction]
    return ", ".join(wrong) or None


def netlisted_ports(symbol, folder):
    """The port order xschem writes for the symbol placed in a small schematic."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    shutil.copy(symbol, folder / "lna.sym")
    shutil.copy(CASES / "lna_symbol_top.sch", folder / "top.sch")
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(folder), "-l", str(folder / "xschem.log"),
                             "top.sch"], cwd=folder, env={"HOME": str(home), "PATH": "/usr/bin:/bin:/usr/local/bin"},
                            capture_output=True, text=True, timeout=60)
    log = (folder / "xschem.log").read_text() if (folder / "xschem.log").is_file() else ""
    netlist = folder / "top.spice"
    if not netlist.is_file():
        pytest.fail(f"xschem wrote no netlist:\n{result.stdout}{result.stderr}{log}")
    instances = [line.split() for line in netlist.read_text().splitlines() if line.startswith("x1 ")]
    assert len(instances) == 1, netlist.read_text()
    words = instances[0]
    assert words[-1] == "lna"
    return result.returncode, log, [word.removeprefix("a_") for word in words[1:-1]]


# The symbol against both views

def test_views_share_the_port_list():
    transistors = subckt_ports(ROOT / "circuits" / "lna.sp")
    assert transistors == list(DIRECTIONS)
    assert subckt_ports(ROOT / "model" / "lna.sp") == transistors
    assert module_ports(ROOT / "model" / "lna.va") == transistors

    # the wrapper's instance follows the module's ports
    wrapper = [line.split() for line in (ROOT / "model" / "lna.sp").read_text().splitlines()
               if line.lower().startswith("nlna ")]
    assert len(wrapper) == 1
    assert wrapper[0][1:-1] == transistors


def test_symbol_pins_match_both_views():
    pins = symbol_pins(SYMBOL)
    assert mismatch(pins, subckt_ports(ROOT / "circuits" / "lna.sp")) is None
    assert mismatch(pins, subckt_ports(ROOT / "model" / "lna.sp")) is None


@pytest.mark.parametrize("case", ["lna_symbol_missing_pin.sym", "lna_symbol_swapped_pins.sym"])
def test_broken_symbol_caught(case):
    assert mismatch(symbol_pins(CASES / case), subckt_ports(ROOT / "circuits" / "lna.sp")) is not None


def test_wrong_direction_caught():
    pins = [(name, "inout" if name == "rf_out" else direction) for name, direction in symbol_pins(SYMBOL)]
    assert mismatch(pins, list(DIRECTIONS)) == "rf_out is inout"


# What xschem netlists

def test_xschem_netlists_the_pins_in_port_order(tmp_path):
    returncode, log, ports = netlisted_ports(SYMBOL, tmp_path)
    assert returncode == 0, log
    assert ports == subckt_ports(ROOT / "circuits" / "lna.sp")
    assert ports == subckt_ports(ROOT / "model" / "lna.sp")


@pytest.mark.parametrize("case", ["lna_symbol_missing_pin.sym", "lna_symbol_swapped_pins.sym"])
def test_xschem_shows_a_broken_symbol(case, tmp_path):
    returncode, log, ports = netlisted_ports(CASES / case, tmp_path)
    assert returncode != 0 or ports != list(DIRECTIONS)
