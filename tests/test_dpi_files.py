"""The DPI tool's inputs: flattened netlists, operating-point files and the range that signoff sets,
and what they must refuse.

The capcorner cases were made by tests/cases/dpi/make_cases.sh (ngspice and the kit at tt, cap
nominal and cap high; the command is in each file's first line)."""

from pathlib import Path

import pytest

from dpi import DpiError
from dpi.netlist import parse_netlist, read_netlist
from dpi.network import from_netlist
from dpi.opfile import control_code, parse_opfile, read_opfile, requested

CASES = Path(__file__).parent / "cases" / "dpi"
MIM = "c.xc1.c1"


def load(corner):
    net = read_netlist(CASES / f"capcorner_{corner}_flat.spice")
    op = read_opfile(CASES / f"capcorner_{corner}_op.txt")
    return net, op


def test_cases_carry_their_command():
    for corner in ("nom", "high"):
        for f in (f"capcorner_{corner}_flat.spice", f"capcorner_{corner}_op.txt"):
            text = (CASES / f).read_text()
            assert "made by: python -m dpi run tests/cases/dpi/capcorner_" in text


def test_cap_high_gives_other_capacitances():
    net_n, op_n = load("nom")
    net_h, op_h = load("high")
    c_n, c_h = op_n.get(MIM, "capacitance"), op_h.get(MIM, "capacitance")
    # MIM: 2.0 fF/um2 nominal, 2.23 high, and a wider edge: about +12% on 20 um x 20 um
    assert 1.08 < c_h / c_n < 1.16
    # the poly resistor's substrate capacitance moves too, its resistance does not
    assert op_h.get("c.xr1.xc0.c0", "capacitance") > 1.1 * op_n.get("c.xr1.xc0.c0", "capacitance")
    assert op_h.get("r.xr1.rbody", "ac") == pytest.approx(op_n.get("r.xr1.rbody", "ac"), rel=1e-9)
    # and the network takes the evaluated value, not the netlist's W and L
    y_n, y_h = from_netlist(net_n, op_n), from_netlist(net_h, op_h)
    cap = {name: t[1] for name, a, b, t in y_n.branches}
    cap_h = {name: t[1] for name, a, b, t in y_h.branches}
    assert cap[MIM] == c_n and cap_h[MIM] == c_h


def test_control_code_asks_for_every_value():
    net, op = load("nom")
    items = requested(net)
    assert len(items) == len(op.values)
    code = control_code(net, "x.txt")
    assert code[2] == f"echo dpi-op-begin version=1 values={len(items)} > x.txt"
    assert "print @m.xm1.msky130_fd_pr__nfet_01v8[capbd] >> x.txt" in code
    assert "print @xr1:rbody_model[tc1] >> x.txt" in code


def test_garbled_line_is_named():
    text = (CASES / "capcorner_nom_op.txt").read_text().splitlines()
    i = next(k for k, ln in enumerate(text) if "[cgd]" in ln)
    text[i] = "@m.xm1.msky130_fd_pr__nfet_01v8[cgd] = -5.4e-18e"
    with pytest.raises(DpiError, match=rf"line {i + 1}: value '-5.4e-18e' is not a number"):
        parse_opfile("\n".join(text), "garbled")
    text[i] = "m.xm1 cgd oops"
    with pytest.raises(DpiError, match=rf"line {i + 1}: not a '@device\[param\] = value' line"):
        parse_opfile("\n".join(text), "garbled")


def test_truncated_file_fails():
    text = (CASES / "capcorner_nom_op.txt").read_text().splitlines()
    with pytest.raises(DpiError, match="truncated: 30 of 54 values"):
        parse_opfile("\n".join(text[:32]), "truncated")
    end = next(k for k, ln in enumerate(text) if ln.startswith("dpi-nodes-end"))
    with pytest.raises(DpiError, match="truncated: the node-voltage section"):
        parse_opfile("\n".join(text[:end]), "truncated")
    with pytest.raises(DpiError, match="no 'dpi-op-begin' line"):
        parse_opfile("", "empty")


