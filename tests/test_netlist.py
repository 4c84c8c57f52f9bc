from pathlib import Path

import pytest

from dervish.netlist import NetlistError, flatten, read_deck, read_files

CASES = Path(__file__).parent / "cases"


def table(devices):
    return [(device.name, device.model, device.terminals) for device in devices]


def test_bench_flattens_to_known_devices():
    devices = flatten(read_deck(CASES / "headroom_bench.sp"), "xdut")

    assert table(devices) == [
        ("xdut.xcore.xa.xq1", "npn13g2",
         {"c": "v(xdut.xcore.xa.col)", "b": "v(in)", "e": "v(xdut.xcore.xa.emit)", "bn": None}),
        ("xdut.xcore.xa.xm1", "sg13_lv_nmos",
         {"d": "v(xdut.xcore.mid)", "g": "v(vbias)", "s": "v(xdut.xcore.xa.col)", "b": None}),
        ("xdut.xcore.xa.r1", "r", {"p": "v(xdut.xcore.xa.emit)", "n": None}),
        ("xdut.xcore.xb.xq1", "npn13g2",
         {"c": "v(xdut.xcore.xb.col)", "b": "v(xdut.xcore.mid)", "e": "v(xdut.xcore.xb.emit)", "bn": None}),
        ("xdut.xcore.xb.xm1", "sg13_lv_nmos",
         {"d": "v(out)", "g": "v(vbias)", "s": "v(xdut.xcore.xb.col)", "b": None}),
        ("xdut.xcore.xb.r1", "r", {"p": "v(xdut.xcore.xb.emit)", "n": None}),
        ("xdut.xcore.xr", "rppd", {"1": "v(xdut.xcore.mid)", "2": None, "bn": "v(xdut.xcore.sub)"}),
        ("xdut.xcore.c1", "c", {"p": "v(out)", "n": "v(supply)"}),
        ("xdut.xcp", "cap_cmim", {"plus": "v(in)", "minus": None}),
    ]
    assert devices[0].params == "Nx=1 le=0.9u"
    assert devices[1].params == "w={2*wunit} l=0.13u ng=2"
    assert devices[2].primitive and not devices[0].primitive
    assert devices[-1].params == "w=10u l=10u"


def test_second_instance_and_control_block():
    netlist = read_deck(CASES / "headroom_bench.sp")

    assert [element.name for element in netlist.elements] == ["vsup", "xdut", "xother"]
    other = flatten(netlist, "xother")
    assert other[0].terminals["b"] == "v(in)"
    assert other[4].terminals["d"] is None
    assert other[7].terminals == {"p": None, "n": "v(supply)"}
    with pytest.raises(NetlistError, match="no top-level instance"):
        flatten(netlist, "xfake")


def test_circuit_files_without_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("xdut n1 n2 n3 0 top\n")
    netlist = read_files([CASES / "headroom_cells.sp", deck])

    assert len(flatten(netlist, "xdut")) == 9


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_include_from_project_root(tmp_path):
    write(tmp_path, "circuits/leaf.sp", ".subckt leaf a b\nxq a b 0 0 npn13G2\n.ends\n")
    deck = write(tmp_path, "benches/bench.sp", "title\n.include circuits/leaf.sp\nxdut x y leaf\n")

    with pytest.raises(NetlistError, match="cannot find included file"):
        read_deck(deck)
    devices = flatten(read_deck(deck, search=[tmp_path]), "xdut")
    assert devices[0].name == "xdut.xq"


@pytest.mark.parametrize("text, message", [
    ("t\n.subckt leaf a b\nr1 a b 1k\n.ends\nxdut x leaf\n", "connects 1 nodes, leaf"),
    ("t\n.subckt leaf a b\nxq a b 0 npn13G2\n.ends\nxdut x y leaf\n", "connects 3 nodes, npn13g2 has 4"),
    ("t\n.include nowhere.sp\n", "cannot find included file nowhere.sp"),
    ("t\n.subckt leaf a b\nr1 a b 1k\nxdut x y leaf\n", "has no .ends"),
    ("t\n.subckt leaf a b\n.subckt inner c\n.ends\n.ends\n", "nested definitions"),
    ("t\n.subckt leaf a b\n.ends other\n", "closes leaf"),
    ("t\n+ r1 a b 1k\n", "nothing to continue"),
    ("t\nxdut x y leaf w={1+\n", "unbalanced"),
])
def test_bad_netlists_raise(tmp_path, text, message):
    deck = write(tmp_path, "deck.sp", text)

    with pytest.raises(NetlistError, match=message):
        flatten(read_deck(deck), "xdut")


def test_missing_deck(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist file"):
        read_deck(tmp_path / "absent.sp")


CONDITIONAL = """conditional bench
.param chosen=0
.subckt leaf a b flow=0
.if (flow > 0)
xq a b 0 0 npn13G2
.elseif (flow == 0 && chosen < 1)
xm a b 0 0 sg13_lv_nmos
.else
r1 a b 1k
.endif
.ends
xdut x y leaf flow={chosen + 4g}
xtwo x y leaf
"""


def test_conditional_blocks_follow_parameters(tmp_path):
    netlist = read_deck(write(tmp_path, "deck.sp", CONDITIONAL))

    assert [device.model for device in flatten(netlist, "xdut")] == ["npn13g2"]
    assert [device.model for device in flatten(netlist, "xtwo")] == ["sg13_lv_nmos"]


def test_unknown_parameter_in_condition_fails(tmp_path):
    deck = write(tmp_path, "deck.sp", CONDITIONAL.replace("(flow > 0)", "(speed > 0)"))

    with pytest.raises(NetlistError, match="parameter speed has no known value"):
        flatten(read_deck(deck), "xdut")


def test_unterminated_conditional_fails(tmp_path):
    deck = write(tmp_path, "deck.sp", CONDITIONAL.replace(".endif\n", ""))

    with pytest.raises(NetlistError, match="inside the .if block"):
        read_deck(deck)
