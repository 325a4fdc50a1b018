#!/usr/bin/env python3
"""Types out the README's tables of results from the last `signoff run` of each configuration.

    python3 doc/results.py RUN-NAME [--model | --controller]

For each of signoff/susmon.toml and signoff/susmon_core.toml, reads build/signoff/NAME/report.json (each
row's verdict and its worst figure over the corners, and the files the run read) and, for the figure at
the typical corner, the post.log or command.log of each tt run under build/signoff/NAME/spec/BENCH/.
Each figure is marked extracted (the run simulated the extraction of build/gds/*.gds) or schematic; the
model bench's rows are marked model, against the core that the run simulated.
Prints Markdown; a row whose tt figure can't be found is printed as 'none', never as a number, and a row
missing from a report stops the script. With --model it prints instead the model bench's figures at each
corner and photocurrent (bandwidths, 1 MHz rejections and their errors), from the bench's command.log of
each corner; with --controller, each run's figures of the benches in which the range controller acts on
the core (rangestep, ctrlstart), from their post.log; a corner or a figure missing stops the script.
"""
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RANGE_2 = re.compile(r"range_2(\.0)?\b")
VALUE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)


def rows(config):
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    locked = []
    if "include" in data:
        locked = tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return [(row, "locked") for row in locked] + [(row, "project") for row in data.get("spec", [])]


def tt_values(run_dir, bench, name, range2=False):
    """The figure NAME of each tt run of BENCH: in range 2's runs where range2, else in the others."""
    found = []
    folder = run_dir / "spec" / bench
    for run in sorted(folder.glob("tt*")) if folder.is_dir() else []:
        if bool(RANGE_2.search(run.name)) != range2:
            continue
        for log in ("post.log", "command.log"):
            path = run / log
            if path.is_file():
                for line in path.read_text().splitlines():
                    match = VALUE.match(line)
                    if match and match[1] == name:
                        found.append((run.name, float(match[2])))
    return found


def run_label(run):
    """The at-settings of a run folder's name, as the table shows them ("tt_iph_20u_range_2.0" gives
    "Iph 20u"); the range is the row's own, so it is left out."""
    parts = RANGE_2.sub("", run[3:]).strip("_")
    return (parts.replace("iph_", "Iph ").replace("tclk_", "clock ").replace("tramp_", "AVDD ramp ")
            .replace("_", ", "))


# The controller's own benches simulate no core: what each runs instead.
LOGIC_MARKS = {"logic": "controller (Icarus) around the model fitted at tt",
               "reset": "controller's RTL (Icarus)",
               "flow": "controller through the stock OpenROAD flow"}


def log_values(log):
    """The `name = number` lines of a bench's log, as {name: the number's text}."""
    return {m[1]: m[2] for line in log.read_text().splitlines() if (m := VALUE.match(line))}


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    return (f">= {row['min']:g} {unit}" if "min" in row else f"<= {row['max']:g} {unit}").strip()


def table(config):
    run_dir = ROOT / "build" / "signoff" / config
    report = json.loads((run_dir / "report.json").read_text())
    netlist = "extracted" if any(k.endswith(".gds") for k in report.get("inputs", {})) else "schematic"
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    # A stretch row gates nothing, and signoff reports it in a note: "stretch row NAME, met ...: TEXT".
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed)[^:]*: (.*)", note)
        if match:
            items[match[1]] = {"name": match[1], "status": "pass" if match[2] == "met" else "fail",
                               "text": match[3]}
    out = ["| row | limit | figure at tt | worst over the corners (as signoff prints it) | netlist | verdict |",
           "|---|---|---|---|---|---|"]
    for row, source in rows(config):
        bench, name = row["figure"].split(".")
        item = items.get(row["name"])
        if item is None:
            sys.exit(f"row {row['name']} is not in build/signoff/{config}/report.json")
        if "tt" not in row.get("corners", ["tt"]):
            at_tt = f"(row judged at {', '.join(row['corners'])} only)"
        elif row.get("samples"):
            at_tt = item["text"].split(" (")[0] + " (mean and 3 sigma of the samples)"
        else:
            range2 = "range" in row.get("at", {})
            values = tt_values(run_dir, bench, name, range2)
            at_tt = ", ".join(f"{value:g}" + (f" ({label})" if (label := run_label(run)) else "")
                              for run, value in values) or "none"
        verdict = {"pass": "met", "fail": "not met"}.get(item["status"], item["status"])
        if item.get("pending"):
            verdict += " (pending)"
        kind = " (stretch)" if row.get("stretch") else (" (project's own row)" if source == "project" else "")
        text = item["text"]
        worst = text if item["status"] != "pass" else text.split(" (")[0] + " at " + text.split(") at ")[-1]
        mark = "none (no bench)" if "no [[bench]]" in text else netlist
        if bench == "model" and mark == netlist:
            # the model bench's figures compare the model's closed loop with the transistors'
            mark = f"model, against the {netlist} core"
        elif bench in LOGIC_MARKS and mark == netlist:
            mark = LOGIC_MARKS[bench]
        out.append(f"| {row['name']}{kind} | {limit_text(row)} | {at_tt} | {worst} | {mark} | {verdict} |")
    return "\n".join(out)