def test_missing_value_is_an_error_never_a_zero():
    text = (CASES / "capcorner_nom_op.txt").read_text().splitlines()
    # ngspice could not print one value: the count no longer matches
    short = [ln for ln in text if "[capbs]" not in ln]
    with pytest.raises(DpiError, match="53 values read, 54 expected"):
        parse_opfile("\n".join(short), "short")
    # a file for another netlist: the device is missing
    net, op = load("nom")
    del op.values[("m.xm1.msky130_fd_pr__nfet_01v8", "gm")]
    with pytest.raises(DpiError, match="parameter gm of m.xm1.msky130_fd_pr__nfet_01v8 is missing"):
        from_netlist(net, op)
    op.values = {k: v for k, v in op.values.items() if k[0] != MIM}
    with pytest.raises(DpiError, match=f"device {MIM} is missing"):
        op.get(MIM, "capacitance")


def test_non_finite_and_duplicate_values_fail():
    text = (CASES / "capcorner_nom_op.txt").read_text().splitlines()
    i = next(k for k, ln in enumerate(text) if "[gds]" in ln)
    bad = list(text)
    bad[i] = "@m.xm1.msky130_fd_pr__nfet_01v8[gds] = nan"
    with pytest.raises(DpiError, match="not finite"):
        parse_opfile("\n".join(bad), "nan")
    dup = list(text)
    dup[i + 1] = text[i]
    with pytest.raises(DpiError, match="appears twice"):
        parse_opfile("\n".join(dup), "dup")


def test_resistor_temperature_cross_check_catches_a_wrong_value():
    net, op = load("nom")
    from_netlist(net, op)   # consistent: V/I agrees with the coefficients
    op.values[("r.xr1.rbody", "ac")] *= 1.01
    op.values[("r.xr1.rbody", "resistance")] *= 1.01
    with pytest.raises(DpiError, match="from V/I of the operating point"):
        from_netlist(net, op)


@pytest.mark.parametrize("text,message", [
    ("t\nr1 a b 1k\nxsub a b cell\n", "line 3: xsub is a subcircuit call"),
    ("t\n.subckt cell a b\nr1 a b 1k\n.ends\n", "line 2: .subckt in the netlist"),
    ("t\nr1 a\n", "line 2: r1 needs 2 nodes"),
    ("t\nm1 d g s b\n", "line 2: m1 names no model"),
    ("t\ne1 a 0 b 0 2\n", "voltage-controlled voltage source"),
    ("t\nz1 a b\n", "unknown element 'z1'"),
    ("t\n.foo\n", "unknown directive '.foo'"),
    ("t\n", "no elements"),
])
def test_netlist_refusals(text, message):
    with pytest.raises(DpiError, match=message):
        parse_netlist(text, "case")


def test_listing_prefix_and_models():
    text = ("\t* title\n\n     3 : m.x1.mn d g 0 0 x1:nshort_model l=1 w=2\n"
            "  2401 : .model x1:nshort_model.1 nmos level=54 lmin=8e-6\n"
            "  2405 : .model x1:nshort_model.2 nmos level=54 lmin=4e-6\n  12 : .end\n")
    net = parse_netlist(text, "listing")
    e = net.elements[0]
    assert e.nodes == ("d", "g", "0", "0") and e.model == "x1:nshort_model"
    assert net.mos_type(e) == "nmos"
    bad = parse_netlist(text.replace("level=54", "level=1"), "listing")
    with pytest.raises(DpiError, match="BSIM4"):
        bad.mos_type(bad.elements[0])


# ---- the range that signoff sets ($SIGNOFF_RANGE) ------------------------------------------------

@pytest.mark.parametrize("text, rng", [(None, 1), ("1", 1), ("2", 2), ("2.0", 2)])
def test_signoff_range_is_read(monkeypatch, text, rng):
    from dpi.bench import signoff_range
    if text is None:
        monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RANGE", text)
    assert signoff_range() == rng


@pytest.mark.parametrize("text", ["3", "0", "1.5", "x", ""])
def test_signoff_range_refuses_what_is_no_range(monkeypatch, text):
    from dpi.bench import signoff_range
    monkeypatch.setenv("SIGNOFF_RANGE", text)
    with pytest.raises(DpiError, match="SIGNOFF_RANGE"):
        signoff_range()


def test_bench_circuits_carry_their_range():
    from dpi.bench import circuit, loop_circuit
    for rng in (1, 2):
        assert f"\n.param range={rng}\n" in circuit("h.spice", "l.spice", None, "t", rng)
        assert f"\n.param range={rng}\n" in loop_circuit("h.spice", ["l.spice"], None, 20e-6, rng)
    for bad in (0, 3):
        with pytest.raises(DpiError):
            circuit("h.spice", "l.spice", None, "t", bad)
        with pytest.raises(DpiError):
            loop_circuit("h.spice", ["l.spice"], None, 20e-6, bad)
