"""The xschem leaves: their tables, the netlisting command and its netlist check, and the
feedback network's Rf and Cf in ngspice at tt 27 C.

xschem, ngspice and the SKY130 kit must be present: where one is missing these tests fail.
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
import gen_leaves  # noqa: E402
from gen_leaves import Cell, nfet, pfet, res, wire  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
MOS_J = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
         "pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n+ ps='2*int((nf+2)/2) * (W/nf + 0.29)'")

GOOD = f"""** a hand-written netlist in xschem's form
.subckt cell A B AVSS
*.PININFO A:B B:B AVSS:B
XM1 A B mid AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 {MOS_J} sa=0 sb=0 sd=0 mult=1 m=1
XM2 mid B AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 {MOS_J} sa=0 sb=0 sd=0 mult=1 m=1
XR1 A B AVSS sky130_fd_pr__res_high_po W=2.85 L=20 mult=1
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
CW1 mid AVSS 2f m=1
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
    # a wire load is no connection: mid now has XM1.s and the load only
    assert any(e.startswith("net mid reaches only XM1.s, CW1") for e in errs)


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
    errs = run_check(tmp_path, GOOD.replace("CW1 mid AVSS 2f m=1", "RW1 mid AVSS 10"))
    assert any("element kind R" in e for e in errs)
    errs = run_check(tmp_path, GOOD.replace("sky130_fd_pr__nfet_01v8 L=1", "sky130_fd_pr__nfet_01v8_lvt L=1", 1))
    assert any("not one of the IP's kit devices" in e for e in errs)


def test_check_fails_a_missing_symbol_and_garbled_lines(tmp_path):
    errs = run_check(tmp_path, GOOD.replace("CW1 mid AVSS 2f m=1",
                                            "CW1 mid AVSS 2f m=1\n*  X9 -  nosuch  IS MISSING !!!!"))
    assert any("found no symbol" in e for e in errs)
    errs = run_check(tmp_path, GOOD.replace("W/nf * 0.29' as=", "W/nf * 0.29 as=", 1))
    assert any("unbalanced quote" in e for e in errs)
    errs = run_check(tmp_path, GOOD.replace(".ends\n", ""))
    assert "no .ends after the .subckt line" in errs


def test_check_fails_a_nonzero_exit_that_the_netlist_does_not_explain(tmp_path):
    errs = run_check(tmp_path, GOOD, rc=10)
    assert errs and "exited with code 10" in errs[0]


# ---- the generator ----------------------------------------------------------------------------

