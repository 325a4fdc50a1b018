"""doc/plots.py: it fails on a missing run folder or a garbled data file, writing no plot, reads the
folders of range 1 alone (refusing a transfer run in range 2), and draws PNGs of the datasheet's size
from small data sets with known answers."""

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


def transfer_folder(runs, rf=20.5e3, rng=1):
    """A transfer run folder as signoff leaves it, with an ideal sweep through rf in range rng (its
    switch inputs at 1.8 V and 0): V(OUT) = V(FB) = 0.35 V + rf x Iph, the selected foot at 0.35 V,
    the other at V(FB) (no current in it), I(FB) = Iph."""
    folder = runs / "susmon.sim.transfer" / "spec" / "transfer" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.end\n")
    iph = np.arange(0.0, 40.25e-6 if rng == 1 else 8.05e-6, 0.5e-6 if rng == 1 else 0.1e-6)
    vout = 0.35 + rf * iph
    f1, f2 = (1.8, 0.0) if rng == 1 else (0.0, 1.8)
    lines = [" iph vout vfb vx1 vx2 ifb vf1 vf2"]
    for i, v in zip(iph, vout):
        x1, x2 = (0.35, v) if rng == 1 else (v, 0.35)
        lines.append(f" {i:.10e} {v:.10e} {v:.10e} {x1:.10e} {x2:.10e} {i:.10e} {f1} {f2}")
    (folder / "transfer.dat").write_text("\n".join(lines) + "\n")
    return folder


RF_START = 23e3


def startup_folders(runs, tau=2e-6):
    """The startup run folders of the three photocurrents of row startup, each with a record of 60 us:
    OUT = 0.35 V + Iph x 23 kOhm - 0.5 V x exp(-t / tau), V(FB) = V(OUT), V(X1) = 0.35 V, I(FB) = Iph.
    OUT is within 8 mV of its target from t = tau ln(0.5 / 8 mV) on."""
    t = np.linspace(0.0, 60e-6, 6001)
    for tag, iph in (("0", 0.0), ("20u", 20e-6), ("40u", 40e-6)):
        folder = runs / "susmon.sim.startup" / "spec" / "startup" / f"tt_iph_{tag}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED)
        (folder / "run.sp").write_text(f"* run at tt, 1.8 V, 27 C\n.param iph={tag}\n.end\n")
        vout = 0.35 + iph * RF_START - 0.5 * np.exp(-t / tau)
        vavdd = np.minimum(t / 10e-6, 1.0) * 1.8
        lines = [" time iph vout vfb vx1 ifb vibias vavdd"]
        lines += [f" {x:.10e} {iph:.10e} {v:.10e} {v:.10e} 0.35 {iph:.10e} {0.9 * a:.10e} {a:.10e}"
                  for x, v, a in zip(t, vout, vavdd)]
        (folder / "startup.dat").write_text("\n".join(lines) + "\n")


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
    text[5] = " 2.0e-06 0.39 garbled 0.35 0.39 2.0e-06 1.8 0"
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


def test_transfer_plot_refuses_a_run_in_range_2(tmp_path):
    runs = tmp_path / "runs"
    transfer_folder(runs, rf=100e3, rng=2)
    found = plots.find_runs(runs, "transfer", "tt", plots.spec_rows())
    with pytest.raises(plots.PlotError, match="range 2"):
        plots.load_transfer(found)


def test_photocurrents_pass_over_the_rows_of_range_2():
    rows = [{"name": "a", "figure": "psrr.at_1m_db", "at": {"iph": ["20u", "0"]}},
            {"name": "b", "figure": "psrr.at_10k_db", "at": {"range": ["2"], "iph": ["0", "4u", "8u"]}},
            {"name": "c", "figure": "settle.rise_us", "at": {"range": ["2"]}},
            {"name": "d", "figure": "loop.pm_deg", "at": {"iph": ["40u"]}}]
    assert plots.photocurrents("psrr", rows) == ["0", "20u"]
    assert plots.photocurrents("settle", rows) == [None]
    # the configuration as committed: the psrr plot reads its three range-1 folders, not 4u or 8u
    assert plots.photocurrents("psrr", plots.spec_rows()) == ["0", "20u", "40u"]


@pytest.mark.parametrize("at", [{"range": ["1"]}, {"range": ["1", "2"]}, {"iph": ["0"], "vdd": [1.7]}])
def test_photocurrents_refuse_a_range_1_row_or_another_key(at):
    with pytest.raises(plots.PlotError):
        plots.photocurrents("psrr", [{"name": "x", "figure": "psrr.at_1m_db", "at": at}])


def test_startup_plot_of_known_records(tmp_path):
    """Rf from FB to the foot X1 (23 kOhm here, not the nominal 20 kOhm) sets each target, and the
    settling times are post.py's: tau ln(0.5 V / 8 mV) at every photocurrent."""
    runs = tmp_path / "runs"
    startup_folders(runs, tau=2e-6)
    rows = plots.spec_rows()
    data = plots.load_startup(plots.find_runs(runs, "startup", "tt", rows), rows)
    assert list(data.figs) == ["0 uA", "20 uA", "40 uA", "limit_us"]
    for tag, iph in (("0 uA", 0.0), ("20 uA", 20e-6), ("40 uA", 40e-6)):
        assert data.figs[tag]["target"] == pytest.approx(0.35 + iph * RF_START, abs=1e-9)
        assert data.figs[tag]["settle_us"] == pytest.approx(2.0 * np.log(0.5 / 8e-3), abs=2e-3)
    png = tmp_path / "plot_startup.png"
    plots.draw_startup(data, "test run", png)
    assert png.stat().st_size < 60_000
