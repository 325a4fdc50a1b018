"""The model bench's readers and set-up (model/bench.py): a missing, garbled or short block simulation
fails, and so does a run without signoff's environment."""

from types import SimpleNamespace

import numpy as np
import pytest

from model import ModelError
from model import bench

OP_HEAD = " avdd v(out) v(in) v(ref)\n"


def inputs(tmp_path):
    return SimpleNamespace(workdir=tmp_path)


def test_operating_point_is_read_by_name(tmp_path):
    (tmp_path / "op.dat").write_text(OP_HEAD + " 1.8 0.75 0.3499 0.35\n")
    op = bench._read_op(inputs(tmp_path), "op.dat", ["v(out)", "v(ref)"])
    assert op == {"v(out)": 0.75, "v(ref)": 0.35}


@pytest.mark.parametrize("text", [
    "",                                                # empty
    OP_HEAD,                                           # header only
    OP_HEAD + " 1.8 0.75 0.3499\n",                    # short row
    OP_HEAD + " 1.8 0.75 x 0.35\n",                    # not a number
    OP_HEAD + " 1.8 0.75 nan 0.35\n",                  # not finite
    OP_HEAD + " 1.8 0.75 0.3499 0.35\n 1.8 0.7 0.3 0.35\n",   # two rows
    " avdd v(out) v(ref)\n 1.8 0.75 0.35\n",           # v(in) missing
])
def test_garbled_operating_point_fails(tmp_path, text):
    (tmp_path / "op.dat").write_text(text)
    with pytest.raises(ModelError):
        bench._read_op(inputs(tmp_path), "op.dat", ["v(out)", "v(in)"])


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(ModelError):
        bench._read_op(inputs(tmp_path), "op.dat", ["v(out)"])


def test_ac_data_missing_or_not_finite_fails(tmp_path):
    with pytest.raises(ModelError):
        bench._read(inputs(tmp_path), "gain.dat", ["v(out)"])
    (tmp_path / "gain.dat").write_text(" frequency v(out) v(out)\n 1e3 1 0\n 1e4 nan 0\n")
    with pytest.raises(ModelError):
        bench._read(inputs(tmp_path), "gain.dat", ["v(out)"])
    (tmp_path / "gain.dat").write_text(" frequency v(out) v(out)\n 1e3 1 0\n 1e4 0.5 -0.5\n")
    f, d = bench._read(inputs(tmp_path), "gain.dat", ["v(out)"])
    assert list(f) == [1e3, 1e4] and d["v(out)"][1] == 0.5 - 0.5j


def test_closed_loop_without_its_data_fails(tmp_path):
    with pytest.raises(ModelError):
        bench.closed_loop(inputs(tmp_path), "va_0u")


def test_bench_needs_signoffs_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ModelError):
        bench.Inputs()
    with pytest.raises(ModelError):
        bench.main(["fit"])


def _zt(path, f, h):
    path.write_text(" frequency v(out) v(out)\n" + "".join(f" {x:.9e} {z.real:.9e} {z.imag:.9e}\n"
                                                         for x, z in zip(f, h)))


def test_range_2_loop_reads_its_bandwidth_without_the_supply_run(tmp_path):
    # a one-pole transimpedance of 100 kOhm with its pole at 0.9 MHz: the -3 dB point is 0.9 MHz
    f = np.logspace(2, 9, 351)
    _zt(tmp_path / "va_r2_4u_zt.dat", f, 1e5 / (1 + 1j * f / 0.9e6))
    bw, psrr, (_, _, sup) = bench.closed_loop(inputs(tmp_path), "va_r2_4u", supply=False)
    assert bw == pytest.approx(0.9e6, rel=2e-3) and psrr is None and sup is None
    # range 1's reading wants its supply run too
    with pytest.raises(ModelError):
        bench.closed_loop(inputs(tmp_path), "va_r2_4u")


def test_range_2_decks_set_range_2_and_skip_the_supply(tmp_path):
    inp = SimpleNamespace(header="h.spice", netlist="n.spice", core=None, common="c.inc",
                          range_inc="r.inc", feedback="fb.spice", driver="drv.spice", osdi="a.osdi")
    inp.includes = lambda transistors=True, rng=1: bench.Inputs.includes(inp, transistors, rng)
    for deck in (bench.transistor_loop_deck(inp, 4e-6, rng=2),
                 bench.model_loop_deck(inp, 4e-6, "*", rng=2)):
        assert ".param range=2" in deck and ".param range=1" not in deck
        assert "_r2_4u_zt.dat" in deck and "_sup.dat" not in deck
    for kind, deck in (("tr", bench.transistor_loop_deck(inp, 20e-6)),
                       ("va", bench.model_loop_deck(inp, 20e-6, "*"))):
        assert ".param range=1" in deck and f"{kind}_20u_sup.dat" in deck


def test_offset_is_taken_at_ina_not_at_in():
    # 40 uA through a 180 Ohm force switch puts IN 7.2 mV under the foot; the amplifier's own offset is
    # the 0.12 mV between INA and REF
    op = {"v(in)": 0.35 - 0.12e-3 - 7.2e-3, "v(xdut.ina)": 0.35 - 0.12e-3, "v(ref)": 0.35}
    assert bench.offset(op) == pytest.approx(-0.12e-3, abs=1e-9)
    op["v(xdut.ina)"], op["v(ref)"] = 0.35, 0.35 - 0.12e-3
    assert bench.offset(op) == pytest.approx(0.12e-3, abs=1e-9)
