"""The controller's figures from the stock flow's own reports and metrics, printed as name = number.

Reads, under the flow's WORK_HOME: each corner's worst setup and hold slack (reports/.../6_corner_slack.rpt,
written in the final report's session by logic/flow/corner_slack.tcl), the detailed route's violations
(its metric and its DRC report, which must agree) and the final cell count and area (6_report.json). A
missing file, a missing or garbled line or a value that is not a finite number raises FlowError: a
figure comes from a report that the flow wrote, never from a default.
"""

from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "susmon_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
SLACKS = tuple(f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold"))
# OpenSTA reports a corner with no constrained path as a slack of 1e30: no figure.
NO_PATH = 1e6


class FlowError(Exception):
    """A figure could not be read from the flow's reports."""


def _read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text()


def _finite(name: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name}: not finite: {text!r}")
    return value


_SLACK_LINE = re.compile(r"^(\w+) = (\S+)$")


def parse_corner_slack(text: str) -> dict[str, float]:
    """The four slacks of 6_corner_slack.rpt; every line must be one of them, each exactly once."""
    slacks: dict[str, float] = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = _SLACK_LINE.match(line.strip())
        if not m or m.group(1) not in SLACKS:
            raise FlowError(f"corner slack report: unparsed line: {line!r}")
        name = m.group(1)
        if name in slacks:
            raise FlowError(f"corner slack report: {name} twice")
        value = _finite(name, m.group(2))
        if abs(value) >= NO_PATH:
            raise FlowError(f"corner slack report: {name} = {m.group(2)}: no constrained path")
        slacks[name] = value
    missing = [name for name in SLACKS if name not in slacks]
    if missing:
        raise FlowError(f"corner slack report: missing {', '.join(missing)}")
    return slacks


def parse_metrics(text: str, keys: list[str]) -> dict[str, float]:
    """Values of keys from a metrics json. The flow writes some keys twice (before and after its fill
    cells): a key asked for must appear once, or twice with one value."""
    pairs: dict[str, list] = {}

    def keep(items):
        for key, value in items:
            pairs.setdefault(key, []).append(value)
        return {}

    try:
        json.loads(text, object_pairs_hook=keep)
    except json.JSONDecodeError as err:
        raise FlowError(f"metrics: not json: {err}") from None
    values = {}
    for key in keys:
        seen = pairs.get(key)
        if not seen:
            raise FlowError(f"metrics: missing {key}")
        if len(set(map(repr, seen))) != 1:
            raise FlowError(f"metrics: {key} has different values {seen}")
        if isinstance(seen[0], bool) or not isinstance(seen[0], (int, float)):
            raise FlowError(f"metrics: {key} is not a number: {seen[0]!r}")
        values[key] = _finite(key, repr(seen[0]))
    return values


def count_drc_violations(text: str) -> int:
    """Violations in the detailed route's DRC report: one 'violation type:' line each (empty: none)."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def figures(work: Path) -> dict[str, float]:
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    out: dict[str, float] = dict(parse_corner_slack(_read(reports / "6_corner_slack.rpt")))

    key = "detailedroute__route__drc_errors"
    route = parse_metrics(_read(logs / "5_2_route.json"), [key])[key]
    listed = count_drc_violations(_read(reports / "5_route_drc.rpt"))
    if route != int(route) or int(route) != listed:
        raise FlowError(f"route violations: metric {route} against {listed} in 5_route_drc.rpt")
    out["route_violations"] = listed

    keys = ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
            "finish__design__die__area"]
    final = parse_metrics(_read(logs / "6_report.json"), keys)
    out["cells"] = int(final[keys[0]])
    out["area_um2"] = final[keys[1]]
    out["die_area_um2"] = final[keys[2]]
    return out


def format_figures(values: dict[str, float]) -> str:
    lines = []
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(Path(argv[0]))
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    print(format_figures(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
