"""Runs Susmon's benches at the crossings of crossings/susmon_crossings.toml and writes doc/crossings.md.

    python crossings/record.py [--jobs N]
    python crossings/record.py --from-doc doc/crossings.md

Each bench runs once at each crossing through `signoff sim`, at its rows' own photocurrents and ranges
(the ceiling bench at 40 uA alone), and the offset bench's 30 mismatch samples run at ss_cold and
ff_hot. The document's table has a line for each crossing and a column for each row that signoff judged,
but the rows set at named corners only: a cell is the figure that signoff printed on that row's line
(the worst of the crossing's runs), in bold where the row is missed. Under the table, a plain code
block keeps every line that signoff printed for each run, as it printed them: the bench's figures and
its rows' verdicts. A run that prints no figures is recorded as failed. The date heads the file.
With --from-doc, nothing runs: the document is written again from the lines recorded in it (in this
form or the earlier one, which had the lines in the table's cells), with the date of those runs.
"""

from __future__ import annotations

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/susmon_crossings.toml"
# The shortest bench of each block, and those of the whole loop: stage 1 (tail), stage 3 (ceiling),
# the bias with the whole circuit (startup, poweron, supply), the loop (transfer, settle, loop, psrr,
# gain), the switch driver's static current at the crossing's AVDD and VCCD (driver) and the
# bias-ready detector (ready).
# Each bench runs its rows' own photocurrents and ranges (0, 20 and 40 uA in range 1; 0, 4 and 8 uA in
# range 2), and the range change its own 4 and 8 uA at 10 and 50 MHz.
BENCHES = {"transfer": None, "settle": None, "loop": None, "psrr": None, "startup": None,
           "poweron": None, "gain": None, "supply": None, "tail": None, "ceiling": "40u", "driver": None,
           "ready": None, "rangestep": None}


def crossings() -> list[str]:
    text = (ROOT / CONFIG).read_text()
    return re.findall(r'^name = "(x_[a-z0-9_]+)"', text, flags=re.M)


def spec_rows() -> list[dict]:
    """Every [[spec]] row of the locked limits and of the configuration."""
    rows = []
    for name in ("signoff/susmon.limits.toml", "signoff/susmon.toml"):
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def corner_bound_rows() -> set[str]:
    """Rows that the specification sets at named corners only (a `corners` key): `signoff sim` judges
    them at any corner it is given, so their verdicts at a crossing are printed but not counted."""
    return {row["name"] for row in spec_rows() if "corners" in row}


def named_corners() -> dict[str, list[str]]:
    """The named corners of each row that the specification sets at named corners only."""
    return {row["name"]: list(row["corners"]) for row in spec_rows() if "corners" in row}


def is_miss(line: str, bound: set) -> bool:
    """True for a row line of signoff's ("row NAME, missed...: ..." or "row NAME, not measured: ...")
    whose row is not one of the corner-bound rows in bound."""
    match = re.match(r"row (\w+), (missed|not measured)\b", line)
    return bool(match) and match[1] not in bound


def stretch_rows() -> set[str]:
    """Rows marked stretch in the configuration: they gate nothing, but their misses are counted."""
    return {row["name"] for row in spec_rows() if row.get("stretch")}


ROW_LINE = re.compile(r"row (\w+), (met|missed|not measured)([^:]*): (.*)$")
FIGURE = re.compile(r"(\S+) ?([^(;]*?) \(")


def parse_row(line: str):
    """(row, verdict, figure, unit) of one of signoff's row lines, None for any other line.

    "row phase_margin, met: 61.24344 deg (at least 55) at x_ff iph=0.0; 2 values from ..." gives
    ("phase_margin", "met", "61.24344", "deg"); the verdict keeps a qualifier ("missed on the
    schematic"); a row not measured has no figure and no unit (None, "").
    """
    match = ROW_LINE.match(line.strip())
    if not match:
        return None
    name, verdict = match[1], (match[2] + match[3]).strip()
    if match[2] == "not measured":
        return name, verdict, None, ""
    fig = FIGURE.match(match[4])
    if not fig:
        raise ValueError(f"a row line whose figure cannot be read: {line!r}")
    return name, verdict, fig[1], fig[2].strip()


def qualifiers(results) -> set[str]:
    """The qualifiers of signoff's verdicts in the runs' row lines ("on the schematic"; "" for none)."""
    out = set()
    for _bench, _corner, _ok, lines, *_ in results:
        for line in lines:
            parsed = parse_row(line)
            if parsed:
                out.add(re.sub(r"^(met|missed|not measured)\s*", "", parsed[1]))
    return out


