"""Linearised networks: node admittances Y(s) = G + sC (+ 1/(sL)) and the ideal sources.

Convention: row n of Y holds the currents leaving node n through the elements, so that
sum_m Y_nm V_m = (current injected into n from outside). A term is a triple (g, c, gamma) meaning
g + s c + gamma / s; its parts are floats (numeric path) or sympy expressions (symbolic path).

Ideal voltage sources tie nodes: a source to ground makes its node an AC ground (or the input),
a floating one joins its two nodes into a supernode whose KCL row is the sum of theirs
(reduction of AC-ground nodes first, as the method asks: supplies and DC sources
carry no signal). Current sources are open unless one is the input.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import DpiError
from .netlist import GROUND, Netlist
from .opfile import OperatingPoint


def _add(t, u):
    return (t[0] + u[0], t[1] + u[1], t[2] + u[2])


def _scale(t, k):
    return (t[0] * k, t[1] * k, t[2] * k)


def _is_zero(t):
    return all((isinstance(x, (int, float)) and x == 0) for x in t)


@dataclass
class Network:
    stamps: dict = field(default_factory=dict)      # (row, col) -> term; node names
    vsources: list = field(default_factory=list)    # (name, p, n): V(p) - V(n) = source
    isources: list = field(default_factory=list)    # (name, p, n): current from p through the source to n
    inductors: list = field(default_factory=list)   # (name, a, b, L), also stamped as 1/(sL)
    branches: list = field(default_factory=list)    # (name, a, b, term): two-terminal elements, for reports
    notes: list = field(default_factory=list)

    # -- stamping ---------------------------------------------------------------------------
    def y(self, row, col, g=0, c=0, gamma=0):
        if row == GROUND or col == GROUND:
            return
        key = (row, col)
        self.stamps[key] = _add(self.stamps.get(key, (0, 0, 0)), (g, c, gamma))

    def admittance(self, a, b, g=0, c=0, gamma=0, name=None):
        """A two-terminal admittance g + sc + gamma/s between a and b."""
        self.y(a, a, g, c, gamma)
        self.y(b, b, g, c, gamma)
        self.y(a, b, -g, -c, -gamma)
        self.y(b, a, -g, -c, -gamma)
        if name is not None:
            self.branches.append((name, a, b, (g, c, gamma)))

    def conductance(self, a, b, g, name=None):
        self.admittance(a, b, g=g, name=name)

    def capacitance(self, a, b, c, name=None):
        self.admittance(a, b, c=c, name=name)

    def inductance(self, a, b, L, name=None):
        self.admittance(a, b, gamma=1 / L, name=name)
        self.inductors.append((name, a, b, L))

    def transadmittance(self, op_, on, cp, cn, g=0, c=0):
        """SPICE G convention: a current g (V(cp) - V(cn)) (+ sc ...) flows from op_ through the source to on."""
        self.y(op_, cp, g, c)
        self.y(op_, cn, -g, -c)
        self.y(on, cp, -g, -c)
        self.y(on, cn, g, c)

    def vsource(self, name, p, n):
        self.vsources.append((name.lower(), p, n))

    def isource(self, name, p, n):
        self.isources.append((name.lower(), p, n))

    def nodes(self):
        seen = {}
        for (r, c) in self.stamps:
            seen.setdefault(r, None)
            seen.setdefault(c, None)
        for _, p, n in self.vsources + self.isources:
            for x in (p, n):
                if x != GROUND:
                    seen.setdefault(x, None)
        return list(seen)


# -- from a netlist and an operating point -----------------------------------------------------

def _resistor_value(e, op: OperatingPoint) -> float:
    """The resistance ngspice stamps at the run's temperature (see opfile's notes)."""
    r_ac = op.get(e.name, "ac")
    m = op.get(e.name, "m") or 1.0
    scale = op.get(e.name, "scale") or 1.0
    temp = op.get(e.name, "temp") + op.get(e.name, "dtemp")
    tc1, tc2, tce = op.get(e.name, "tc1"), op.get(e.name, "tc2"), op.get(e.name, "tce")
    if e.model:
        # An instance value of 0 means 'not given': ngspice then takes the model's.
        tnom = op.get(e.model, "tnom")
        tc1 = tc1 or op.get(e.model, "tc1")
        tc2 = tc2 or op.get(e.model, "tc2")
        tce = tce or op.get(e.model, "tce")
    else:
        tnom = 27.0   # ngspice's default nominal temperature; cross-checked below where current flows
    dt = temp - tnom
    factor = math.pow(1.01, tce * dt) if tce else 1.0 + tc1 * dt + tc2 * dt * dt
    r = r_ac * factor * scale / m
    if r <= 0:
        raise DpiError(f"resistor {e.name}: value {r} Ohm is not positive")
    # Cross-check against V/I of the same operating point.
    va, vb = op.voltage(e.nodes[0]), op.voltage(e.nodes[1])
    i = op.get(e.name, "i")
    if va is not None and vb is not None and abs(va - vb) > 1e-3 and abs(i) > 1e-12 \
            and op.get(e.name, "resistance") == r_ac:
        r_vi = (va - vb) / i
        if abs(r_vi - r) > 2e-4 * abs(r) + 1e-3:
            raise DpiError(f"resistor {e.name}: {r:.6g} Ohm from its temperature coefficients but "
                           f"{r_vi:.6g} Ohm from V/I of the operating point")
    return r


def element_value(e, op: OperatingPoint) -> float:
    """The value the tool uses for an R (Ohm), C (F), L (H) or G (S) element."""
    if e.kind == "r":
        return _resistor_value(e, op)
    if e.kind == "c":
        return op.get(e.name, "capacitance")
    if e.kind == "l":
        return op.get(e.name, "inductance") / (op.get(e.name, "m") or 1.0)
    if e.kind == "g":
        return op.get(e.name, "gain")
    raise DpiError(f"element {e.name} has no single value")


def mos_stamp(net: Network, d, g, s, b, p: dict, name=""):
    """Stamp one BSIM4 MOS from its operating-point values (ngspice's AC model of BSIM4).

    In reverse mode (BSIM4 reports vds < 0 for either type) BSIM4 keeps gm, gds, gmbs and the
    intrinsic charge derivatives in the swapped frame, so drain and source swap for them.
    """
    gm, gds, gmbs = p["gm"], p["gds"], p["gmbs"]
    di, si = (d, s) if p["vds"] >= 0 else (s, d)
    # Channel current from di to si: gm vgs + gds vds + gmbs vbs (in the device's own frame).
    for row, sign in ((di, 1), (si, -1)):
        net.y(row, g, sign * gm)
        net.y(row, di, sign * gds)
        net.y(row, b, sign * gmbs)
        net.y(row, si, -sign * (gm + gds + gmbs))
    # Intrinsic capacitances: current into terminal X = s sum_Y cXY V_Y; the source row is minus the
    # sum of the others (charge is conserved).
    term = {"g": g, "d": di, "s": si, "b": b}
    rows = {}
    for x in "gdb":
        rows[x] = {y: p["c" + x + y] for y in "gdsb"}
    rows["s"] = {y: -(rows["g"][y] + rows["d"][y] + rows["b"][y]) for y in "gdsb"}
    scale_c = max(abs(p["cgg"]), 1e-30)
    for x in "gdb":
        if abs(sum(rows[x].values())) > 1e-3 * scale_c + 1e-21:
            raise DpiError(f"MOS {name}: the c{x}* row of the operating point does not sum to zero "
                           f"({sum(rows[x].values()):.3g} F): not BSIM4's charge derivatives")
    for x in "gdsb":
        for y in "gdsb":
            net.y(term[x], term[y], c=rows[x][y])
    # Overlap, junction capacitances and junction conductances, on the physical terminals.
    net.capacitance(g, d, p["cgdo"])
    net.capacitance(g, s, p["cgso"])
    net.capacitance(g, b, p["cgbo"])
    net.capacitance(d, b, p["capbd"])
    net.capacitance(s, b, p["capbs"])
    net.conductance(d, b, p["gbd"])
    net.conductance(s, b, p["gbs"])


def from_netlist(netl: Netlist, op: OperatingPoint, values: dict | None = None) -> Network:
    """Build the network. `values` overrides R, C, L or G element values by name (sizing sweeps)."""
    values = {k.lower(): v for k, v in (values or {}).items()}
    used = set()
    net = Network()

    def val(e, default):
        if e.name in values:
            used.add(e.name)
            return values[e.name]
        return default()

    for e in netl.elements:
        k = e.kind
        if k == "r":
            r = val(e, lambda: element_value(e, op))
            net.conductance(e.nodes[0], e.nodes[1], 1.0 / r, name=e.name)
        elif k == "c":
            c = val(e, lambda: element_value(e, op))
            net.capacitance(e.nodes[0], e.nodes[1], c, name=e.name)
        elif k == "l":
            L = val(e, lambda: element_value(e, op))
            net.inductance(e.nodes[0], e.nodes[1], L, name=e.name)
        elif k == "d":
            if op.get(e.name, "m") not in (0.0, 1.0):
                raise DpiError(f"diode {e.name}: m = {op.get(e.name, 'm')}; the tool models m = 1 only")
            # D anode cathode: the junction sits between them.
            net.conductance(e.nodes[0], e.nodes[1], op.get(e.name, "gd"), name=e.name)
            net.capacitance(e.nodes[0], e.nodes[1], op.get(e.name, "cd"))
        elif k == "g":
            gm = val(e, lambda: element_value(e, op))
            net.transadmittance(*e.nodes, g=gm)
        elif k == "m":
            netl.mos_type(e)   # BSIM4 only
            p = {x: op.get(e.name, x) for x in
                 ("gm", "gds", "gmbs", "vds", "cgso", "cgdo", "cgbo", "capbd", "capbs", "gbd", "gbs")}
            for x in "gdb":
                for y in "gdsb":
                    p["c" + x + y] = op.get(e.name, "c" + x + y)
            mos_stamp(net, *e.nodes, p, name=e.name)
        elif k == "v":
            net.vsource(e.name, *e.nodes)
        elif k == "i":
            net.isource(e.name, *e.nodes)
        else:  # parse_netlist refuses the rest
            raise DpiError(f"element {e.name}: kind {k!r} is not modelled")
    unused = set(values) - used
    if unused:
        raise DpiError(f"value given for {', '.join(sorted(unused))}, which is no R, C, L or G of the netlist")
    return net