MODEL_COLUMNS = [("bw_mhz_transistors", "bandwidth, transistors (MHz)"), ("bw_mhz_model", "bandwidth, model (MHz)"),
                 ("bw_error_pct", "error (%)"), ("psrr_1m_db_transistors", "1 MHz rejection, transistors (dB)"),
                 ("psrr_1m_db_model", "1 MHz rejection, model (dB)"), ("psrr_1m_error_db", "error (dB)")]


def model_table(config="susmon"):
    """The model bench's figures at each corner and photocurrent, from its command.log in the run."""
    folder = ROOT / "build" / "signoff" / config / "spec" / "model"
    corners = [c["name"] for c in tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())["corner"]]
    out = ["| corner | Iph | " + " | ".join(title for _, title in MODEL_COLUMNS) + " |",
           "|---" * (2 + len(MODEL_COLUMNS)) + "|"]
    for corner in corners:
        log = folder / corner / "command.log"
        if not log.is_file():
            sys.exit(f"{log} is missing: the run has no model bench at {corner}")
        values = log_values(log)
        for iph in ("0u", "20u", "40u"):
            names = [f"{name}_{iph}" for name, _ in MODEL_COLUMNS]
            missing = [n for n in names if n not in values]
            if missing:
                sys.exit(f"{log}: {', '.join(missing)} not printed")
            out.append(f"| {corner} | {iph[:-1]} uA | " + " | ".join(values[n] for n in names) + " |")
    return "\n".join(out)


# The controller acting on the extracted core: each run's figures, by bench, with the at-settings that
# name its folders and the columns (figure name, title).
CONTROLLER = {
    "rangestep": (("iph", "tclk"), ("Iph", "clock period"),
                  [("recovery_12_us", "recovery 1 -> 2 (us)"), ("recovery_21_us", "recovery 2 -> 1 (us)"),
                   ("excursion_mv", "excursion (mV)"), ("settle_us", "settling after the last step (us)"),
                   ("valid_margin_us", "valid after OUT settled (us)"), ("valid_early_us", "valid early (us)")]),
    "ctrlstart": (("iph", "tramp"), ("Iph", "AVDD ramp"),
                  [("rdy_settle_us", "OUT settled after RDY (us)"), ("valid_delay_us", "valid after RDY (us)"),
                   ("valid_margin_us", "valid after OUT settled (us)"), ("valid_cycles", "cycles with valid"),
                   ("valid_bad_cycles", "cycles with valid, OUT out of band")]),
}


def controller_table(bench, config="susmon"):
    """Each run of BENCH in the run's folder, one line a corner and setting, from its post.log."""
    folder = ROOT / "build" / "signoff" / config / "spec" / bench
    keys, titles, columns = CONTROLLER[bench]
    corners = [c["name"] for c in tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())["corner"]]
    out = ["| corner | " + " | ".join(titles) + " | " + " | ".join(t for _, t in columns) + " |",
           "|---" * (1 + len(titles) + len(columns)) + "|"]
    runs = sorted(folder.glob("*")) if folder.is_dir() else []
    for corner in corners:
        mine = [r for r in runs if re.fullmatch(corner + "_" + "_".join(k + r"_[^_]+" for k in keys), r.name)]
        if not mine:
            sys.exit(f"{folder}: no run at {corner}")
        for run in mine:
            log = run / "post.log"
            values = {k: float(v) for k, v in log_values(log).items()} if log.is_file() else {}
            missing = [n for n, _ in columns if n not in values]
            if missing:
                sys.exit(f"{log}: {', '.join(missing)} not printed")
            settings = re.findall("|".join(k + r"_([^_]+)" for k in keys), run.name[len(corner):])
            cells = ["".join(s) for s in settings]
            out.append(f"| {corner} | " + " | ".join(cells) + " | "
                       + " | ".join(f"{values[n]:.4g}" for n, _ in columns) + " |")
    return "\n".join(out)


def main(argv):
    if len(argv) == 3 and argv[2] == "--model":
        print(f"The model bench of `signoff run signoff/susmon.toml`, {argv[1]}:")
        print()
        print(model_table())
        return
    if len(argv) == 3 and argv[2] == "--controller":
        for bench in CONTROLLER:
            print(f"The bench {bench} of `signoff run signoff/susmon.toml`, {argv[1]}:")
            print()
            print(controller_table(bench))
            print()
        return
    if len(argv) != 2:
        sys.exit("usage: python3 doc/results.py RUN-NAME [--model | --controller] (the run that made the "
                 "reports, named in the tables)")
    for config in ("susmon", "susmon_core"):
        print(f"`signoff run signoff/{config}.toml`, {argv[1]}:")
        print()
        print(table(config))
        print()


if __name__ == "__main__":
    main(sys.argv)