def row_table(results, bound: set, stretch: set) -> list[str]:
    """The markdown table of each row's figure at each crossing: a line for each crossing (in the
    order run), a column for each row (in the order signoff printed them) but the rows in bound.

    A cell is the figure alone (the unit is in the column's head), in bold where the row is missed or
    not measured. A verdict's qualifier is left out where every row line carries the same one (the
    document explains it once), and kept beside the figure otherwise."""
    quals = qualifiers(results)
    common = next(iter(quals)) if len(quals) == 1 else None
    cells: dict[str, dict[str, str]] = {}
    units: dict[str, str] = {}
    columns: list[str] = []
    for _bench, corner, _ok, lines, *_ in results:
        at = cells.setdefault(corner, {})
        for line in lines:
            parsed = parse_row(line)
            if parsed is None or parsed[0] in bound:
                continue
            name, verdict, figure, unit = parsed
            if name not in columns:
                columns.append(name)
            if unit:
                units.setdefault(name, unit)
            kind = re.match(r"met|missed|not measured", verdict)[0]
            qual = verdict[len(kind):].strip()
            text = kind if figure is None else figure
            if qual and qual != common:
                text = f"{text} ({qual})"
            if kind != "met":
                text = f"**{text}**"
            if name in at and at[name] != text:
                # one row judged by two runs at one crossing: keep both
                text = f"{at[name]}; {text}"
            at[name] = text

    def head(name):
        marks = [units[name]] if units.get(name) else []
        if name in stretch:
            marks.append("stretch")
        return f"{name} ({', '.join(marks)})" if marks else name

    out = ["| crossing | " + " | ".join(head(c) for c in columns) + " |",
           "|---" * (len(columns) + 1) + "|"]
    for corner, at in cells.items():
        out.append(f"| {corner} | " + " | ".join(at.get(c, "") for c in columns) + " |")
    return out


def rows_seen(results) -> list[str]:
    """Every row that a line of the runs judges, in the order first printed."""
    names = []
    for _bench, _corner, _ok, lines, *_ in results:
        for line in lines:
            parsed = parse_row(line)
            if parsed and parsed[0] not in names:
                names.append(parsed[0])
    return names


def render(results, bound: set, stretch: set, date: str, rewritten: str = "",
           corners: dict | None = None) -> str:
    """The whole document from the runs' results (bench, corner, ok, lines, ...); rewritten, the
    date on which --from-doc wrote it again from its recorded lines, if it did; corners, the named
    corners of the rows in bound (named_corners()), where known."""
    failed = [r for r in results if not r[2]]
    missed = [r for r in results if any(is_miss(ln, bound) for ln in r[3])]
    quals = qualifiers(results)
    left_out = [name for name in rows_seen(results) if name in bound]
    out = [
        "# Susmon at the crossings",
        "",
        f"Generated by `crossings/record.py` (`make crossings`) from the runs of {date}, on the netlists",
        "that `make` built then: the drawn core's extraction. Each run is `signoff sim` of one bench at",
        f"one crossing of `{CONFIG}` (mismatch samples left out), or of the offset",
        "bench with its 30 samples at ss_cold and ff_hot in `signoff/susmon.toml`."
        + (f" Written again on {rewritten}\nby `crossings/record.py --from-doc` from the lines recorded"
           " here (nothing was run then)." if rewritten else ""),
        "",
        f"Runs: {len(results)}; runs that printed no figures: {len(failed)}; runs with a row missed or not "
        f"measured: {len(missed)} (stretch rows included; not counted: the rows that the specification sets "
        f"at named corners only, {', '.join(sorted(bound))}, which `signoff sim` judges at a crossing too).",
        "",
        "Runs with a row missed or not measured: "
        + ("; ".join(f"{corner} {bench}" for bench, corner, *_ in missed) or "none") + ".",
        "",
        "Each row's figure at each crossing, as signoff printed it on the row's line (the worst of the",
        "crossing's runs), in the unit beside the row's name; a row missed or not measured is in bold. A",
        "blank cell: the row's bench does not run at that crossing.",
    ]
    if "on the schematic" in quals:
        which = ("every verdict here" if quals == {"on the schematic"}
                 else "the verdicts whose cells carry no other words")
        out += [
            "",
            f"signoff printed {which} with the words \"on the schematic\" (\"met on the",
            "schematic\"): it says so wherever a cell of the run has no layout, and the benches drive the",
            "switch inputs through the kit's standard-cell buffer (sky130_fd_sc_hd__buf_2), which is",
            "simulated from its SPICE netlist. The core itself is its extraction in every run.",
        ]
    out += [""]
    out += row_table(results, bound, stretch)
    if left_out:
        named = [f"{name} ({', '.join(corners[name])})" if corners and name in corners else name
                 for name in left_out]
        out += ["", "Left out of the table: the rows that the specification sets at named corners only,",
                ", ".join(named) + ".",
                "`signoff sim` judges them at each crossing too, against the limits that the specification",
                "holds them to at those corners alone; their lines are in the record below."]
    out += ["", "## The lines that signoff printed", "",
            "Each run's lines under its crossing and bench, as signoff printed them.", "", "```"]
    for bench, corner, _ok, lines, *_ in results:
        out.append(f"[{corner} {bench}]")
        out += [ln.strip() for ln in lines] if lines else ["no output (failed)"]
    out.append("```")
    return "\n".join(out) + "\n"


