#!/usr/bin/env python3
"""Reads one netlist that xschem wrote for a Susmon leaf and fails (exit 1) unless it is whole.

    check_netlist.py CELL NETLIST SCHEMATIC XSCHEM_EXIT_CODE PORT...

It passes only when, in the netlist itself (xschem's exit code is not trusted either way):
- there is one `.subckt CELL` line, with exactly PORT... in that order, and its `.ends`;
- xschem marked no symbol as missing, and the netlist holds one element for each device in
  the schematic (labels and pins aside);
- every element is one of the kit's sky130_fd_pr__nfet_01v8 / pfet_01v8 (4 pins, L, W, nf and
  ad, as, pd, ps), sky130_fd_pr__res_high_po (3 pins, W and L; not a fixed-width variant),
  sky130_fd_pr__cap_mim_m3_1 (2 pins, W and L), with no multiplier other than 1 (and no m at
  all on res_high_po: ngspice lets it replace the m=0.5 of the kit's two substrate capacitors
  inside, doubling them); an ideal capacitor is refused: wire loads come from the drawn and
  extracted core, not from estimates in a leaf;
- no pin is left open: no net carries xschem's automatic name (netN), every port reaches a kit
  device, and every inner net reaches at least two kit-device pins;
- and, where xschem exited non-zero, something above explains it (otherwise that fails too).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

KIT = {  # subcircuit: (pin count, parameters that must be given)
    "sky130_fd_pr__nfet_01v8": (4, ("l", "w", "nf", "ad", "as", "pd", "ps")),
    "sky130_fd_pr__pfet_01v8": (4, ("l", "w", "nf", "ad", "as", "pd", "ps")),
    "sky130_fd_pr__res_high_po": (3, ("w", "l")),
    "sky130_fd_pr__cap_mim_m3_1": (2, ("w", "l")),
}
PIN_NAMES = {4: ("d", "g", "s", "b"), 3: ("r0", "r1", "b"), 2: ("c0", "c1")}
NOT_DEVICES = {"lab_pin.sym", "lab_wire.sym", "ipin.sym", "opin.sym", "iopin.sym", "title.sym",
               "noconn.sym"}


def tokens(line: str) -> list[str]:
    """Split on blanks outside single quotes (the kit symbols' ad='int(...) * W/nf * 0.29')."""
    out, cur, quoted = [], "", False
    for ch in line:
        if ch == "'":
            quoted = not quoted
            cur += ch
        elif ch.isspace() and not quoted:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if quoted:
        raise ValueError(f"unbalanced quote in: {line}")
    if cur:
        out.append(cur)
    return out


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def schematic_devices(sch: Path) -> list[str]:
    """Names of the instances in a .sch that netlist as elements (not labels or pins)."""
    names = []
    for m in re.finditer(r"^C \{([^}]*)\} [-0-9.e ]+\{(.*?)\}\s*$", sch.read_text(),
                         re.M | re.S):
        sym = m.group(1).split("/")[-1]
        if sym in NOT_DEVICES:
            continue
        nm = re.search(r"(?:^|\s)name=(\S+)", m.group(2))
        names.append(nm.group(1) if nm else "?")
    return names


def check(cell: str, netlist: Path, sch: Path | None, rc: int, ports: list[str]) -> list[str]:
    errors: list[str] = []
    if not netlist.is_file() or netlist.stat().st_size == 0:
        return [f"xschem wrote no netlist at {netlist} (exit code {rc})"]
    lines = logical_lines(netlist.read_text())
    for ln in lines:
        if "IS MISSING" in ln:
            errors.append(f"xschem found no symbol: {ln.strip('* ').strip()}")
    heads = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    if len(heads) != 1:
        errors.append(f"{len(heads)} .subckt lines, expected one (is top_is_subckt set?)")
        return errors
    head = lines[heads[0]].split()
    if len(head) < 2 or head[1] != cell:
        errors.append(f".subckt names {head[1:2]}, expected {cell}")
    if head[2:] != ports:
        errors.append(f".subckt {cell} ports are {' '.join(head[2:])}; expected {' '.join(ports)}")
    ends = [i for i, ln in enumerate(lines) if ln.lower().startswith(".ends")]
    if not ends or ends[0] < heads[0]:
        errors.append("no .ends after the .subckt line")
        return errors
    pins: dict[str, list[str]] = {}     # net -> kit-device pins on it
    elements = []
    for ln in lines[heads[0] + 1:ends[0]]:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        try:
            tok = tokens(s)
        except ValueError as exc:
            errors.append(str(exc))
            continue
        name = tok[0]
        elements.append(name)
        params = {}
        pos = []
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = v
            else:
                pos.append(t)
        for k in ("m", "mult", "mf"):
            if k in params and params[k] != "1":
                errors.append(f"{name}: {k}={params[k]}; repeat the device instead")
        first = name[0].upper()
        if first == "X":
            if not pos:
                errors.append(f"{name}: no subcircuit named")
                continue
            model = pos[-1]
            nodes = pos[:-1]
            if model not in KIT:
                hint = ""
                if re.match(r"sky130_fd_pr__res_high_po_\d", model):
                    hint = " (a fixed-width variant: use res_high_po with W and L)"
                errors.append(f"{name}: subcircuit {model} is not one of the IP's kit devices{hint}")
                continue
            npins, need = KIT[model]
            if len(nodes) != npins:
                errors.append(f"{name}: {len(nodes)} pins for {model}, expected {npins}")
                continue
            for k in need:
                if k not in params:
                    errors.append(f"{name}: {model} without {k}")
            if model == "sky130_fd_pr__res_high_po" and "m" in params:
                errors.append(f"{name}: m= on res_high_po replaces the m=0.5 of its two substrate "
                              "capacitors in ngspice (twice the capacitance)")
            for pin, net in zip(PIN_NAMES[npins], nodes):
                pins.setdefault(net, []).append(f"{name}.{pin}")
        elif first == "C":
            errors.append(f"{name}: an ideal capacitor is not allowed in a leaf (wire loads come "
                          f"from the extracted core): {s}")
        else:
            errors.append(f"{name}: element kind {first} is not allowed in a leaf: {s}")
    for net in sorted(pins):
        where = pins[net]
        if re.fullmatch(r"net\d+", net):
            errors.append(f"unconnected pin: {', '.join(where)} on xschem's unnamed net {net}")
        elif net not in ports and len(where) < 2:
            errors.append(f"net {net} reaches only {', '.join(where)}: "
                          "an open pin or a mistyped label")
    for p in ports:
        if not pins.get(p):
            errors.append(f"port {p} reaches no device")
    if sch is not None:
        if not sch.is_file():
            errors.append(f"no schematic at {sch}")
        else:
            want = schematic_devices(sch)
            if len(want) != len(elements):
                errors.append(f"the schematic has {len(want)} devices, the netlist "
                              f"{len(elements)} elements")
    if rc != 0 and not errors:
        errors.append(f"xschem exited with code {rc} and the netlist shows no cause: "
                      "read its log")
    return errors


def main(argv: list[str]) -> int:
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    cell, netlist, sch, rc = argv[0], Path(argv[1]), argv[2], argv[3]
    try:
        rc_i = int(rc)
    except ValueError:
        print(f"{cell}: exit code {rc!r} is not a number", file=sys.stderr)
        return 1
    errors = check(cell, netlist, Path(sch) if sch != "-" else None, rc_i, argv[4:])
    for e in errors:
        print(f"{cell}: {e}", file=sys.stderr)
    if errors:
        return 1
    print(f"{cell}: netlist {netlist} has .subckt {cell} {' '.join(argv[4:])}; "
          "every pin connected")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
