import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "extract"

spec = importlib.util.spec_from_file_location("extract_core", ROOT / "layout" / "extract_core.py")
extract_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract_core)

TOUCHED = {"pad", "vdd", "vss"}


def difference(whole=None, body=None, touched=TOUCHED):
    whole = whole or (CASES / "whole.spice").read_text()
    body = body or (CASES / "body.spice").read_text()
    return extract_core.metal_difference(whole, "core", body, "core_body", touched)


# Capacitances of one netlist

def test_parallel_capacitors_add_up():
    _, pairs = extract_core.capacitances((CASES / "whole.spice").read_text(), "core")
    assert pairs[("pad", "vss")] == pytest.approx(8e-15)


def test_continued_line_and_suffix_are_read():
    _, pairs = extract_core.capacitances((CASES / "whole.spice").read_text(), "core")
    assert pairs[("vdd", "vss")] == pytest.approx(2.6e-13)
    assert pairs[("lg", "pad")] == pytest.approx(0.8e-15)


def test_untied_substrate_is_ground():
    _, pairs = extract_core.capacitances((CASES / "whole.spice").read_text(), "core")
    assert pairs[("0", "vdd")] == pytest.approx(4e-15)


def test_unread_capacitor_fails():
    text = (CASES / "whole.spice").read_text().replace("Cw3 pad vdd 25f", "Cw3 pad vdd 25f m=2")
    with pytest.raises(ValueError, match="Cw3"):
        extract_core.capacitances(text, "core")


def test_garbled_value_fails():
    text = (CASES / "whole.spice").read_text().replace("Cw3 pad vdd 25f", "Cw3 pad vdd 25 fF")
    with pytest.raises(ValueError):
        extract_core.capacitances(text, "core")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="core_body"):
        extract_core.capacitances((CASES / "whole.spice").read_text(), "core_body")


# Difference of the two

def test_cells_metal_is_added_between_their_nets():
    found = difference()
    added = {(first, second): value for first, second, value in found.added}
    assert added == pytest.approx({("0", "vdd"): 4e-15, ("pad", "vdd"): 15e-15,
                                   ("pad", "vss"): 3e-15, ("vdd", "vss"): 160e-15})


def test_negative_and_small_differences_are_counted():
    assert difference().dropped == 2


def test_difference_on_a_net_without_cells_is_reported_apart():
    found = difference()
    assert [(first, second) for first, second, _ in found.untouched] == [("lg", "vdd")]
    assert found.untouched[0][2] == pytest.approx(0.5e-15)


def test_internal_nets_are_not_compared():
    found = difference()
    assert not any("net_" in first + second for first, second, _ in found.added + found.untouched)
    assert found.whole_more == pytest.approx(182.55e-15)


def test_every_net_touched_takes_all():
    found = difference(touched=TOUCHED | {"lg"})
    assert ("lg", "vdd") in [(first, second) for first, second, _ in found.added]
    assert not found.untouched


def test_different_ports_fail():
    body = (CASES / "body.spice").read_text().replace(".subckt core_body pad vdd vss lg", ".subckt core_body pad vdd vss")
    with pytest.raises(ValueError, match="ports"):
        difference(body=body)


# signoff extract

def test_failed_extraction_stops_the_script(monkeypatch):
    def refused(command, **options):
        return subprocess.CompletedProcess(command, 1, "FAIL  lna_core: the layout does not match the schematic\n", "")

    monkeypatch.setattr(extract_core.subprocess, "run", refused)
    with pytest.raises(SystemExit) as stopped:
        extract_core.extract(Path("build/extracted/lna_core_whole.toml"), Path("build/extracted/whole"))
    assert "lna_core_whole" in str(stopped.value)
