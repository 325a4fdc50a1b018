#!/usr/bin/env python3
"""Types out Susmon's xschem leaf schematics from device tables.

The tables (xschem/leaf_tables.py), with their comments, are the source of the leaves: every
xschem/CELL.sch is generated from them and its header says so. Edit a table, then run

    python3 xschem/gen_leaves.py            # write xschem/CELL.sch for every cell in the tables
    python3 xschem/gen_leaves.py --check    # exit 1 where a committed .sch differs from its table

Devices are the kit's xschem symbols (sky130_fd_pr/*.sym, found through the kit's xschemrc): each MOS
keeps the symbol's own ad, as, pd, ps expressions, res_high_po and cap_mim_m3_1 netlist with W and L.
An ideal capacitor (kind "wire") is an estimated wire load on an internal net until the cell is drawn.
Every pin is joined to its net by a short wire and a net label; ports are ipin/opin/iopin symbols,
written in the cell's port order (xschem writes the .subckt ports in that order).
"""
from __future__ import annotations

import argparse
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
XSCHEM_VERSION_LINE = "v {xschem version=3.4.7 file_version=1.2}"

# kind: (symbol, pin names in the symbol's netlist order, pin offsets, stub direction per pin)
# Offsets are the symbol's pin boxes at rotation 0; a stub runs 20 units outward from each pin.
KINDS = {
    "nfet": ("sky130_fd_pr/nfet_01v8.sym", ("D", "G", "S", "B"),
             {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pfet": ("sky130_fd_pr/pfet_01v8.sym", ("D", "G", "S", "B"),
             {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    # res_high_po.sym lists its pin M first: xschem netlists M P B, the kit's r0 r1 b.
    "res": ("sky130_fd_pr/res_high_po.sym", ("M", "P", "B"),
            {"M": (0, 30), "P": (0, -30), "B": (-20, 0)}),
    "mim": ("sky130_fd_pr/cap_mim_m3_1.sym", ("c0", "c1"),
            {"c0": (0, -30), "c1": (0, 30)}),
    "wire": ("capa.sym", ("p", "m"), {"p": (0, -30), "m": (0, 30)}),
}
# Rows of the drawing, top to bottom.
ROW_OF = {"pfet": 0, "res": 1, "mim": 2, "nfet": 3, "wire": 4}
PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
# The kit symbols' own junction expressions (sky130_fd_pr/nfet_01v8.sym template), kept as written.
MOS_JUNCTIONS = (
    ("ad", "'int((nf+1)/2) * W/nf * 0.29'"),
    ("pd", "'2*int((nf+1)/2) * (W/nf + 0.29)'"),
    ("as", "'int((nf+2)/2) * W/nf * 0.29'"),
    ("ps", "'2*int((nf+2)/2) * (W/nf + 0.29)'"),
    ("nrd", "'0.29 / W'"),
    ("nrs", "'0.29 / W'"),
)
# res_high_po's own format ends in "mult=@mult m=@mult". In ngspice an m on the instance replaces
# the m=0.5 of the two substrate capacitors inside the kit's res_high_po, which doubles the strip's
# capacitance to its substrate (ngspice-45: 6.9 fF a unit without m, 13.8 fF with m=1; W 2.85 um,
# L 20.69 um). The instance's own format, the same line without m, keeps the kit's model as it is.
RES_FORMAT = "@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
WIRE_LOAD_TEXT = "estimated wire load (until drawn)"
COLUMNS = 8            # devices a row before the row wraps
PITCH_X = 520
PITCH_Y = 260


@dataclass
class Dev:
    """One device: its xschem name (the netlist adds the symbol's X prefix: M1 -> XM1), kind,
    nets in the symbol's pin order, size parameters and the reason for its size."""
    name: str
    kind: str
    nets: tuple[str, ...]
    params: dict
    why: str


@dataclass
class Cell:
    name: str
    ports: list[tuple[str, str]]          # (net, "in" | "out" | "inout") in .subckt order
    about: list[str]
    devices: list[Dev] = field(default_factory=list)


def _num(v) -> str:
    return v if isinstance(v, str) else format(v, ".10g")


def nfet(name, d, g, s, b, W, L, nf=1, why=""):
    return Dev(name, "nfet", (d, g, s, b), {"W": W, "L": L, "nf": nf}, why)


def pfet(name, d, g, s, b, W, L, nf=1, why=""):
    return Dev(name, "pfet", (d, g, s, b), {"W": W, "L": L, "nf": nf}, why)


def res(name, r0, r1, b, W, L, why=""):
    """res_high_po: r0 (the symbol's M, drawn at the bottom), r1 (P), substrate terminal b."""
    return Dev(name, "res", (r0, r1, b), {"W": W, "L": L}, why)


def mim(name, c0, c1, W, L, why=""):
    """cap_mim_m3_1: c0 the top plate (capm), c1 the metal3 bottom plate."""
    return Dev(name, "mim", (c0, c1), {"W": W, "L": L}, why)


def wire(name, p, m, value, why=WIRE_LOAD_TEXT):
    return Dev(name, "wire", (p, m), {"value": value}, why)


def _esc(text: str) -> str:
    """xschem quotes { } and backslash inside braces."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _attrs(dev: Dev) -> str:
    p = dev.params
    if dev.kind in ("nfet", "pfet"):
        lines = [f"name={dev.name}", f"W={_num(p['W'])}", f"L={_num(p['L'])}",
                 f"nf={_num(p['nf'])}", "mult=1"]
        lines += [f'{k}="{v}"' for k, v in MOS_JUNCTIONS]
        lines += ["sa=0 sb=0 sd=0", f"model={dev.kind}_01v8", "spiceprefix=X"]
    elif dev.kind == "res":
        lines = [f"name={dev.name}", f"W={_num(p['W'])}", f"L={_num(p['L'])}",
                 "model=res_high_po", "spiceprefix=X", "mult=1", f'format="{RES_FORMAT}"']
    elif dev.kind == "mim":
        lines = [f"name={dev.name}", "model=cap_mim_m3_1", f"W={_num(p['W'])}",
                 f"L={_num(p['L'])}", "MF=1", "spiceprefix=X"]
    elif dev.kind == "wire":
        lines = [f"name={dev.name}", "m=1", f"value={_num(p['value'])}"]
    else:
        raise ValueError(f"{dev.name}: unknown kind {dev.kind!r}")
    return "\n".join(lines)


def _check_cell(cell: Cell) -> None:
    names = set()
    port_nets = {n for n, _ in cell.ports}
    if len(port_nets) != len(cell.ports):
        raise ValueError(f"{cell.name}: a port is listed twice")
    for n, d in cell.ports:
        if d not in PORT_SYMBOL:
            raise ValueError(f"{cell.name}: port {n} has direction {d!r}")
    for dev in cell.devices:
        if dev.kind not in KINDS:
            raise ValueError(f"{cell.name}/{dev.name}: unknown kind {dev.kind!r}")
        if len(dev.nets) != len(KINDS[dev.kind][1]):
            raise ValueError(f"{cell.name}/{dev.name}: {len(dev.nets)} nets for a {dev.kind}")
        if dev.name.upper() in names:
            raise ValueError(f"{cell.name}: device name {dev.name} used twice")
        names.add(dev.name.upper())
        if not dev.why.strip():
            raise ValueError(f"{cell.name}/{dev.name}: no reason given for its size")
        if dev.kind == "wire" and not dev.why.startswith(WIRE_LOAD_TEXT):
            raise ValueError(f"{cell.name}/{dev.name}: a wire load says '{WIRE_LOAD_TEXT}'")


def render(cell: Cell) -> str:
    """The whole .sch text of one cell."""
    _check_cell(cell)
    out = [XSCHEM_VERSION_LINE, "G {}", "K {}", "V {}", "S {}", "E {}"]
    head = [f"{cell.name}",
            "Generated by xschem/gen_leaves.py from its device table in xschem/leaf_tables.py;",
            "edit the table and run the script, not this file."]
    out.append(f"T {{{_esc(head[0])}}} -400 -560 0 0 0.6 0.6 {{}}")
    body = "\n".join(head[1:] + [""] + cell.about)
    out.append(f"T {{{_esc(body)}}} -400 -500 0 0 0.3 0.3 {{}}")
    # Ports, in .subckt order.
    y0 = -500 + 20 * (len(cell.about) + 4)
    for i, (net, direction) in enumerate(cell.ports):
        x, y = (-300, y0 + 30 * i)
        out.append(f"C {{{PORT_SYMBOL[direction]}}} {x} {y} 0 0 {{name=p{i + 1} lab={net}}}")
    top = y0 + 30 * len(cell.ports) + 120
    # Devices in rows by kind, in table order.
    rows: dict[int, list[Dev]] = {}
    for dev in cell.devices:
        rows.setdefault(ROW_OF[dev.kind], []).append(dev)
    y = top
    nlab = 0
    for r in sorted(rows):
        devs = rows[r]
        for k, dev in enumerate(devs):
            if k and k % COLUMNS == 0:
                y += PITCH_Y
            x = (k % COLUMNS) * PITCH_X
            sym, pins, offs = KINDS[dev.kind]
            out.append(f"C {{{sym}}} {x} {y} 0 0 {{{_attrs(dev)}}}")
            for pin, net in zip(pins, dev.nets):
                px, py = offs[pin]
                if py < 0:
                    sx, sy, flip = px, py - 20, 1
                elif py > 0:
                    sx, sy, flip = px, py + 20, 1
                elif px < 0:
                    sx, sy, flip = px - 20, py, 0
                else:
                    sx, sy, flip = px + 45, py, 1
                out.append(f"N {x + px} {y + py} {x + sx} {y + sy} {{lab={net}}}")
                nlab += 1
                out.append(f"C {{lab_pin.sym}} {x + sx} {y + sy} 0 {flip} "
                           f"{{name=l{nlab} sig_type=std_logic lab={net}}}")
            why = "\n".join(textwrap.wrap(dev.why, 40))
            out.append(f"T {{{_esc(why)}}} {x + 120} {y - 40} 0 0 0.3 0.3 {{}}")
        y += PITCH_Y
    return "\n".join(out) + "\n"


def write_cell(cell: Cell, folder: Path) -> Path:
    path = Path(folder) / f"{cell.name}.sch"
    path.write_text(render(cell))
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true",
                    help="compare the committed .sch files with their tables; write nothing")
    ap.add_argument("--out", type=Path, default=HERE, help="folder for the .sch files")
    args = ap.parse_args(argv)
    sys.path.insert(0, str(HERE))
    from leaf_tables import CELLS  # noqa: E402  (the tables live beside this script)
    bad = 0
    for cell in CELLS:
        text = render(cell)
        path = args.out / f"{cell.name}.sch"
        if args.check:
            if not path.exists():
                print(f"{path}: missing (run xschem/gen_leaves.py)")
                bad += 1
            elif path.read_text() != text:
                print(f"{path}: differs from its table in xschem/leaf_tables.py")
                bad += 1
        else:
            path.write_text(text)
            print(f"wrote {path}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
