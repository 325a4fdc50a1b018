"""Flattened SPICE netlists: ngspice's `listing expand` output, or a plain flat deck.

Only the topology is taken from the netlist text (element kind, name, nodes, model); every value
comes from the operating-point file, as ngspice evaluated it (see opfile). The kit's subcircuits
are flattened by ngspice, so a MOS of the kit appears as one BSIM4 element, e.g.
`m.xdut.xs1.xm1.msky130_fd_pr__nfet_01v8 d g s b xdut.xs1.xm1:nshort_model ...`.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

from . import DpiError, read_text

GROUND = "0"

# Number of nodes of each element kind that the tool models.
_NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "g": 4, "m": 4}
_UNSUPPORTED = {
    "x": "a subcircuit call: the netlist is not flattened (use ngspice's `listing expand`)",
    "e": "a voltage-controlled voltage source",
    "f": "a current-controlled current source",
    "h": "a current-controlled voltage source",
    "b": "a behavioural source",
    "k": "a mutual inductance",
    "q": "a bipolar transistor",
    "j": "a JFET",
    "s": "a voltage-controlled switch",
    "w": "a current-controlled switch",
    "t": "a transmission line",
    "a": "an XSPICE code model",
    "n": "an OSDI/Verilog-A device",
}
_LISTING_PREFIX = re.compile(r"^\s*\d+\s*:\s?")
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[a-zA-Z]*$")
# Directives that carry no topology and are skipped.
_SKIPPED = (".option", ".options", ".end", ".temp", ".param", ".global", ".title", ".op",
            ".ac", ".dc", ".tran", ".noise", ".save", ".print", ".plot", ".meas", ".measure",
            ".ic", ".nodeset", ".func", ".csparam", ".width", ".probe")


@dataclass
class Element:
    kind: str            # one letter: r c l v i d g m
    name: str            # as ngspice names it, lower case (e.g. m.xdut.xm1.msky130_fd_pr__nfet_01v8)
    nodes: tuple         # node names, lower case; ground is "0"
    model: str | None    # model name where the element names one (r, d, m), else None
    line: int            # line number in the netlist file


@dataclass
class Netlist:
    title: str
    elements: list = field(default_factory=list)
    model_types: dict = field(default_factory=dict)   # model base name -> type (nmos, pmos, r, d, ...)
    model_levels: dict = field(default_factory=dict)  # model base name -> level (MOS only)
    source: str = ""

    def element(self, name: str) -> Element:
        name = name.lower()
        for e in self.elements:
            if e.name == name:
                return e
        raise DpiError(f"{self.source}: no element named {name!r} in the netlist")

    def nodes(self) -> list:
        seen = {}
        for e in self.elements:
            for n in e.nodes:
                seen.setdefault(n, None)
        return list(seen)

    def mos_type(self, e: Element) -> str:
        base = _model_base(e.model)
        t = self.model_types.get(base)
        if t not in ("nmos", "pmos"):
            raise DpiError(f"{self.source} line {e.line}: MOS {e.name} uses model {e.model!r}, "
                           f"whose .model card (nmos or pmos) is not in the netlist")
        level = self.model_levels.get(base)
        if level != "54" and level != "14":
            raise DpiError(f"{self.source} line {e.line}: MOS {e.name}: model {e.model!r} is level "
                           f"{level}; the tool models BSIM4 (level 54) only")
        return t


def _model_base(name: str | None) -> str:
    """Binned model cards are named NAME.1, NAME.2, ...: the element names NAME."""
    if name is None:
        return ""
    m = re.match(r"^(.*)\.\d+$", name)
    return m.group(1) if m else name


def _is_value(tok: str) -> bool:
    return bool(_NUMBER.match(tok)) or tok.startswith("{") or "=" in tok


def parse_netlist(text: str, source: str = "<netlist>") -> Netlist:
    """Parse a flattened netlist. Raises DpiError, naming the line, on anything it cannot read."""
    lines = text.splitlines()
    if not lines:
        raise DpiError(f"{source}: the netlist is empty")
    title = _LISTING_PREFIX.sub("", lines[0]).strip()
    net = Netlist(title=title, source=source)
    # Join continuation lines ('+' in column 1) onto their element, keeping the first line number.
    logical = []
    for i, raw in enumerate(lines[1:], start=2):
        s = _LISTING_PREFIX.sub("", raw).strip() if _LISTING_PREFIX.match(raw) else raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not logical:
                raise DpiError(f"{source} line {i}: continuation line with nothing to continue")
            logical[-1][1] += " " + s[1:]
            continue
        logical.append([i, s])
    names = set()
    in_control = False
    for i, s in logical:
        low = s.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if low.startswith("."):
            word = low.split()[0]
            if word == ".model":
                toks = re.split(r"[\s(]+", low)
                if len(toks) < 3:
                    raise DpiError(f"{source} line {i}: .model card without a type: {s[:80]!r}")
                base = _model_base(toks[1])
                net.model_types[base] = toks[2]
                lv = re.search(r"\blevel\s*=\s*([0-9.]+)", low)
                if lv:
                    net.model_levels[base] = str(int(float(lv.group(1))))
                continue
            if word in (".subckt", ".ends", ".include", ".inc", ".lib", ".endl"):
                raise DpiError(f"{source} line {i}: {word} in the netlist: it is not flattened "
                               f"(use ngspice's `listing expand`)")
            if word in _SKIPPED:
                continue
            raise DpiError(f"{source} line {i}: unknown directive {word!r}")
        toks = low.split()
        name = toks[0]
        kind = name[0]
        if kind in _UNSUPPORTED:
            raise DpiError(f"{source} line {i}: {name} is {_UNSUPPORTED[kind]}, which the tool does not model")
        if kind not in _NODE_COUNT:
            raise DpiError(f"{source} line {i}: unknown element {name!r}")
        n = _NODE_COUNT[kind]
        if len(toks) < n + 1:
            raise DpiError(f"{source} line {i}: {name} needs {n} nodes: {s[:80]!r}")
        nodes = tuple(toks[1:1 + n])
        for nd in nodes:
            if "=" in nd or nd.startswith("{"):
                raise DpiError(f"{source} line {i}: {name} has too few nodes: {s[:80]!r}")
        model = None
        rest = toks[1 + n:]
        if kind in ("m", "d"):
            if not rest or _is_value(rest[0]):
                raise DpiError(f"{source} line {i}: {name} names no model")
            model = rest[0]
        elif kind == "r" and rest and not _is_value(rest[0]):
            model = rest[0]
        if name in names:
            raise DpiError(f"{source} line {i}: element {name} appears twice")
        names.add(name)
        net.elements.append(Element(kind, name, nodes, model, i))
    if not net.elements:
        raise DpiError(f"{source}: the netlist has no elements")
    return net


def read_netlist(path) -> Netlist:
    return parse_netlist(read_text(path, "the netlist"), source=str(path))
