"""The crossings record's reading of signoff's row lines (crossings/record.py)."""
import sys
from pathlib import Path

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
