"""The xschem leaves: the netlisting command and its netlist check, and the feedback network's
Rf and Cf in ngspice at tt 27 C.

The leaves (xschem/susmon_*.sch) are drawn in xschem; the small schematics below are test inputs
written by the tests themselves. xschem, ngspice and the SKY130 kit must be present: where one is
missing these tests fail.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM_DIR = ROOT / "xschem"
sys.path.insert(0, str(XSCHEM_DIR))

import check_netlist  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
MOS_J = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
         "pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n+ ps='2*int((nf+2)/2) * (W/nf + 0.29)'")

# The feedback leaf as drawn (xschem/susmon_feedback.sch): two ranges, each a series chain of equal
# res_high_po units from FB to its foot Xk with its MIM units across it, and a force switch from Xk to IN
# and a sense switch from Xk to INA, each gate a port.
RF_W, RF_L, RF_DUMMIES = 2.85, 20.69, 4
RANGES = {  # range: (resistor unit prefix, units, Cf unit prefix, units, nominal Rf)
    1: ("XRF", 8, "XCF", 11, 20e3),
    2: ("XR2U", 40, "XC2U", 7, 100e3),
}
FEEDBACK_PORTS = "FB IN INA AVSS G1F G1S G2F G2S"

GOOD = f"""** a hand-written netlist in xschem's form
.subckt cell A B AVSS
*.PININFO A:B B:B AVSS:B
XM1 A B mid AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 {MOS_J} sa=0 sb=0 sd=0 mult=1 m=1
XM2 mid B AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 {MOS_J} sa=0 sb=0 sd=0 mult=1 m=1
XR1 A B AVSS sky130_fd_pr__res_high_po W=2.85 L=20 mult=1
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""
PORTS = ["A", "B", "AVSS"]


def run_check(tmp_path, text, ports=PORTS, rc=0, name="cell"):
    net = tmp_path / f"{name}.spice"
    if text is not None:
        net.write_text(text)
    return check_netlist.check(name, net, None, rc, ports)


# ---- the netlist check on hand-written netlists ---------------------------------------------

def test_check_passes_a_whole_netlist(tmp_path):
    assert run_check(tmp_path, GOOD) == []


def test_check_fails_a_missing_or_empty_netlist(tmp_path):
    assert "wrote no netlist" in run_check(tmp_path, None)[0]
    assert "wrote no netlist" in run_check(tmp_path, "")[0]


def test_check_fails_ports_in_another_order(tmp_path):
    errs = run_check(tmp_path, GOOD, ports=["B", "A", "AVSS"])
    assert any("ports are A B AVSS; expected B A AVSS" in e for e in errs)


def test_check_fails_a_commented_subckt(tmp_path):
    text = GOOD.replace(".subckt", "**.subckt").replace(".ends", "**.ends")
    assert any("0 .subckt lines" in e for e in run_check(tmp_path, text))


def test_check_fails_an_unconnected_pin(tmp_path):
    text = GOOD.replace("XM2 mid B AVSS AVSS", "XM2 mid B net1 AVSS")
    errs = run_check(tmp_path, text)
    assert any("unconnected pin: XM2.s" in e for e in errs)


def test_check_fails_a_net_on_one_pin_only(tmp_path):
    text = GOOD.replace("XM2 mid B", "XM2 mdi B")
    errs = run_check(tmp_path, text)
    assert any(e.startswith("net mdi reaches only XM2.d") for e in errs)
    assert any(e.startswith("net mid reaches only XM1.s:") for e in errs)


def test_check_refuses_an_ideal_capacitor(tmp_path):
    """Wire loads come from the extracted core: an estimated one in a leaf is refused, and it
    does not count as a connection either."""
    text = GOOD.replace(".ends\n", "CW1 mid AVSS 2f m=1\n.ends\n")
    errs = run_check(tmp_path, text)
    assert any(e.startswith("CW1: an ideal capacitor is not allowed in a leaf") for e in errs)
    text = text.replace("XM2 mid B", "XM2 mdi B")
    assert any(e.startswith("net mid reaches only XM1.s:") for e in run_check(tmp_path, text))


def test_check_fails_a_port_that_reaches_nothing(tmp_path):
    errs = run_check(tmp_path, GOOD.replace("A B AVSS\n", "A B AVSS OPEN\n", 1),
                     ports=PORTS + ["OPEN"])
    assert "port OPEN reaches no device" in errs


def test_check_fails_a_fixed_width_resistor(tmp_path):
    text = GOOD.replace("sky130_fd_pr__res_high_po W=2.85", "sky130_fd_pr__res_high_po_2p85 W=2.85")
    errs = run_check(tmp_path, text)
    assert any("fixed-width variant" in e for e in errs)


