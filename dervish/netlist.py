"""SPICE netlist reader that flattens an instance down to the PDK devices."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    """A netlist that cannot be read or does not connect up."""


# ngspice 45 maps both names to node 0, even where a subcircuit uses one as a port
GROUND = {"0", "gnd"}

# Terminal names of the PDK subcircuits, in port order
KIT_PORTS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "npn13g2l": ("c", "b", "e", "bn"),
    "npn13g2v": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
    "cparasitic": ("plus", "minus"),
}

# Terminal names of the primitive elements, by first letter
PRIMITIVE_PORTS = {
    "r": ("p", "n"),
    "c": ("p", "n"),
    "l": ("p", "n"),
    "v": ("p", "n"),
    "i": ("p", "n"),
    "b": ("p", "n"),
    "d": ("a", "k"),
    "f": ("p", "n"),
    "h": ("p", "n"),
    "e": ("p", "n", "cp", "cn"),
    "g": ("p", "n", "cp", "cn"),
    "j": ("d", "g", "s"),
    "m": ("d", "g", "s", "b"),
    "q": ("c", "b", "e"),
    "t": ("p1", "n1", "p2", "n2"),
    "k": (),
}


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: str
    where: str


@dataclass
class Conditional:
    """An .if block; each branch is a condition (None for .else) and its elements."""
    branches: list
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    params: str
    where: str
    elements: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    terminals: dict
    params: str
    primitive: bool = False


@dataclass
class Netlist:
    subckts: dict = field(default_factory=dict)
    elements: list = field(default_factory=list)
    globals: set = field(default_factory=set)
    params: dict = field(default_factory=dict)
    files: list = field(default_factory=list)


# Tokens

def _strip_comment(line):
    depth = 0
    quote = None
    for index, char in enumerate(line):
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        elif char == ";" and depth == 0:
            return line[:index]
        elif char == "$" and depth == 0 and (index == 0 or line[index - 1] in " \t"):
            return line[:index]
    return line


def _tokens(text, where):
    """Split on blanks, keeping (...), {...} and quoted groups whole and key=value together."""
    tokens = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
            current += char
        elif char in "({":
            depth += 1
            current += char
        elif char in ")}":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced brackets")
            current += char
        elif char in " \t,=" and depth == 0:
            if current:
                tokens.append(current)
                current = ""
            if char == "=":
                tokens.append("=")
        else:
            current += char
    if depth or quote:
        raise NetlistError(f"{where}: unbalanced brackets or quotes")
    if current:
        tokens.append(current)

    # join `key = value` into one token
    joined = []
    index = 0
    while index < len(tokens):
        if tokens[index] == "=":
            if not joined or index + 1 >= len(tokens):
                raise NetlistError(f"{where}: dangling '='")
            joined[-1] = f"{joined[-1]}={tokens[index + 1]}"
            index += 2
        else:
            joined.append(tokens[index])
            index += 1
    return joined


def _logical_lines(path, title):
    """Lines of one file with comments removed and continuations joined."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    if title and lines:
        lines = lines[1:]
        first = 2
    else:
        first = 1

    logical = []
    for number, raw in enumerate(lines, start=first):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body = _strip_comment(stripped).strip()
        if stripped.startswith("+"):
            if not logical:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            logical[-1][1] += " " + body[1:]
        elif body:
            logical.append([number, body])
    return [(f"{path}:{number}", body) for number, body in logical]


# Parameters

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
FUNCTIONS = {"min": min, "max": max, "abs": abs, "sqrt": math.sqrt, "exp": math.exp,
             "log": math.log, "floor": math.floor, "ceil": math.ceil, "pow": math.pow}
EXPRESSION_TOKEN = re.compile(
    r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>[a-z]*)"
    r"|(?P<name>[a-z_][a-z0-9_]*)"
    r"|(?P<operator>==|!=|<=|>=|&&|\|\||\*\*|[-+*/%<>!(),]))", re.IGNORECASE)


def _scaled(number, suffix):
    suffix = suffix.lower()
    for unit in ("meg", "mil"):
        if suffix.startswith(unit):
            return float(number) * SCALE[unit]
    return float(number) * SCALE.get(suffix[:1], 1.0)


def evaluate(text, scope, where):
    """Value of a parameter expression; names come from `scope` (None marks one unknown)."""
    text = text.strip()
    if text[:1] in "{'\"" and text[-1:] in "}'\"":
        text = text[1:-1]
    parts = []
    position = 0
    while position < len(text.rstrip()):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match or match.end() == position:
            raise NetlistError(f"{where}: cannot read the expression {text!r}")
        position = match.end()
        if match.group("number"):
            parts.append(repr(_scaled(match.group("number"), match.group("suffix"))))
        elif match.group("name"):
            name = match.group("name").lower()
            if name in FUNCTIONS:
                parts.append(name)
            elif scope.get(name) is None:
                raise NetlistError(f"{where}: parameter {name} has no known value in {text!r}")
            else:
                parts.append(repr(scope[name]))
        else:
            operator = match.group("operator")
            parts.append({"&&": " and ", "||": " or ", "!": " not "}.get(operator, operator))
    try:
        return float(eval(" ".join(parts), {"__builtins__": {}}, dict(FUNCTIONS)))
    except Exception:
        raise NetlistError(f"{where}: cannot evaluate {text!r}") from None


