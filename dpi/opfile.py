"""The operating-point file: the tool writes the ngspice control code that prints it, and reads it.

Format (plain text, one value a line, as ngspice's `print` writes it):

    * any comment line (also '#')
    dpi-op-begin version=1 values=N
    @DEVICE[PARAM] = VALUE          N lines, in the order the control code asks for them
    dpi-op-end values=N
    dpi-nodes-begin
    NODE = VALUE                    node voltages from `print all` (branch currents are skipped)
    dpi-nodes-end

Every value is what ngspice evaluated at the run's corner and temperature:
- MOS (BSIM4 inside the kit's subcircuits): gm, gds, gmbs, vds, the intrinsic charge derivatives
  cXY = dQX/dVY for X, Y in g, d, s, b, the overlap capacitances cgso, cgdo, cgbo, the junction
  capacitances capbd, capbs and the junction conductances gbd, gbs. ngspice scales them by m.
  The kit's models set rbodymod=1, so the junction capacitances sit on internal body nodes behind
  the body resistances (about 50 Ohm each): the tool lumps them on the external body terminal.
  The drain and source series resistances (rsh x nrd, a few Ohm) are not read and not modelled.
- R: `resistance` and `ac` are the values at the model's nominal temperature (ngspice does not
  report the temperature-corrected value), so the tool also reads temp, dtemp, tc1, tc2, tce, scale
  and m of the instance and tnom, tc1, tc2, tce of its model, and applies ngspice's formula; where a
  current flows, the value is cross-checked against V/I from the same operating point.
- C: `capacitance` (ngspice includes m and the temperature coefficients in it).
- L: `inductance` and m. D: gd and cd (m must be 1). G: gain.

A line that does not parse, a missing end marker (a truncated file), a missing device or parameter,
or a non-finite value raises DpiError naming the line or the item.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from . import DpiError, read_text
from .netlist import Netlist

VERSION = 1

MOS_PARAMS = ("gm", "gds", "gmbs", "vds",
              "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
              "cbg", "cbd", "cbs", "cbb",
              "cgso", "cgdo", "cgbo", "capbd", "capbs", "gbd", "gbs")
R_PARAMS = ("resistance", "ac", "m", "scale", "temp", "dtemp", "tc1", "tc2", "tce", "i")
R_MODEL_PARAMS = ("tnom", "tc1", "tc2", "tce")
C_PARAMS = ("capacitance",)
L_PARAMS = ("inductance", "m")
D_PARAMS = ("gd", "cd", "m")
G_PARAMS = ("gain",)
PARAMS = {"m": MOS_PARAMS, "r": R_PARAMS, "c": C_PARAMS, "l": L_PARAMS, "d": D_PARAMS, "g": G_PARAMS}

_VALUE_LINE = re.compile(r"^@(?P<dev>[^\[\]\s]+)\[(?P<par>[a-z0-9_]+)\]\s*=\s*(?P<val>\S+)\s*$")
_NODE_LINE = re.compile(r"^(?P<node>[^\s=]+)\s*=\s*(?P<val>\S+)\s*$")


def requested(net: Netlist) -> list:
    """(device, parameter) pairs the tool needs from ngspice for this netlist, in order."""
    items = []
    models = []
    for e in net.elements:
        for p in PARAMS.get(e.kind, ()):
            items.append((e.name, p))
        if e.kind == "r" and e.model and e.model not in models:
            models.append(e.model)
    for mname in models:
        for p in R_MODEL_PARAMS:
            items.append((mname, p))
    return items


def control_code(net: Netlist, path: str) -> list:
    """ngspice .control lines (to follow an `op`) that write the operating-point file `path`."""
    items = requested(net)
    lines = ["set width=1000", "set numdgt=12",
             f"echo dpi-op-begin version={VERSION} values={len(items)} > {path}"]
    for dev, par in items:
        lines.append(f"print @{dev}[{par}] >> {path}")
    lines.append(f"echo dpi-op-end values={len(items)} >> {path}")
    lines.append(f"echo dpi-nodes-begin >> {path}")
    lines.append(f"print all >> {path}")
    lines.append(f"echo dpi-nodes-end >> {path}")
    return lines


@dataclass
class OperatingPoint:
    values: dict = field(default_factory=dict)   # (device, param) -> float
    nodes: dict = field(default_factory=dict)    # node -> volts
    source: str = ""

    def get(self, dev: str, par: str) -> float:
        key = (dev.lower(), par.lower())
        if key not in self.values:
            if not any(d == key[0] for d, _ in self.values):
                raise DpiError(f"{self.source}: device {dev} is missing from the operating-point file")
            raise DpiError(f"{self.source}: parameter {par} of {dev} is missing from the operating-point file")
        return self.values[key]

    def voltage(self, node: str):
        if node == "0":
            return 0.0
        return self.nodes.get(node.lower())


def _float(text: str, where: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise DpiError(f"{where}: value {text!r} is not a number") from None
    if not math.isfinite(v):
        raise DpiError(f"{where}: value {text!r} is not finite")
    return v


def parse_opfile(text: str, source: str = "<op>") -> OperatingPoint:
    op = OperatingPoint(source=source)
    state = "before"
    expected = None
    for i, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        where = f"{source} line {i}"
        if not line or line[0] in "*#":
            continue
        if state == "before":
            m = re.match(r"^dpi-op-begin\s+version=(\d+)\s+values=(\d+)$", line)
            if not m:
                raise DpiError(f"{where}: expected 'dpi-op-begin version=1 values=N', found {line[:60]!r}")
            if int(m.group(1)) != VERSION:
                raise DpiError(f"{where}: operating-point file version {m.group(1)}, the tool reads {VERSION}")
            expected = int(m.group(2))
            state = "values"
            continue
        if state == "values":
            m = re.match(r"^dpi-op-end\s+values=(\d+)$", line)
            if m:
                if int(m.group(1)) != expected or len(op.values) != expected:
                    raise DpiError(f"{where}: {len(op.values)} values read, {expected} expected "
                                   f"(ngspice could not print some; see its log)")
                state = "after"
                continue
            m = _VALUE_LINE.match(line)
            if not m:
                raise DpiError(f"{where}: not a '@device[param] = value' line: {line[:60]!r}")
            key = (m.group("dev").lower(), m.group("par").lower())
            if key in op.values:
                raise DpiError(f"{where}: {key[0]}[{key[1]}] appears twice")
            op.values[key] = _float(m.group("val"), where)
            continue
        if state == "after":
            if line == "dpi-nodes-begin":
                state = "nodes"
                continue
            raise DpiError(f"{where}: expected 'dpi-nodes-begin', found {line[:60]!r}")
        if state == "nodes":
            if line == "dpi-nodes-end":
                state = "done"
                continue
            m = _NODE_LINE.match(line)
            if not m:
                raise DpiError(f"{where}: not a 'node = value' line: {line[:60]!r}")
            name = m.group("node").lower()
            if "#" in name:
                continue   # branch currents and BSIM4's internal body nodes
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            op.nodes[name] = _float(m.group("val"), where)
            continue
        if state == "done":
            raise DpiError(f"{where}: text after 'dpi-nodes-end': {line[:60]!r}")
    if state == "before":
        raise DpiError(f"{source}: no 'dpi-op-begin' line: not an operating-point file of this tool")
    if state == "values":
        raise DpiError(f"{source}: truncated: {len(op.values)} of {expected} values and no 'dpi-op-end' line")
    if state in ("after", "nodes"):
        raise DpiError(f"{source}: truncated: the node-voltage section does not end with 'dpi-nodes-end'")
    return op


def read_opfile(path) -> OperatingPoint:
    return parse_opfile(read_text(path, "the operating-point file"), source=str(path))