def test_check_fails_m_on_res_high_po_and_m_above_one(tmp_path):
    errs = run_check(tmp_path, GOOD.replace("L=20 mult=1", "L=20 mult=1 m=1"))
    assert any("m= on res_high_po" in e for e in errs)
    errs = run_check(tmp_path, GOOD.replace("XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1",
                                            "XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=2"))
    assert any("XC1: m=2" in e for e in errs)


def test_check_fails_a_mos_without_junctions_or_a_cap_without_size(tmp_path):
    text = GOOD.replace(MOS_J, "", 1)
    errs = run_check(tmp_path, text)
    assert {"XM1: sky130_fd_pr__nfet_01v8 without ad",
            "XM1: sky130_fd_pr__nfet_01v8 without ps"} <= set(errs)
    errs = run_check(tmp_path, GOOD.replace("W=10 L=10 MF=1", "MF=1"))
    assert "XC1: sky130_fd_pr__cap_mim_m3_1 without w" in errs


def test_check_fails_other_elements_and_devices(tmp_path):
    errs = run_check(tmp_path, GOOD.replace(".ends\n", "RW1 mid AVSS 10\n.ends\n"))
    assert any("element kind R" in e for e in errs)
    errs = run_check(tmp_path, GOOD.replace("sky130_fd_pr__nfet_01v8 L=1", "sky130_fd_pr__nfet_01v8_lvt L=1", 1))
    assert any("not one of the IP's kit devices" in e for e in errs)


def test_check_fails_a_missing_symbol_and_garbled_lines(tmp_path):
    errs = run_check(tmp_path, GOOD.replace(".ends\n",
                                            "*  X9 -  nosuch  IS MISSING !!!!\n.ends\n"))
    assert any("found no symbol" in e for e in errs)
    errs = run_check(tmp_path, GOOD.replace("W/nf * 0.29' as=", "W/nf * 0.29 as=", 1))
    assert any("unbalanced quote" in e for e in errs)
    errs = run_check(tmp_path, GOOD.replace(".ends\n", ""))
    assert "no .ends after the .subckt line" in errs


def test_check_fails_a_nonzero_exit_that_the_netlist_does_not_explain(tmp_path):
    errs = run_check(tmp_path, GOOD, rc=10)
    assert errs and "exited with code 10" in errs[0]


# ---- xschem, end to end ----------------------------------------------------------------------

def netlist(tmp_path, *args, home=None):
    env = dict(os.environ, SCH_DIR=str(tmp_path), NETLIST_DIR=str(tmp_path / "net"),
               PDK_ROOT=PDK_ROOT)
    env["HOME"] = str(home) if home is not None else str(tmp_path / "emptyhome")
    (tmp_path / "emptyhome").mkdir(exist_ok=True)
    return subprocess.run([str(XSCHEM_DIR / "netlist.sh"), *args], capture_output=True,
                          text=True, env=env)


