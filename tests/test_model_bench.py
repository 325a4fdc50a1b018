"""The model bench's readers and set-up (model/bench.py): a missing, garbled or short block simulation
fails, and so does a run without signoff's environment."""

from types import SimpleNamespace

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