def _assignments(text):
    pairs = {}
    for token in _tokens(text, "parameters") if text else []:
        name, _, value = token.partition("=")
        pairs[name.lower()] = value
    return pairs


def _bind(assignments, outer, inner, where):
    """Parameter values, each evaluated in `outer`, or None where that is not possible."""
    scope = dict(inner)
    for name, text in assignments.items():
        try:
            scope[name] = evaluate(text, {**outer, **scope} if outer is inner else outer, where)
        except NetlistError:
            scope[name] = None
    return scope


def _select(elements, scope):
    """Elements with every .if block resolved for this parameter scope."""
    chosen = []
    for element in elements:
        if not isinstance(element, Conditional):
            chosen.append(element)
            continue
        for condition, branch in element.branches:
            if condition is None or evaluate(condition, scope, element.where):
                chosen.extend(_select(branch, scope))
                break
    return chosen


# Reading

def _is_param(token):
    return "=" in token and not token.startswith(("{", "'", '"'))


def _parse_element(tokens, where):
    name = tokens[0].lower()
    letter = name[0]
    if letter == "x":
        body = tokens[1:]
        while body and body[0].lower() == "params:":
            body = body[1:]
        split = len(body)
        for index, token in enumerate(body):
            if _is_param(token) or token.lower() == "params:":
                split = index
                break
        if split < 1:
            raise NetlistError(f"{where}: instance {name} names no subcircuit")
        params = " ".join(token for token in body[split:] if token.lower() != "params:")
        nodes = [node.lower() for node in body[:split - 1]]
        return Element(name, nodes, body[split - 1].lower(), params, where)

    if letter not in PRIMITIVE_PORTS:
        raise NetlistError(f"{where}: unknown element type {tokens[0]!r}")
    count = len(PRIMITIVE_PORTS[letter])
    if letter == "k":
        return Element(name, [], "k", " ".join(tokens[1:]), where)
    if len(tokens) < count + 1:
        raise NetlistError(f"{where}: {name} has fewer than {count} nodes")
    nodes = [node.lower() for node in tokens[1:count + 1]]
    rest = tokens[count + 1:]
    model = letter
    if letter in "dmjq" and rest:
        model = rest[0].lower()
        rest = rest[1:]
    return Element(name, nodes, model, " ".join(rest), where)


def _resolve_include(target, including, search):
    target = target.strip("'\"")
    candidate = Path(os.path.expandvars(target))
    if candidate.is_absolute():
        return candidate if candidate.is_file() else None
    for folder in [Path(including).parent, *search]:
        if (folder / candidate).is_file():
            return folder / candidate
    return None


def _kit_model_folder():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


