#!/usr/bin/env python3
"""Types out the README's table of results from one `signoff run signoff/susmon.toml`.

Reads build/signoff/susmon/report.json (each row's verdict and its worst figure over the corners) and,
for the figure at the typical corner, the post.log or command.log of each tt run under
build/signoff/susmon/spec/BENCH/. Prints a Markdown table; `python3 doc/results.py RUN-NAME`.
A row whose tt figure can't be found is printed as 'none', never as a number.
"""
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "susmon"
VALUE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)


def rows():
    limits = tomllib.loads((ROOT / "signoff" / "susmon.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff" / "susmon.toml").read_text()).get("spec", [])
    return [(row, "locked") for row in limits] + [(row, "project") for row in own]


def tt_values(bench, name):
    found = []
    folder = RUN / "spec" / bench
    for run in sorted(folder.glob("tt*")) if folder.is_dir() else []:
        for log in ("post.log", "command.log"):
            path = run / log
            if path.is_file():
                for line in path.read_text().splitlines():
                    match = VALUE.match(line)
                    if match and match[1] == name:
                        found.append((run.name, float(match[2])))
    return found


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    return (f">= {row['min']:g} {unit}" if "min" in row else f"<= {row['max']:g} {unit}").strip()


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 doc/results.py RUN-NAME (the run that made the report, named in the table)")
    report = json.loads((RUN / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    # A stretch row gates nothing, and signoff reports it in a note: "stretch row NAME, met on ...: TEXT".
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed)[^:]*: (.*)", note)
        if match:
            items[match[1]] = {"name": match[1], "status": "pass" if match[2] == "met" else "fail", "text": match[3]}
    print(f"Figures from {argv[1]}: `signoff run signoff/susmon.toml`, on the schematic (no layout yet).")
    print()
    print("| row | limit | figure at tt | worst over the corners (as signoff prints it) | verdict |")
    print("|---|---|---|---|---|")
    for row, source in rows():
        bench, name = row["figure"].split(".")
        item = items.get(row["name"])
        if item is None:
            sys.exit(f"row {row['name']} is not in the report")
        if "tt" not in row.get("corners", ["tt"]):
            at_tt = f"(row judged at {', '.join(row['corners'])} only)"
        elif row.get("samples"):
            at_tt = item["text"].split(" (")[0] + " (mean and 3 sigma of the samples)"
        else:
            values = tt_values(bench, name)
            at_tt = ", ".join(f"{value:g}" + (f" ({run[3:].replace('iph_', 'Iph ')})" if run != "tt" else "")
                              for run, value in values) or "none"
        verdict = {"pass": "met", "fail": "not met"}.get(item["status"], item["status"])
        if item.get("pending"):
            verdict += " (pending)"
        kind = " (stretch)" if row.get("stretch") else (" (project's own row)" if source == "project" else "")
        worst = item["text"] if item["status"] != "pass" else item["text"].split(" (")[0] + " at " + item["text"].split(") at ")[-1]
        print(f"| {row['name']}{kind} | {limit_text(row)} | {at_tt} | {worst} | {verdict} |")


if __name__ == "__main__":
    main(sys.argv)
