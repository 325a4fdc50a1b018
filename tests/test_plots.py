"""doc/plots.py: it fails on a missing run folder or a garbled data file, writing no plot, and draws a
PNG of the datasheet's size from a small data set with a known answer."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots.py"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

EXTRACTED = "* The cells of bench transfer\n* susmon_core, extracted by Magic\n.subckt susmon_core\n.ends\n"


def transfer_folder(runs, rf=20.5e3):
    """A transfer run folder as signoff leaves it, with an ideal sweep through rf: V(OUT) = V(FB) =
    0.35 V + rf x Iph, V(IN) = 0.35 V, I(FB) = Iph."""
    folder = runs / "susmon.sim.transfer" / "spec" / "transfer" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.end\n")
    iph = np.arange(0.0, 40.25e-6, 0.5e-6)
    vout = 0.35 + rf * iph
    lines = [" iph vout vfb vin ifb"] + [f" {i:.10e} {v:.10e} {v:.10e} 0.35 {i:.10e}" for i, v in zip(iph, vout)]
    (folder / "transfer.dat").write_text("\n".join(lines) + "\n")
    return folder


def run_plots(runs, out):
    return subprocess.run([sys.executable, str(PLOTS), "test run", "--runs", str(runs), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_missing_run_folder_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    res = run_plots(tmp_path / "runs", out)
    assert res.returncode == 1
    assert "run folder is missing" in res.stderr
    for name in plots.PLOTS:
        assert f"plot_{name}.png" in res.stderr
    assert not list(out.iterdir())


def test_garbled_data_file_fails(tmp_path):
    folder = transfer_folder(tmp_path / "runs")
    text = (folder / "transfer.dat").read_text().splitlines()
    text[5] = " 2.0e-06 0.39 garbled 0.35 2.0e-06"
    (folder / "transfer.dat").write_text("\n".join(text) + "\n")
    out = tmp_path / "out"
    out.mkdir()
    res = run_plots(tmp_path / "runs", out)
    assert res.returncode == 1
    assert "plot_transfer.png" in res.stderr and "line 6 is not numeric" in res.stderr
    assert not list(out.iterdir())


@pytest.mark.parametrize("header, kind", [
    ("* The cells of bench x\n* susmon_core, extracted by Magic\n", "extracted layout"),
    ("* The cells of bench x\n* susmon_core\n", "schematic"),
    ("* The cells of bench x\n* susmon_core, drawn by hand\n", None),
    ("* The cells of bench x\n", None),
])
def test_netlist_kind_is_read_or_refused(tmp_path, header, kind):
    (tmp_path / "cells.spice").write_text(header + ".subckt susmon_core\n.ends\n")
    if kind is None:
        with pytest.raises(plots.PlotError):
            plots.netlist_kind(tmp_path)
    else:
        assert plots.netlist_kind(tmp_path) == kind


def test_transfer_plot_of_a_known_sweep(tmp_path):
    runs = tmp_path / "runs"
    transfer_folder(runs, rf=20.5e3)
    found = plots.find_runs(runs, "transfer", "tt", plots.spec_rows())
    data = plots.load_transfer(found)
    assert data.figs["rf_kohm"] == pytest.approx(20.5, rel=1e-9)
    assert data.figs["rel_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert data.figs["abs_error_mv"] == pytest.approx(40e-6 * 500 * 1e3, rel=1e-6)   # 20 mV
    assert data.source.startswith("extracted layout; bench transfer, tt, 1.8 V, 27 C")
    png = tmp_path / "plot_transfer.png"
    plots.draw_transfer(data, "test run", png)
    from PIL import Image
    with Image.open(png) as im:
        assert im.format == "PNG" and im.size == (600, 380)
    assert png.stat().st_size < 60_000