class _Reader:
    def __init__(self, search):
        self.search = [Path(folder) for folder in search]
        self.netlist = Netlist()
        self.open = []

    def _target(self, current, blocks):
        if blocks:
            return blocks[-1].branches[-1][1]
        return current.elements if current else self.netlist.elements

    def read(self, path, title):
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist file")
        resolved = path.resolve()
        if resolved in self.open:
            raise NetlistError(f"{path}: includes itself")
        self.open.append(resolved)
        self.netlist.files.append(path)

        current = None
        in_control = False
        blocks = []
        for where, line in _logical_lines(path, title):
            tokens = _tokens(line, where)
            keyword = tokens[0].lower()

            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
                continue

            if blocks and keyword in (".subckt", ".ends", ".include", ".inc", ".global", ".param", ".end"):
                raise NetlistError(f"{where}: {keyword} inside the .if block of {blocks[-1].where}")

            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current.name} ({current.where}), nested definitions are not supported")
                if len(tokens) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                name = tokens[1].lower()
                ports = []
                params = []
                for token in tokens[2:]:
                    if token.lower() == "params:":
                        continue
                    if _is_param(token):
                        params.append(token)
                    elif params:
                        raise NetlistError(f"{where}: port {token!r} after parameters")
                    else:
                        ports.append(token.lower())
                if name in self.netlist.subckts:
                    raise NetlistError(f"{where}: subcircuit {name} defined again, first at {self.netlist.subckts[name].where}")
                current = Subckt(name, ports, " ".join(params), where)
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends without .subckt")
                if len(tokens) > 1 and tokens[1].lower() != current.name:
                    raise NetlistError(f"{where}: .ends {tokens[1]} closes {current.name}")
                self.netlist.subckts[current.name] = current
                current = None
            elif keyword in (".include", ".inc"):
                if len(tokens) < 2:
                    raise NetlistError(f"{where}: .include without a file")
                target = _resolve_include(tokens[1], path, self.search)
                if target is None:
                    if _resolve_include(tokens[1], path, [_kit_model_folder()]) is not None:
                        continue
                    raise NetlistError(f"{where}: cannot find included file {tokens[1]}")
                self.read(target, title=False)
            elif keyword == ".global":
                self.netlist.globals.update(token.lower() for token in tokens[1:])
            elif keyword == ".if":
                block = Conditional([(line.split(None, 1)[1] if len(tokens) > 1 else "", [])], where)
                self._target(current, blocks).append(block)
                blocks.append(block)
            elif keyword in (".elseif", ".else", ".endif"):
                if not blocks or blocks[-1].branches[-1][0] is None and keyword != ".endif":
                    raise NetlistError(f"{where}: {keyword} without a matching .if")
                if keyword == ".elseif":
                    blocks[-1].branches.append((line.split(None, 1)[1] if len(tokens) > 1 else "", []))
                elif keyword == ".else":
                    blocks[-1].branches.append((None, []))
                else:
                    blocks.pop()
            elif keyword == ".param":
                text = line.split(None, 1)[1] if len(tokens) > 1 else ""
                if current is not None:
                    current.params = f"{current.params} {text}".strip()
                else:
                    self.netlist.params.update(_assignments(text))
            elif keyword == ".end":
                break
            elif keyword.startswith("."):
                # .lib (PDK corners), .param, .option, analyses and the like
                continue
            else:
                self._target(current, blocks).append(_parse_element(tokens, where))

        if blocks:
            raise NetlistError(f"{path}: .if of {blocks[-1].where} has no .endif")
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current.name} ({current.where}) has no .ends")
        self.open.pop()


def read_deck(path, search=()):
    """A testbench deck, whose first line is the title, with everything it includes."""
    reader = _Reader(search)
    reader.read(path, title=True)
    return reader.netlist


def read_files(paths, search=()):
    """Circuit files that hold subcircuits only, so with no title line."""
    reader = _Reader(search)
    for path in paths:
        reader.read(path, title=False)
    return reader.netlist


# Flattening

def vector(node):
    """The ngspice vector of a flattened node, or None for ground."""
    return None if node is None else f"v({node})"


def flatten(netlist, top):
    """Every leaf device below the top-level instance `top`, in netlist order."""
    top = top.lower()
    scope = _bind(netlist.params, {}, {}, "deck parameters")
    matches = [element for element in _select(netlist.elements, scope) if element.name == top]
    if not matches:
        raise NetlistError(f"no top-level instance {top}")
    element = matches[0]

    def outer(node):
        if node in GROUND:
            return None
        return node

    devices = []
    _expand(netlist, element, "", [outer(node) for node in element.nodes], devices, [], scope)
    return devices


def _expand(netlist, element, prefix, nodes, devices, stack, scope):
    name = prefix + element.name
    model = element.model

    if element.name[0] != "x":
        terminals = PRIMITIVE_PORTS.get(element.name[0], ())
        mapped = {terminal: vector(node) for terminal, node in zip(terminals, nodes)}
        devices.append(Device(name, model, mapped, element.params, primitive=True))
        return

    if model not in netlist.subckts:
        ports = KIT_PORTS.get(model)
        if ports is None:
            ports = tuple(str(number) for number in range(1, len(nodes) + 1))
        elif len(ports) != len(nodes):
            raise NetlistError(f"{element.where}: {name} connects {len(nodes)} nodes, {model} has {len(ports)} ports")
        mapped = {terminal: vector(node) for terminal, node in zip(ports, nodes)}
        devices.append(Device(name, model, mapped, element.params))
        return

    subckt = netlist.subckts[model]
    if model in stack:
        raise NetlistError(f"{element.where}: {model} instantiates itself")
    if len(subckt.ports) != len(nodes):
        raise NetlistError(
            f"{element.where}: {name} connects {len(nodes)} nodes, "
            f"{model} ({subckt.where}) has {len(subckt.ports)} ports")
    binding = dict(zip(subckt.ports, nodes))
    inner_scope = _bind(_assignments(subckt.params), scope, scope, subckt.where)
    inner_scope = _bind(_assignments(element.params), scope, inner_scope, element.where)

    def inner(node):
        if node in GROUND:
            return None
        if node in binding:
            return binding[node]
        if node in netlist.globals:
            return node
        return f"{name}.{node}"

    for child in _select(subckt.elements, inner_scope):
        _expand(netlist, child, name + ".", [inner(node) for node in child.nodes], devices, stack + [model], inner_scope)