MOS_ATTRS = """mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""
# Pin offsets of the kit's MOS symbols at rotation 0 (D, G, S, B).
MOS_PINS = {"nfet": ((20, -30), (-20, 0), (20, 30), (20, 0)),
            "pfet": ((20, 30), (-20, 0), (20, -30), (20, 0))}


def small_sch(tail_drain="tail", extra=""):
    """A five-transistor amplifier as a test input: each device pin joined to its net by a short
    wire and a label; ports AVDD AVSS INA INB VBN OUT."""
    devices = [("MP1", "pfet", ("n1", "n1", "AVDD", "AVDD"), 4, 1, 1),
               ("MP2", "pfet", ("OUT", "n1", "AVDD", "AVDD"), 4, 1, 1),
               ("MN1", "nfet", ("n1", "INA", "tail", "AVSS"), 4, 0.5, 2),
               ("MN2", "nfet", ("OUT", "INB", "tail", "AVSS"), 4, 0.5, 2),
               ("MN3", "nfet", (tail_drain, "VBN", "AVSS", "AVSS"), 2, 1, 1)]
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, (port, kind) in enumerate([("AVDD", "iopin"), ("AVSS", "iopin"), ("INA", "ipin"),
                                      ("INB", "ipin"), ("VBN", "ipin"), ("OUT", "opin")]):
        out.append(f"C {{{kind}.sym}} -300 {30 * i} 0 0 {{name=p{i + 1} lab={port}}}")
    n = 0
    for k, (name, kind, nets, w, l, nf) in enumerate(devices):
        x = 200 * k
        out.append(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} 0 0 0 {{name={name}\nL={l}\nW={w}\n"
                   f"nf={nf}\n{MOS_ATTRS}\nmodel={kind}_01v8\nspiceprefix=X}}")
        for (px, py), net in zip(MOS_PINS[kind], nets):
            dx, dy = (0, 20 if py > 0 else -20) if py else (-20 if px < 0 else 40, 0)
            n += 1
            out.append(f"N {x + px} {py} {x + px + dx} {py + dy} {{lab={net}}}")
            out.append(f"C {{lab_pin.sym}} {x + px + dx} {py + dy} 0 0 {{name=l{n} lab={net}}}")
    return "\n".join(out) + "\n" + extra


PORTS6 = "AVDD,AVSS,INA,INB,VBN,OUT"


def test_netlisting_a_small_cell_with_an_empty_home(tmp_path):
    (tmp_path / "t5.sch").write_text(small_sch())
    out = netlist(tmp_path, f"t5:{PORTS6}")
    assert out.returncode == 0, out.stdout + out.stderr
    text = (tmp_path / "net" / "t5.spice").read_text()
    assert ".subckt t5 AVDD AVSS INA INB VBN OUT\n" in text
    assert re.search(r"^XMN1 n1 INA tail AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ", text, re.M)
    assert text.count("ad='int((nf+1)/2) * W/nf * 0.29'") == 5


def test_netlisting_fails_on_port_order_open_pin_and_missing_schematic(tmp_path):
    (tmp_path / "t5.sch").write_text(small_sch())
    out = netlist(tmp_path, "t5:AVDD,AVSS,INB,INA,VBN,OUT")
    assert out.returncode != 0 and "expected AVDD AVSS INB INA VBN OUT" in out.stderr
    assert not (tmp_path / "net" / "t5.spice").exists()
    (tmp_path / "t5o.sch").write_text(small_sch(tail_drain="tial"))
    out = netlist(tmp_path, f"t5o:{PORTS6}")
    assert out.returncode != 0 and "net tial reaches only XMN3.d" in out.stderr
    out = netlist(tmp_path, "absent:A")
    assert out.returncode != 0 and "no schematic" in out.stderr


def test_netlisting_fails_on_a_symbol_that_is_not_found(tmp_path):
    text = small_sch().replace("sky130_fd_pr/nfet_01v8.sym}", "sky130_fd_pr/nfet_01v8_nokit.sym}", 1)
    (tmp_path / "t5m.sch").write_text(text)
    out = netlist(tmp_path, f"t5m:{PORTS6}")
    assert out.returncode != 0 and "found no symbol" in out.stderr


def test_netlisting_fails_on_an_ideal_capacitor(tmp_path):
    cap = ("C {capa.sym} 0 200 0 0 {name=CW1 m=1 value=2f}\n"
           "N 0 170 0 150 {lab=n1}\nC {lab_pin.sym} 0 150 0 0 {name=lc1 lab=n1}\n"
           "N 0 230 0 250 {lab=AVSS}\nC {lab_pin.sym} 0 250 0 0 {name=lc2 lab=AVSS}\n")
    (tmp_path / "t5c.sch").write_text(small_sch(extra=cap))
    out = netlist(tmp_path, f"t5c:{PORTS6}")
    assert out.returncode != 0 and "CW1: an ideal capacitor is not allowed" in out.stderr
    assert not (tmp_path / "net" / "t5c.spice").exists()


@pytest.fixture(scope="module")
def feedback_netlist(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("fb")
    shutil.copy(XSCHEM_DIR / "susmon_feedback.sch", tmp)
    out = netlist(tmp, "susmon_feedback")
    assert out.returncode == 0, out.stdout + out.stderr
    return tmp / "net" / "susmon_feedback.spice"


def test_feedback_netlist_is_a_series_chain_with_dummies_and_mim_units(feedback_netlist):
    text = feedback_netlist.read_text()
    assert f".subckt susmon_feedback {FEEDBACK_PORTS}\n" in text
    for k, (rprefix, runits, cprefix, cunits, _) in RANGES.items():
        units = re.findall(rf"^{rprefix}\d+ (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po W=(\S+) L=(\S+) mult=1$",
                           text, re.M)
        assert len(units) == runits, f"range {k}"
        assert all(b == "AVSS" and float(w) == RF_W and float(l) == RF_L for _, _, b, w, l in units)
        # one chain from FB to the foot Xk through every unit (either way round)
        nexts = {}
        for a, c, _, _, _ in units:
            nexts.setdefault(a, []).append(c)
            nexts.setdefault(c, []).append(a)
        node, came, steps = "FB", None, 0
        while node != f"X{k}":
            (step,) = [n for n in nexts[node] if n != came]
            came, node, steps = node, step, steps + 1
        assert steps == runits and len(nexts["FB"]) == 1 and len(nexts[f"X{k}"]) == 1
        assert len(re.findall(rf"^{cprefix}\d+ X{k} FB sky130_fd_pr__cap_mim_m3_1 W=", text, re.M)) == cunits
        # force switch from the foot to IN, sense switch from the foot to INA, on their own gates
        assert re.search(rf"^XMF{k} X{k} G{k}F IN AVSS sky130_fd_pr__nfet_01v8 ", text, re.M)
        assert re.search(rf"^XMS{k} X{k} G{k}S INA AVSS sky130_fd_pr__nfet_01v8 ", text, re.M)
    dummies = re.findall(r"^XRD\d+ AVSS AVSS AVSS sky130_fd_pr__res_high_po ", text, re.M)
    assert len(dummies) == RF_DUMMIES


@pytest.mark.parametrize("rng", [1, 2])
def test_feedback_rf_and_cf_at_tt_27c(feedback_netlist, tmp_path, rng):
    """In each range, with its two switches on (gates at 1.8 V) and the other range's off, the network
    from FB to the foot Xk, the switches left out: Rf = (V(FB) - V(Xk)) / I(IN) is the nominal
    20.00 kOhm or 100.0 kOhm +-0.1%; and Cf, the imaginary part of I(IN) / (V(FB) - V(Xk)) at 100 kHz
    over omega, is the range's MIM units x 0.300 pF less about a sixth of the strips' capacitance to
    the substrate (as a distributed RC line passes it: 10 fF for range 1's 8 units, so 50 fF for range
    2's 40), within 1%, in ngspice with the kit's models at tt 27 C. INA is joined to IN, so the sense
    switch's current reaches IN too. (IN's current over V(FB) alone would read Cf low by 2 Ron / Rf,
    Ron the on switches' resistance, some 170 Ohm here: 1.7% in range 1, as Ron turns the phase of
    Rf's current.)"""
    _, runits, _, cunits, rf_nom = RANGES[rng]
    g = {"g1f": 1.8 * (rng == 1), "g1s": 1.8 * (rng == 1), "g2f": 1.8 * (rng == 2), "g2s": 1.8 * (rng == 2)}
    deck = tmp_path / "rf.sp"
    deck.write_text(f"""* susmon_feedback at tt 27 C, range {rng}
.lib {KIT_LIB} tt
.include {feedback_netlist}
X1 fb in in 0 g1f g1s g2f g2s susmon_feedback
VIN in 0 dc 0.35
VFB fb 0 dc 0.75 ac 1
""" + "".join(f"V{n} {n} 0 dc {v:g}\n" for n, v in g.items()) + f"""
.temp 27
.control
set num_threads=1
op
let rf = (v(fb) - v(x1.x{rng}))/i(vin)
print rf
ac lin 1 100k 100k
let cf = imag(i(vin)/(v(fb) - v(x1.x{rng})))/(2*pi*100e3)
print cf
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path)
    log = out.stdout + out.stderr
    assert out.returncode == 0, log
    rf = re.search(r"^rf = (\S+)", log, re.M)
    cf = re.search(r"^cf = (\S+)", log, re.M)
    assert rf and cf, log
    assert abs(float(rf.group(1)) / rf_nom - 1) <= 1e-3
    assert abs(float(cf.group(1)) / (cunits * 0.300e-12 - runits * 10e-15 / 8) - 1) <= 0.01


def test_all_seven_leaves_netlist_with_their_ports(tmp_path):
    """The committed schematics, netlisted as the Makefile does (CELL... DIR)."""
    for sch in XSCHEM_DIR.glob("susmon_*.sch"):
        shutil.copy(sch, tmp_path)
    out = netlist(tmp_path, f"{tmp_path}/seven")
    assert out.returncode == 0, out.stdout + out.stderr
    heads = {p.stem: p.read_text().split(".subckt ", 1)[1].split("\n", 1)[0]
             for p in (tmp_path / "seven").glob("*.spice")}
    assert heads == {
        "susmon_bias": "susmon_bias AVDD AVSS IBIAS VBP VBN VBNC",
        "susmon_stage1": "susmon_stage1 AVDD AVSS INP INN VBP N1",
        "susmon_stage2": "susmon_stage2 AVDD AVSS N1 VBP N2",
        "susmon_stage3": "susmon_stage3 AVDD AVSS N2 VBN VBNC OUT",
        "susmon_feedback": f"susmon_feedback {FEEDBACK_PORTS}",
        "susmon_driver": "susmon_driver AVDD AVSS A Y",
        "susmon_ready": "susmon_ready AVDD AVSS VBP VBN RDY",
    }
