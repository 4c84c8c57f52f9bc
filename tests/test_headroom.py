import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dervish import headroom
from dervish.headroom import load_devices, main, save_lines

CASES = Path(__file__).parent / "cases"
CELL = (CASES / "headroom_cell.sp").read_text()

TIME = np.linspace(0, 2e-9, 201)
TONE = np.sin(2 * np.pi * 4e9 * TIME)


def write_raw(path, columns, plotname="Transient Analysis"):
    names = list(columns)
    lines = [
        "Title: headroom synthetic bench",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(TIME)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    lines.append("Values:")
    for point in range(len(TIME)):
        values = [np.broadcast_to(columns[name], TIME.shape)[point] for name in names]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines.extend(f"\t{value:.15e}" for value in values[1:])
    path.write_text("\n".join(lines) + "\n")


def bench_voltages(swap=False):
    """Pairs of like devices with unequal headroom, the worse one first unless swapped."""
    tight_npn = {"c": 0.5 + 0.2 * TONE, "e": 0.0}
    loose_npn = {"c": 0.9, "e": 0.2}
    tight_nmos = {"d": 0.3, "g": 0.7}
    loose_nmos = {"d": 0.6 + 0.1 * TONE, "g": 0.8}
    first_npn, second_npn = (loose_npn, tight_npn) if swap else (tight_npn, loose_npn)
    first_nmos, second_nmos = (loose_nmos, tight_nmos) if swap else (tight_nmos, loose_nmos)
    return {
        "time": TIME,
        "v(in)": 0.85 + 0.02 * TONE,
        "v(out)": 1.0,
        "v(vdd)": 1.2,
        "v(xdut.c1)": first_npn["c"],
        "v(xdut.e1)": first_npn["e"],
        "v(xdut.c2)": second_npn["c"],
        "v(xdut.e2)": second_npn["e"],
        "v(xdut.d1)": first_nmos["d"],
        "v(xdut.g1)": first_nmos["g"],
        "v(xdut.d2)": second_nmos["d"],
        "v(xdut.g2)": second_nmos["g"],
        "v(xdut.d3)": 0.6,
        "v(xdut.g3)": 0.1,
        "v(xdut.d4)": 0.6,
        "v(xdut.g4)": 0.5,
    }


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """tmp_path set up for ngspice with the kit's models, as signoff sets up a run."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert spiceinit.is_file(), f"no PDK at {pdk_root}"
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return tmp_path


@pytest.fixture
def deck(kit):
    path = kit / "bench.sp"
    path.write_text(CELL)
    return path


def run(capsys, *args):
    code = main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def worst(text, figure):
    return re.search(rf"^# worst {figure} device (\S+) value", text, re.MULTILINE).group(1)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_device_in_both_orders(tmp_path, deck, capsys, swap):
    write_raw(tmp_path / "headroom_hi.raw", bench_voltages(swap))
    write_raw(tmp_path / "headroom_lo.raw", bench_voltages(not swap))

    code, out, err = run(capsys, tmp_path, "--deck", deck)

    assert code == 0, err
    values = figures(out)
    for name in ("hi", "lo"):
        assert values[f"vce_min_{name}_v"] == pytest.approx(0.3, abs=1e-3)
        assert values[f"mos_margin_min_{name}_v"] == pytest.approx(0.3 - (0.7 - 0.45))
        assert values[f"lv_stress_max_{name}_v"] == pytest.approx(0.8)
    assert worst(out, "vce_min_hi_v") == ("xdut.xq2" if swap else "xdut.xq1")
    assert worst(out, "vce_min_lo_v") == ("xdut.xq1" if swap else "xdut.xq2")
    assert worst(out, "mos_margin_min_hi_v") == ("xdut.xn2" if swap else "xdut.xn1")
    assert worst(out, "lv_stress_max_hi_v") == ("xdut.xn1" if swap else "xdut.xn2")
    assert "# low vce hi device " + ("xdut.xq2" if swap else "xdut.xq1") in out
    assert "# off hi device xdut.xoff" in out
    assert "xdut.xoff" not in "".join(line for line in out.splitlines() if "margin" in line)


def test_window_flags_and_device_vth(tmp_path, deck, capsys):
    voltages = bench_voltages()
    voltages["v(xdut.c1)"] = np.where(TIME < 1e-9, 0.1, 0.9)
    voltages["v(xdut.g2)"] = 1.3
    voltages["v(@n.xdut.xn1.nsg13_lv_nmos[vth])"] = 0.75
    write_raw(tmp_path / "headroom_hi.raw", voltages)
    write_raw(tmp_path / "headroom_lo.raw", voltages)

    code, out, err = run(capsys, tmp_path, "--deck", deck, "--window", "0.9e-9")

    assert code == 0, err
    values = figures(out)
    assert values["vce_min_hi_v"] == pytest.approx(0.7)
    assert values["lv_stress_max_hi_v"] == pytest.approx(1.3)
    assert "# overstress hi device xdut.xn2 value 1.3" in out
    assert "# off hi device xdut.xn1" in out
    assert "device operating point for 1" in out

    code, out, err = run(capsys, tmp_path, "--deck", deck)
    assert figures(out)["vce_min_hi_v"] == pytest.approx(0.1)


def test_vth_override_and_triode(tmp_path, deck, capsys):
    write_raw(tmp_path / "headroom_hi.raw", bench_voltages())
    write_raw(tmp_path / "headroom_lo.raw", bench_voltages())

    code, out, err = run(capsys, tmp_path, "--deck", deck, "--vth", "sg13_lv_nmos=0.5", "--triode", "xdut.xn1")

    assert code == 0, err
    assert figures(out)["mos_margin_min_hi_v"] == pytest.approx(0.5 - (0.8 - 0.5), abs=1e-3)
    assert "# triode by design hi device xdut.xn1" in out


def test_signoff_reads_signoff_dir(tmp_path, deck, capsys, monkeypatch):
    write_raw(tmp_path / "headroom_hi.raw", bench_voltages())
    write_raw(tmp_path / "headroom_lo.raw", bench_voltages())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    code, out, err = run(capsys, "--signoff", "--deck", deck)

    assert code == 0, err
    assert set(figures(out)) == {
        f"{figure}_{name}_v" for figure in ("vce_min", "mos_margin_min", "lv_stress_max") for name in ("hi", "lo")}

    monkeypatch.delenv("SIGNOFF_DIR")
    assert run(capsys, "--signoff", "--deck", deck)[0] == 1


def test_missing_node_fails(tmp_path, deck, capsys):
    voltages = bench_voltages()
    del voltages["v(xdut.e2)"]
    write_raw(tmp_path / "headroom_hi.raw", voltages)
    write_raw(tmp_path / "headroom_lo.raw", bench_voltages())

    code, out, err = run(capsys, tmp_path, "--deck", deck)

    assert code == 1
    assert "v(xdut.e2)" in err


def test_missing_file_fails(tmp_path, deck, capsys):
    write_raw(tmp_path / "headroom_hi.raw", bench_voltages())

    code, out, err = run(capsys, tmp_path, "--deck", deck)

    assert code == 1
    assert "headroom_lo.raw" in err


def test_garbled_file_fails(tmp_path, deck, capsys):
    write_raw(tmp_path / "headroom_hi.raw", bench_voltages())
    write_raw(tmp_path / "headroom_lo.raw", bench_voltages())
    text = (tmp_path / "headroom_lo.raw").read_text()
    (tmp_path / "headroom_lo.raw").write_text(text[:len(text) // 2])

    code, out, err = run(capsys, tmp_path, "--deck", deck)

    assert code == 1
    assert "headroom_lo.raw" in err


def test_no_devices_fails(kit, capsys):
    deck = kit / "bench.sp"
    deck.write_text("resistors only\n.subckt cell a b\nr1 a b 1k\n.ends\nxdut x y cell\n.end\n")
    write_raw(kit / "headroom_hi.raw", {"time": TIME, "v(x)": 1.0, "v(y)": 0.0})
    write_raw(kit / "headroom_lo.raw", {"time": TIME, "v(x)": 1.0, "v(y)": 0.0})

    code, out, err = run(capsys, kit, "--deck", deck)

    assert code == 1
    assert "no npn13G2 or MOS device" in err


# Devices from ngspice's listing

def test_listing_gives_kit_devices(deck):
    devices = load_devices(deck, "xdut")

    assert [(device.name, device.model, device.terminals, device.element) for device in devices] == [
        ("xdut.xq1", "npn13g2", {"c": "v(xdut.c1)", "b": "v(in)", "e": "v(xdut.e1)"}, "q.xdut.xq1.qnpn13g2"),
        ("xdut.xq2", "npn13g2", {"c": "v(xdut.c2)", "b": "v(in)", "e": "v(xdut.e2)"}, "q.xdut.xq2.qnpn13g2"),
        ("xdut.xn1", "sg13_lv_nmos", {"d": "v(xdut.d1)", "g": "v(xdut.g1)", "s": None, "b": None},
         "n.xdut.xn1.nsg13_lv_nmos"),
        ("xdut.xn2", "sg13_lv_nmos", {"d": "v(xdut.d2)", "g": "v(xdut.g2)", "s": None, "b": None},
         "n.xdut.xn2.nsg13_lv_nmos"),
        ("xdut.xoff", "sg13_lv_nmos", {"d": "v(xdut.d3)", "g": "v(xdut.g3)", "s": None, "b": None},
         "n.xdut.xoff.nsg13_lv_nmos"),
        ("xdut.xp1", "sg13_lv_pmos", {"d": "v(xdut.d4)", "g": "v(xdut.g4)", "s": "v(vdd)", "b": "v(vdd)"},
         "n.xdut.xp1.nsg13_lv_pmos"),
    ]
    assert save_lines(devices)[1] == "+ @n.xdut.xn1.nsg13_lv_nmos[vth]"


def test_listing_deck_replaces_control_blocks():
    text = headroom.listing_deck((CASES / "headroom_kit.sp").read_text())

    lines = text.splitlines()
    assert "tran 5p 1n" not in lines and "write headroom_hi.raw" not in lines
    assert lines[-6:] == [".control", "set num_threads=1", "listing e", "quit 0", ".endc", ".end"]
    assert lines.count(".end") == 1


def test_saved_listing_reads_like_the_deck(tmp_path, deck, capsys):
    listing = tmp_path / "listing.log"
    listing.write_text(headroom.expanded_listing(deck.read_text(), deck.parent))
    write_raw(tmp_path / "headroom_hi.raw", bench_voltages())
    write_raw(tmp_path / "headroom_lo.raw", bench_voltages(True))

    from_deck = run(capsys, tmp_path, "--deck", deck)
    from_listing = run(capsys, tmp_path, "--listing", listing)

    assert from_deck[0] == 0, from_deck[2]
    assert from_listing == from_deck


def test_ngspice_failure_fails(deck, capsys):
    deck.write_text(CELL.replace("xdut in out vdd 0 cell", "xdut in out vdd 0 absent"))

    code, out, err = run(capsys, deck.parent, "--deck", deck)

    assert code == 1
    assert "unknown subckt" in err


def test_missing_listing_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path, "--listing", tmp_path / "listing.log")

    assert code == 1
    assert "listing.log" in err


@pytest.fixture
def listing(deck):
    return headroom.expanded_listing(deck.read_text(), deck.parent)


def cut_before_line(text, marker):
    assert marker in text
    return text[:text.rindex("\n", 0, text.index(marker)) + 1]


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "no expanded listing"),
    (lambda text: "\n".join(line for line in text.splitlines() if " : " not in line), "no expanded listing"),
    (lambda text: cut_before_line(text, " : .end"), "stops before its .end line"),
    (lambda text: cut_before_line(text, " : q.xdut.xq2.qnpn13g2"), "stops before its .end line"),
    (lambda text: text.replace(" : q.xdut.xq2.qnpn13g2", "\nq.xdut.xq2.qnpn13g2"), "cannot read the listing line"),
    (lambda text: text.replace("xdut.c2 in xdut.e2", "xdut.c2"), "cannot read the nodes of q.xdut.xq2.qnpn13g2"),
    (lambda text: text.replace("xdut.xn2:sg13g2_lv_nmos_psp", "sg13g2_lv_nmos_psp"),
     "cannot read the model card of n.xdut.xn2.nsg13_lv_nmos"),
])
def test_damaged_listing_fails(listing, damage, message):
    damaged = damage(listing)
    assert damaged != listing

    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.read_listing(damaged, "xdut")


def test_listing_without_the_instance_fails(listing):
    with pytest.raises(headroom.HeadroomError, match="holds no instance xfake"):
        headroom.read_listing(listing, "xfake")


# ngspice end to end

KIT_DECK = (CASES / "headroom_kit.sp").read_text()


def test_ngspice_node_names(kit, capsys):
    deck = kit / "bench.sp"
    deck.write_text(KIT_DECK)
    saves = "\n".join(save_lines(load_devices(deck, "xdut")))
    assert saves == ".save all\n+ @n.xdut.xcore.xm1.nsg13_lv_nmos[vth]"
    assert not (kit / "headroom_hi.raw").exists()
    deck.write_text(KIT_DECK.replace("* SAVES", saves))
    finished = subprocess.run(["ngspice", "-b", deck.name], cwd=kit, capture_output=True, text=True, timeout=20)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    shutil.copy(kit / "headroom_hi.raw", kit / "headroom_lo.raw")

    code, out, err = run(capsys, kit, "--deck", deck)

    assert code == 0, err
    assert "device operating point for all 1" in out
    assert worst(out, "vce_min_hi_v") == "xdut.xcore.xq1"
    assert worst(out, "mos_margin_min_lo_v") == "xdut.xcore.xm1"
    values = figures(out)
    assert 0.5 < values["vce_min_hi_v"] < 1.5
    assert 0.6 == pytest.approx(values["lv_stress_max_hi_v"], abs=0.5)


def test_more_ranges_need_every_file(tmp_path, deck, capsys):
    write_raw(tmp_path / "headroom_hi.raw", bench_voltages())
    write_raw(tmp_path / "headroom_lo.raw", bench_voltages())
    write_raw(tmp_path / "headroom_p1db_lo.raw", bench_voltages(True))

    code, out, err = run(capsys, tmp_path, "--deck", deck, "--ranges", "hi", "p1db_lo")
    assert code == 0, err
    values = figures(out)
    assert "lv_stress_max_p1db_lo_v" in values and "vce_min_lo_v" not in values

    code, out, err = run(capsys, tmp_path, "--deck", deck, "--ranges", "hi", "p1db_hi")
    assert code == 1
    assert "headroom_p1db_hi.raw" in err


def test_bench_deck_swaps_cells_and_saves(tmp_path):
    (tmp_path / "core.sp").write_text(".subckt core a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "top.sp").write_text(".subckt top a b\nxc a b core\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\nr9 a b 2k\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.include core.sp\n.include top.sp\nxdut x 0 top\n.save all\n+ @n.old[vth]\n.end\n")

    text = headroom.bench_deck(bench, header, netlist, tmp_path, [".save all", "+ @n.new[vth]"])

    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1:3] == [f".include {header.resolve()}", f".include {netlist.resolve()}"]
    assert f".include {(tmp_path / 'top.sp').resolve()}" in lines
    assert not any(line.endswith("core.sp") for line in lines)
    assert "+ @n.new[vth]" in lines and "+ @n.old[vth]" not in lines


def test_bench_deck_missing_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.include gone.sp\n.end\n")
    with pytest.raises(headroom.HeadroomError, match="gone.sp"):
        headroom.bench_deck(bench, netlist, netlist, tmp_path)


def test_bench_needs_signoff_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.end\n")
    code = headroom.main(["--signoff", "--bench", str(bench)])
    assert code == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_range_inverters_found_by_their_nets(kit, capsys):
    # Extracted devices have numbers for names, so the inverter driving
    # xsw_range must be known by that net alone.
    deck = kit / "bench.sp"
    voltages = bench_voltages()
    drain = voltages.pop("v(xdut.d1)")
    for net, triode in (("rng", False), ("xsw_range", True)):
        text = CELL
        for old, new in (("xn1 d1 g1 0 0", "x17 xsw_range g1 0 0"),
                         (".subckt cell in out vdd gnd", ".subckt cell in out vdd gnd xsw_range"),
                         ("xdut in out vdd 0 cell", f"xdut in out vdd 0 {net} cell")):
            assert old in text
            text = text.replace(old, new)
        deck.write_text(text)
        write_raw(kit / "headroom_hi.raw", {**voltages, f"v({net})": drain})
        write_raw(kit / "headroom_lo.raw", {**voltages, f"v({net})": drain})

        code, out, err = run(capsys, kit, "--deck", deck)

        assert code == 0, err
        assert ("# triode by design hi device xdut.x17" in out) == triode


def test_band_labels_the_report(tmp_path, deck, capsys):
    write_raw(tmp_path / "headroom_hi.raw", bench_voltages())
    write_raw(tmp_path / "headroom_lo.raw", bench_voltages())

    code, low, err = run(capsys, tmp_path, "--deck", deck)
    assert code == 0, err
    code, high, err = run(capsys, tmp_path, "--deck", deck, "--band", "hb")
    assert code == 0, err

    assert low.splitlines()[0] == "# band lb"
    assert high.splitlines()[0] == "# band hb"
    assert figures(high) == figures(low)
