"""The crossings record's reading of signoff's row lines (crossings/record.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))

import record  # noqa: E402

BOUND = {"transfer_typical", "noise"}


def test_missed_and_not_measured_rows_count():
    assert record.is_miss("row psrr_hf, missed: 17.07694 dB (at least 20) at x_sf iph=40u", BOUND)
    assert record.is_miss("row slope, missed on the schematic: 0.3 % (at most 0.2) at x_ff", BOUND)
    assert record.is_miss("row startup, not measured: 1 of 3 runs gave no value: at x_ff", BOUND)


def test_met_rows_corner_bound_rows_and_other_lines_do_not():
    assert not record.is_miss("row psrr_10k, met: 73.6 dB (at least 46) at x_sf iph=40u", BOUND)
    assert not record.is_miss("row transfer_typical, missed: 92.7 mV (at most 8) at x_ff", BOUND)
    assert not record.is_miss("transfer x_ff: slope_error_pct=-0.00055, abs_error_mv=92.7", BOUND)
    assert not record.is_miss("row missed_row_name, met: 1 (at least 0)", BOUND)


def test_corner_bound_rows_are_read_from_the_configuration():
    bound = record.corner_bound_rows()
    assert {"supply_current", "noise", "dc_gain", "transfer_typical"} <= bound
    assert "phase_margin" not in bound and "psrr_hf" not in bound


def test_row_line_figure_unit_and_verdict():
    assert record.parse_row("row phase_margin, met: 61.24344 deg (at least 55) at x_ff iph=0.0; "
                            "2 values from 61.243 to 64.675") == ("phase_margin", "met", "61.24344", "deg")
    assert record.parse_row("row noise, missed: 6.231032 nA rms (at most 4) at tt") == \
        ("noise", "missed", "6.231032", "nA rms")
    assert record.parse_row("row slope, missed on the schematic: 0.3 % (at most 0.2) at x_ff") == \
        ("slope", "missed on the schematic", "0.3", "%")
    assert record.parse_row("row startup, not measured: 1 of 3 runs gave no value: at x_ff") == \
        ("startup", "not measured", None, "")
    assert record.parse_row("transfer x_ff: slope_error_pct=-0.00055, abs_error_mv=92.7") is None


# A few runs typed in as signoff prints them: two crossings, the transfer and loop benches, a failed run
RUNS = [
    ("transfer", "x_a", True, [
        "transfer x_a: slope_error_pct=-0.000552, abs_error_mv=92.744",
        "row slope, met: -0.000552 % (at least -0.2, at most 0.2) at x_a",
        "row transfer_typical, missed: 92.74358 mV (at most 8) at x_a"]),
    ("transfer", "x_b", True, [
        "transfer x_b: slope_error_pct=0.31, abs_error_mv=3.1",
        "row slope, missed: 0.31 % (at least -0.2, at most 0.2) at x_b",
        "row transfer_typical, met: 3.1 mV (at most 8) at x_b"]),
    ("loop", "x_a", True, [
        "loop x_a iph=0.0: pm_deg=61.243, ugf_mhz=10.67",
        "loop x_a iph=40u: pm_deg=64.675, ugf_mhz=12.788",
        "row phase_margin, met: 61.24344 deg (at least 55) at x_a iph=0.0; 2 values from 61.243 to 64.675"]),
    ("loop", "x_b", False, []),
]


def test_table_has_a_line_for_each_crossing_and_a_column_for_each_row():
    table = record.row_table(RUNS, bound={"transfer_typical"}, stretch={"slope"})
    # the named-corner row transfer_typical has no column; the unit heads each column
    assert table[0] == "| crossing | slope (%, stretch) | phase_margin (deg) |"
    assert table[1] == "|---|---|---|"
    # the loop's worst figure over its two runs is the one on the row's line, alone in its cell; a
    # missed row is in bold; the failed run leaves its cell blank
    assert table[2] == "| x_a | -0.000552 | 61.24344 |"
    assert table[3] == "| x_b | **0.31** |  |"
    assert len(table) == 4


def test_named_corner_rows_are_left_out_however_they_fare():
    # transfer_typical missed at x_a and met at x_b: neither shows; with no rows bound, it does
    assert "transfer_typical" not in "\n".join(record.row_table(RUNS, {"transfer_typical"}, set()))
    table = record.row_table(RUNS, bound=set(), stretch=set())
    assert table[0] == "| crossing | slope (%) | transfer_typical (mV) | phase_margin (deg) |"
    assert table[2] == "| x_a | -0.000552 | **92.74358** | 61.24344 |"
    assert table[3] == "| x_b | **0.31** | 3.1 |  |"


SCHEMATIC = [("transfer", "x_a", True, [
    "row slope, met on the schematic: -0.00098 % (at least -0.2, at most 0.2) at x_a",
    "row transfer, missed on the schematic: 9.1 mV (at most 8) at x_a",
    "row startup, not measured on the schematic: 1 of 3 runs gave no value: at x_a"])]


def test_a_qualifier_on_every_verdict_leaves_the_cells_and_is_explained_once():
    """signoff qualifies a verdict where a bench's cell has no layout ("met on the schematic"): with
    every verdict so qualified, the cells hold the figures alone, a miss in bold, and the document
    explains the words once, above the table."""
    table = record.row_table(SCHEMATIC, bound=set(), stretch=set())
    assert table[2] == "| x_a | -0.00098 | **9.1** | **not measured** |"
    text = record.render(SCHEMATIC, set(), set(), "2026-12-25")
    above, rest = text.split("| crossing |")
    table, block = rest.split("```")[:2]
    assert "signoff printed every verdict here" in above and '"on the schematic"' in above
    assert "on the schematic" not in table
    assert block.count("on the schematic") == 3               # the lines, as signoff printed them


def test_a_qualifier_on_some_verdicts_stays_in_their_cells():
    runs = SCHEMATIC + [("loop", "x_a", True, ["row phase_margin, met: 61.2 deg (at least 55) at x_a"])]
    table = record.row_table(runs, bound=set(), stretch=set())
    assert table[2] == ("| x_a | -0.00098 (on the schematic) | **9.1 (on the schematic)** | "
                        "**not measured (on the schematic)** | 61.2 |")


def test_document_keeps_the_lines_outside_the_table_and_reads_back(tmp_path):
    text = record.render(RUNS, bound={"transfer_typical"}, stretch=set(), date="2026-12-25")
    table = [ln for ln in text.splitlines() if ln.startswith("|")]
    assert not any("row " in ln or "<br>" in ln or "met" in ln for ln in table)
    assert "runs with a row missed or not measured: 1" in text
    assert "runs that printed no figures: 1" in text
    # under the table, the rows left out of it are named
    under = text.split("## The lines")[0].split("| x_b |")[1]
    assert ("Left out of the table: the rows that the specification sets at named corners only,\n"
            "transfer_typical.\n") in under
    block = text.split("```")[1]
    assert "[x_b loop]\nno output (failed)" in block
    assert "row phase_margin, met: 61.24344 deg (at least 55) at x_a iph=0.0; 2 values" in block
    assert "row transfer_typical, missed: 92.74358 mV (at most 8) at x_a" in block
    date, runs = record.read_doc(text)
    assert date == "2026-12-25"
    assert runs == [(b, c, ok, lines) for b, c, ok, lines in RUNS]
    assert record.render(runs, {"transfer_typical"}, set(), date) == text
    # written again from itself on a later day: the runs' date stays, the day it was written is added
    again = record.render(runs, {"transfer_typical"}, set(), date, rewritten="2026-12-26")
    assert record.read_doc(again)[0] == "2026-12-25" and "Written again on 2026-12-26" in again


def test_earlier_document_with_lines_in_cells_reads_back():
    text = ("Generated by `crossings/record.py` (`make crossings`) on 2026-12-25, on the netlists\n\n"
            "| crossing | bench | what signoff printed |\n|---|---|---|\n"
            "| x_a | transfer | " + "<br>".join(RUNS[0][3]) + " |\n"
            "| x_b | loop | no output (failed) |\n")
    date, runs = record.read_doc(text)
    assert date == "2026-12-25"
    assert runs == [RUNS[0], RUNS[3]]


def test_garbled_row_line_or_document_fails():
    with pytest.raises(ValueError, match="cannot be read"):
        record.parse_row("row slope, met: garbled")
    with pytest.raises(ValueError, match="no date"):
        record.read_doc("| x_a | transfer | row slope, met: 0.1 % (at most 0.2) at x_a |\n")
    with pytest.raises(ValueError, match="no runs"):
        record.read_doc("Generated on 2026-12-25.\n")