def read_doc(text: str):
    """The date and the runs' results (bench, corner, ok, lines) recorded in a document that this
    script wrote, in this form (the lines in a code block) or the earlier one (in table cells)."""
    date = re.search(r"(?:on|runs of) (\d{4}-\d{2}-\d{2})", text)
    if not date:
        raise ValueError("the document names no date of its runs")
    results = []
    block = re.search(r"^```\n(.*?)^```", text, flags=re.M | re.S)
    if block:
        for line in block[1].splitlines():
            head = re.fullmatch(r"\[(\S+) (\w+)\]", line)
            if head:
                results.append([head[2], head[1], False, []])
            elif results and line != "no output (failed)":
                results[-1][3].append(line)
    else:
        for line in text.splitlines():
            cells = re.fullmatch(r"\| (\S+) \| (\w+) \| (.*) \|", line)
            if cells and cells[1] != "crossing":
                lines = [] if cells[3] == "no output (failed)" else cells[3].split("<br>")
                results.append([cells[2], cells[1], False, lines])
    if not results:
        raise ValueError("the document records no runs")
    return date[1], [(b, c, any(ln.startswith(f"{b} ") for ln in lines), lines)
                     for b, c, _, lines in results]


def run_group(jobs):
    """Runs one bench's jobs one after another: `signoff sim` empties the bench's run folder first."""
    return [run(*job) for job in jobs]


def run(config, bench, corner, at, samples):
    """One `signoff sim` run; at is None (the rows' own photocurrents) or a photocurrent list ("40u")."""
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples)]
    if at:
        cmd += ["--at", f"iph={at}"]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    lines = [ln.strip() for ln in proc.stdout.splitlines()
             if ln.startswith(f"{bench} ") or ln.startswith("row ")]
    ok = any(ln.startswith(f"{bench} ") for ln in lines)
    return bench, corner, ok, lines, " ".join(cmd)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, help="signoff runs at once (default 2)")
    ap.add_argument("--out", default="doc/crossings.md")
    ap.add_argument("--from-doc", help="write the document again from the lines recorded in this one "
                    "(nothing runs)")
    args = ap.parse_args(argv)
    rewritten = ""
    if args.from_doc:
        date, results = read_doc((ROOT / args.from_doc).read_text())
        rewritten = datetime.date.today().isoformat()
    else:
        jobs = [(CONFIG, b, c, at, 0) for c in crossings() for b, at in BENCHES.items()]
        jobs += [("signoff/susmon.toml", "offset", c, None, 30) for c in ("ss_cold", "ff_hot")]
        groups: dict[tuple[str, str], list] = {}
        for job in jobs:
            groups.setdefault(job[:2], []).append(job)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = [r for group in pool.map(run_group, groups.values()) for r in group]
        date = datetime.date.today().isoformat()
    bound = corner_bound_rows()
    failed = [r for r in results if not r[2]]
    missed = [r for r in results if any(is_miss(ln, bound) for ln in r[3])]
    (ROOT / args.out).write_text(render(results, bound, stretch_rows(), date, rewritten,
                                        named_corners()))
    print(f"wrote {args.out}: {len(results)} runs, {len(failed)} without figures, {len(missed)} with a row "
          "missed or not measured")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