def test_committed_schematics_equal_their_tables():
    out = subprocess.run([sys.executable, str(XSCHEM_DIR / "gen_leaves.py"), "--check"],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr


def test_generator_refuses_a_device_without_a_reason_or_a_wrong_pin_count():
    cell = Cell("c", [("A", "inout")], [], [nfet("M1", "A", "A", "A", "A", 1, 1, why="")])
    with pytest.raises(ValueError, match="no reason"):
        gen_leaves.render(cell)
    dev = res("R1", "A", "A", "A", 1, 1, why="x")
    dev.nets = ("A", "A")
    with pytest.raises(ValueError, match="2 nets for a res"):
        gen_leaves.render(Cell("c", [("A", "inout")], [], [dev]))
    with pytest.raises(ValueError, match="estimated wire load"):
        gen_leaves.render(Cell("c", [("A", "inout")], [], [wire("C1", "A", "A", "1f", why="load")]))


# ---- xschem, end to end ----------------------------------------------------------------------

def netlist(tmp_path, *args, home=None):
    env = dict(os.environ, SCH_DIR=str(tmp_path), NETLIST_DIR=str(tmp_path / "net"),
               PDK_ROOT=PDK_ROOT)
    env["HOME"] = str(home) if home is not None else str(tmp_path / "emptyhome")
    (tmp_path / "emptyhome").mkdir(exist_ok=True)
    return subprocess.run([str(XSCHEM_DIR / "netlist.sh"), *args], capture_output=True,
                          text=True, env=env)


def small_cell(name, ports, tail_drain="tail"):
    c = Cell(name, ports, ["a cell built for the test"])
    c.devices += [
        pfet("MP1", "n1", "n1", "AVDD", "AVDD", 4, 1, why="mirror diode"),
        pfet("MP2", "OUT", "n1", "AVDD", "AVDD", 4, 1, why="mirror output"),
        nfet("MN1", "n1", "INA", "tail", "AVSS", 4, 0.5, nf=2, why="pair"),
        nfet("MN2", "OUT", "INB", "tail", "AVSS", 4, 0.5, nf=2, why="pair"),
        nfet("MN3", tail_drain, "VBN", "AVSS", "AVSS", 2, 1, why="tail"),
        wire("CW1", "n1", "AVSS", "2f"),
    ]
    return c


PORTS6 = [("AVDD", "inout"), ("AVSS", "inout"), ("INA", "in"), ("INB", "in"), ("VBN", "in"),
          ("OUT", "out")]


def test_netlisting_a_small_cell_with_an_empty_home(tmp_path):
    gen_leaves.write_cell(small_cell("t5", PORTS6), tmp_path)
    out = netlist(tmp_path, "t5:AVDD,AVSS,INA,INB,VBN,OUT")
    assert out.returncode == 0, out.stdout + out.stderr
    text = (tmp_path / "net" / "t5.spice").read_text()
    assert ".subckt t5 AVDD AVSS INA INB VBN OUT\n" in text
    assert re.search(r"^XMN1 n1 INA tail AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ", text, re.M)
    assert text.count("ad='int((nf+1)/2) * W/nf * 0.29'") == 5


def test_netlisting_fails_on_port_order_open_pin_and_missing_schematic(tmp_path):
    gen_leaves.write_cell(small_cell("t5", PORTS6), tmp_path)
    out = netlist(tmp_path, "t5:AVDD,AVSS,INB,INA,VBN,OUT")
    assert out.returncode != 0 and "expected AVDD AVSS INB INA VBN OUT" in out.stderr
    assert not (tmp_path / "net" / "t5.spice").exists()
    gen_leaves.write_cell(small_cell("t5o", PORTS6, tail_drain="tial"), tmp_path)
    out = netlist(tmp_path, "t5o:AVDD,AVSS,INA,INB,VBN,OUT")
    assert out.returncode != 0 and "net tial reaches only XMN3.d" in out.stderr
    out = netlist(tmp_path, "absent:A")
    assert out.returncode != 0 and "no schematic" in out.stderr


def test_netlisting_fails_on_a_symbol_that_is_not_found(tmp_path):
    text = gen_leaves.render(small_cell("t5m", PORTS6))
    text = text.replace("sky130_fd_pr/nfet_01v8.sym}", "sky130_fd_pr/nfet_01v8_nokit.sym}", 1)
    (tmp_path / "t5m.sch").write_text(text)
    out = netlist(tmp_path, "t5m:AVDD,AVSS,INA,INB,VBN,OUT")
    assert out.returncode != 0 and "found no symbol" in out.stderr


@pytest.fixture(scope="module")
def feedback_netlist(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("fb")
    shutil.copy(XSCHEM_DIR / "susmon_feedback.sch", tmp)
    out = netlist(tmp, "susmon_feedback")
    assert out.returncode == 0, out.stdout + out.stderr
    return tmp / "net" / "susmon_feedback.spice"


def test_feedback_netlist_is_a_series_chain_with_dummies_and_mim_units(feedback_netlist):
    from leaf_tables import CF_UNITS, RF_DUMMIES, RF_L, RF_UNITS, RF_W
    text = feedback_netlist.read_text()
    assert ".subckt susmon_feedback IN FB AVSS\n" in text
    units = re.findall(r"^XRF\d+ (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po W=(\S+) L=(\S+) mult=1$",
                       text, re.M)
    assert len(units) == RF_UNITS
    assert all(b == "AVSS" and float(w) == RF_W and float(l) == RF_L for _, _, b, w, l in units)
    chain = {a: c for a, c, _, _, _ in units}
    node, steps = "FB", 0
    while node in chain:
        node, steps = chain[node], steps + 1
    assert (node, steps) == ("IN", RF_UNITS)
    dummies = re.findall(r"^XRD\d+ AVSS AVSS AVSS sky130_fd_pr__res_high_po ", text, re.M)
    assert len(dummies) == RF_DUMMIES
    assert len(re.findall(r"^XCF\d+ IN FB sky130_fd_pr__cap_mim_m3_1 W=", text, re.M)) == CF_UNITS


def test_feedback_rf_and_cf_at_tt_27c(feedback_netlist, tmp_path):
    """Rf = 20.00 kOhm +-0.1% and Cf = CF_UNITS x 0.300 pF less about 10 fF (the strips'
    capacitance to the substrate, seen from IN) within 1% at tt 27 C, in ngspice with the kit's
    models."""
    from leaf_tables import CF_UNITS
    deck = tmp_path / "rf.sp"
    deck.write_text(f"""* susmon_feedback at tt 27 C
.lib {KIT_LIB} tt
.include {feedback_netlist}
X1 in fb 0 susmon_feedback
VIN in 0 dc 0.35
VFB fb 0 dc 0.75 ac 1
.temp 27
.control
set num_threads=1
op
let rf = 0.40/i(vin)
print rf
ac lin 1 100k 100k
let cf = imag(i(vin))/(2*pi*100e3)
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
    assert abs(float(rf.group(1)) / 20e3 - 1) <= 1e-3
    assert abs(float(cf.group(1)) / (CF_UNITS * 0.300e-12 - 10e-15) - 1) <= 0.01


def test_all_five_leaves_netlist_with_their_ports(tmp_path):
    """The committed schematics, netlisted as the Makefile does (CELL... DIR)."""
    for sch in XSCHEM_DIR.glob("susmon_*.sch"):
        shutil.copy(sch, tmp_path)
    out = netlist(tmp_path, f"{tmp_path}/five")
    assert out.returncode == 0, out.stdout + out.stderr
    heads = {p.stem: p.read_text().split(".subckt ", 1)[1].split("\n", 1)[0]
             for p in (tmp_path / "five").glob("*.spice")}
    assert heads == {
        "susmon_bias": "susmon_bias AVDD AVSS IBIAS VBP VBN VBNC",
        "susmon_stage1": "susmon_stage1 AVDD AVSS INP INN VBP N1",
        "susmon_stage2": "susmon_stage2 AVDD AVSS N1 VBP N2",
        "susmon_stage3": "susmon_stage3 AVDD AVSS N2 VBN VBNC OUT",
        "susmon_feedback": "susmon_feedback IN FB AVSS",
    }
