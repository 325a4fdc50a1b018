"""Noise integration, the feedback resistor's share and the contributions by role, on spectra with
known integrals."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure as m  # noqa: E402

F = np.logspace(3, math.log10(3e6), 50 * 3 + 25)   # 1 kHz to 3 MHz, as the noise bench sweeps


def test_white_noise_integrates_to_known_rms():
    s0 = 0.91e-12                                   # A/rtHz
    got = m.integrate_density(F, np.full_like(F, s0), 1e3, 2e6)
    assert got == pytest.approx(s0 * math.sqrt(2e6 - 1e3), rel=1e-9)


def test_one_pole_spectrum():
    s0, fp = 1e-12, 300e3
    dens = s0 / np.sqrt(1 + (F / fp) ** 2)
    want = s0 * math.sqrt(fp * (math.atan(2e6 / fp) - math.atan(1e3 / fp)))
    assert m.integrate_density(F, dens, 1e3, 2e6) == pytest.approx(want, rel=2e-3)


def test_rising_spectrum_is_integrated_exactly():
    # density k f (e.g. en x 2 pi f Cin): power k^2 f^2 integrates to k^2 (f2^3 - f1^3)/3
    k = 1e-18
    want = k * math.sqrt((2e6 ** 3 - 1e3 ** 3) / 3)
    assert m.integrate_density(F, k * F, 1e3, 2e6) == pytest.approx(want, rel=1e-9)


def test_flicker_spectrum_is_integrated_exactly():
    # power c/f integrates to c ln(f2/f1)
    c = 1e-20
    want = math.sqrt(c * math.log(2e6 / 1e3))
    assert m.integrate_density(F, np.sqrt(c / F), 1e3, 2e6) == pytest.approx(want, rel=1e-9)


def test_band_outside_the_sweep_fails():
    with pytest.raises(m.MeasureError, match="outside"):
        m.integrate_density(F[F < 1.5e6], np.ones(np.sum(F < 1.5e6)), 1e3, 2e6)


def test_device_totals_drop_parts():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_r.xdut.xcore.xfb.xr1.rbody", "onoise_r.xdut.xcore.xfb.xr1.rbody_thermal",
             "onoise_r.xdut.xcore.xfb.xr1.rbody_1overf", "onoise_m.xdut.xs1.m1",
             "onoise_m.xdut.xs1.m1_id", "onoise_rload"]
    tot = m.device_totals(names)
    assert tot == ["onoise_r.xdut.xcore.xfb.xr1.rbody", "onoise_m.xdut.xs1.m1", "onoise_rload"]


def test_share_is_referred_to_the_input():
    # a 20 kOhm feedback resistor in two 10 kOhm halves: in a transimpedance amplifier each half's
    # voltage noise, 4kT x 10 kOhm, reaches the output as it is; their sum referred to the input
    # through 20 kOhm is the resistor's current noise, sqrt(4kT/20 kOhm) = 0.91 pA/rtHz
    kt4 = 4 * 1.380649e-23 * 300.15
    gain = 20e3
    halves = [np.full_like(F, math.sqrt(kt4 * 10e3)) for _ in range(2)]
    inoise = np.full_like(F, 2e-12)
    onoise = inoise * gain
    got = m.share_density(F, halves, onoise, inoise, 1e4)
    assert got == pytest.approx(math.sqrt(kt4 * 20e3) / gain, rel=1e-9)
    assert got * 1e12 == pytest.approx(0.9104, abs=1e-3)


# ---- contributions by role -----------------------------------------------------------------------

POST = Path(__file__).resolve().parents[1] / "benches" / "post.py"
GAIN = 2e4                       # onoise over inoise, flat: the shares at the input are those at OUT

# A run folder as signoff writes it: run.sp, the bench with the top level, includes cells.spice, the
# core as the schematic gives it (the bias leaf's MB3, one Rf unit in the feedback leaf, a switch),
# and the kit's files by absolute paths (left out).
RUN_SP = """* run at tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include "cells.spice"
.subckt susmon AVDD AVSS IN REF IBIAS OUT F1 S1 F2 S2 RDY
xcore AVDD AVSS IN REF IBIAS OUT OUT OUT F1 S1 F2 S2 RDY susmon_core
.ends susmon
rload out 0 100k
cload out 0 5p
xdut avdd 0 in ref ibias out f1 s1 f2 s2 rdy susmon
.control
noise v(out) ipd dec 50 1k 3meg 1
.endc
.end
"""
CELLS = """.subckt susmon_bias AVDD AVSS IBIAS VBP VBN VBNC
XMB3 NB3 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
.ends
.subckt susmon_feedback FB IN INA AVSS G1F G1S G2F G2S
XRF1 FB X1 AVSS sky130_fd_pr__res_high_po W=2.85 L=20.69 mult=1
XCF1 X1 FB sky130_fd_pr__cap_mim_m3_1 W=9.85 L=14.85 MF=1 m=1
XMS1 X1 G1S INA AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
.ends
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
xbias AVDD AVSS IBIAS VBP VBN VBNC susmon_bias
xfb FB IN INA AVSS G1F G1S G2F G2S susmon_feedback
.ends
"""
MB3 = "onoise.m.xdut.xcore.xbias.xmb3.msky130_fd_pr__nfet_01v8"
RF1 = "onoise_r.xdut.xcore.xfb.xrf1.rbody"
MS1 = "onoise.m.xdut.xcore.xfb.xms1.msky130_fd_pr__nfet_01v8"
# MB3 white at 30 nV/rtHz, Rf's unit 1/f with 10 nV/rtHz at 10 kHz, the switch and the load silent:
# over 1 kHz to 2 MHz their powers are 9e-16 x (2e6 - 1e3) and 1e-16 x 1e4 x ln(2000)
P_MB3 = 9e-16 * (2e6 - 1e3)
P_RF1 = 1e-16 * 1e4 * math.log(2000)


def noise_columns(dens_mb3=30e-9, dens_rf=10e-9):
    f = F
    cols = {MB3: np.full_like(f, dens_mb3), RF1: dens_rf * np.sqrt(1e4 / f),
            MS1: np.zeros_like(f), "onoise_rload": np.zeros_like(f)}
    out = np.sqrt(sum(v ** 2 for v in cols.values()))
    # a part of each device's total, which must not be counted again
    cols[MB3 + ".id"] = cols[MB3]
    cols[RF1 + "_thermal"] = np.zeros_like(f)
    return {"frequency": f, "inoise_spectrum": out / GAIN, "onoise_spectrum": out, **cols}


def write_run(folder, cols, run_sp=RUN_SP, cells=CELLS):
    (folder / "run.sp").write_text(run_sp)
    (folder / "cells.spice").write_text(cells)
    names = list(cols)
    rows = zip(*(cols[n] for n in names))
    (folder / "noise.dat").write_text(" ".join(names) + "\n" + "".join(
        " ".join(f"{x:.12e}" for x in row) + "\n" for row in rows))


def post(folder):
    res = subprocess.run([sys.executable, str(POST), "noise", "--dir", str(folder)],
                         capture_output=True, text=True, timeout=120)
    figs = dict(ln.split(" = ") for ln in res.stdout.splitlines() if " = " in ln)
    return res, {k: float(v) for k, v in figs.items()}


@pytest.mark.parametrize("dens_mb3, dens_rf", [(30e-9, 10e-9), (10e-9, 30e-9)])
def test_two_sources_of_known_density_give_known_shares(tmp_path, dens_mb3, dens_rf):
    # MB3 on VBN is the bias's, the unit from FB to X1 Rf's; the switch and the load make nothing
    write_run(tmp_path, noise_columns(dens_mb3, dens_rf))
    res, figs = post(tmp_path)
    assert res.returncode == 0, res.stderr
    p_mb3 = P_MB3 * (dens_mb3 / 30e-9) ** 2
    p_rf = P_RF1 * (dens_rf / 10e-9) ** 2
    assert figs["noise_share_bias_pct"] == pytest.approx(100 * p_mb3 / (p_mb3 + p_rf), abs=1e-3)
    assert figs["noise_share_rf_pct"] == pytest.approx(100 * p_rf / (p_mb3 + p_rf), abs=1e-3)
    roles = [k for k in figs if k.startswith("noise_share_")]
    assert len(roles) == len(m.NOISE_ROLES) + 1
    assert sum(figs[k] for k in roles) == pytest.approx(100.0, abs=1e-4)
    for k in roles:
        if k not in ("noise_share_bias_pct", "noise_share_rf_pct"):
            assert figs[k] == 0.0
    # the table names each role's devices by their path in the core, with their nets
    assert "xbias.xmb3 (d xbias_nb3, g vbn, s 0, b 0)" in res.stdout
    assert "xfb.xrf1 (a out, b xfb_x1, sub 0)" in res.stdout


def test_the_shares_are_of_the_band_alone():
    # a white source and one that lives above 2.2 MHz only (zero below): the second has no share
    f = F
    hi = np.where(f > 2.2e6, 1e-6, 0.0)
    devices = {"a": {"kind": "res", "terms": {}, "where": "core", "label": "a", "inner": []},
               "b": {"kind": "res", "terms": {}, "where": "core", "label": "b", "inner": []}}
    vec = {"onoise_a": np.full_like(f, 1e-8), "onoise_b": hi}
    out = np.sqrt(vec["onoise_a"] ** 2 + hi ** 2)
    shares, by_dev = m.noise_by_role(f, vec, out, devices, {"a": "rf", "b": "bias"}, (1e3, 2e6))
    assert shares["rf"] == pytest.approx(100.0, abs=1e-9) and shares["bias"] == 0.0
    assert by_dev == {"a": pytest.approx(100.0), "b": 0.0}


@pytest.mark.parametrize("drop", [MB3, "all"])
def test_a_missing_vector_fails(tmp_path, drop):
    cols = noise_columns()
    if drop == "all":
        # the .noise line without its last argument: no device's vector at all
        cols = {k: v for k, v in cols.items() if not k.startswith(("onoise_r", "onoise.", "onoise_rl"))}
    else:
        cols = {k: v for k, v in cols.items() if not k.startswith(drop)}
    write_run(tmp_path, cols)
    res, figs = post(tmp_path)
    assert res.returncode != 0 and not figs
    assert "cannot measure" in res.stderr
    if drop == MB3:
        assert "no noise vector of the device(s) xbias.xmb3" in res.stderr
    else:
        with pytest.raises(m.MeasureError, match="no per-device noise vectors"):
            m.noise_by_role(F, {}, cols["onoise_spectrum"], {}, {}, (1e3, 2e6))


def test_a_vector_of_no_device_or_noise_that_does_not_add_up_fails(tmp_path):
    cols = noise_columns()
    cols["onoise_r.xdut.xcore.xfb.xrf9.rbody"] = cols[RF1]         # a unit that the netlist lacks
    write_run(tmp_path, cols)
    res, _ = post(tmp_path)
    assert res.returncode != 0 and "names no device" in res.stderr
    cols = noise_columns()
    cols["onoise_spectrum"] = cols["onoise_spectrum"] * 1.1          # the devices add to 82.6 %
    write_run(tmp_path, cols)
    res, _ = post(tmp_path)
    assert res.returncode != 0 and "adds to 82.645%" in res.stderr
    # MB3's total missing, two parts of it (each as large) taken for totals: twice its power
    cols = noise_columns()
    cols[MB3 + ".1overf"] = cols.pop(MB3)
    write_run(tmp_path, cols)
    res, _ = post(tmp_path)
    assert res.returncode != 0 and "the devices' noise adds to 19" in res.stderr


@pytest.mark.parametrize("what", ["data", "netlist", "no_netlist"])
def test_a_garbled_file_fails(tmp_path, what):
    write_run(tmp_path, noise_columns())
    if what == "data":
        lines = (tmp_path / "noise.dat").read_text().splitlines()
        lines[40] = lines[40].replace("e-", "x-", 1)
        (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    elif what == "netlist":
        (tmp_path / "cells.spice").write_text(CELLS.replace(".ends\n", "", 1))  # bias without .ends
    else:
        (tmp_path / "run.sp").unlink()
    res, figs = post(tmp_path)
    assert res.returncode != 0 and not figs
    assert "cannot measure" in res.stderr


def test_a_device_that_no_role_claims_fails(tmp_path):
    # a MOS between two nets of the core that no rule names: it reaches no claimed device
    cells = CELLS.replace("xfb FB IN INA", "XMQ NQ NQ2 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=1\n"
                          "xfb FB IN INA")
    cols = noise_columns()
    cols["onoise.m.xdut.xcore.xmq.msky130_fd_pr__nfet_01v8"] = np.full_like(F, 1e-9)
    cols["onoise_spectrum"] = np.sqrt(cols["onoise_spectrum"] ** 2 + 1e-18)
    write_run(tmp_path, cols, cells=cells)
    res, _ = post(tmp_path)
    assert res.returncode != 0
    assert "device xmq (d nq, g nq2, s 0, b 0): no role claims it" in res.stderr


def test_a_device_that_two_roles_claim_fails():
    devices = {"xdut.xcore.xr": {"kind": "res", "terms": {"a": "nz", "b": "xfb_x1", "sub": "0"},
                                 "where": "core", "label": "xr", "inner": ["nz", "xfb_x1"]}}
    with pytest.raises(m.MeasureError, match="claimed by the roles rf and rz"):
        m.device_roles(devices)


# The same core drawn flat as Magic extracts it: the leaves' inner nets carry their instance's name,
# Rf's units are joined by unnamed nets, and each device's name is Magic's.
FLAT = """.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
X0 xs1_tail REF n1 xs1_tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X1 FB net_9_235_n33_735 AVSS sky130_fd_pr__res_high_po_2p85 l=20.69
X2 net_9_235_n33_735 net_5_905_n56_425 AVSS sky130_fd_pr__res_high_po_2p85 l=20.69
X3 net_5_905_n56_425 xfb_x1 AVSS sky130_fd_pr__res_high_po_2p85 l=20.69
X4 xbias_nb3 vbn AVSS AVSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X5 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=47.212 ps=349.38 w=1 l=4
X6 xs1_d1 xs1_d1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4
X7 n2 n1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=4
X8 AVDD vbp n2 AVDD sky130_fd_pr__pfet_01v8 w=10 l=1
X9 OUT xs3_g6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
X10 n2 nz AVSS sky130_fd_pr__res_high_po_0p69 l=31
X11 xfb_x1 g1s ina AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X12 g1s xds1_x AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
X13 RDY xrdy_x3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
X14 vbp vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=1
Cw0 AVDD AVSS 1.3e-13
.ends susmon_core
"""
FLAT_ROLES = {"x0": "pair", "x1": "rf", "x2": "rf", "x3": "rf", "x4": "bias", "x5": "dummy",
              "x6": "load1", "x7": "driver2", "x8": "load2", "x9": "stage3", "x10": "rz",
              "x11": "switches", "x12": "switches", "x13": "ready", "x14": "bias", "rload": "bench"}


def test_roles_of_the_flat_extraction(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_SP)
    (tmp_path / "cells.spice").write_text(FLAT)
    devices = m.netlist_devices(tmp_path / "run.sp")
    roles = m.device_roles(devices)
    assert {devices[p]["label"]: r for p, r in roles.items()} == FLAT_ROLES
    # Rf's inner units touch no named net: they are Rf's through the unnamed nets that join them to
    # the unit on X1; cut that one away and they reach no role
    (tmp_path / "cells.spice").write_text(FLAT.replace("X3 net_5_905_n56_425 xfb_x1", "X3 out2 xfb_x1"))
    with pytest.raises(m.MeasureError, match="no role claims it"):
        m.device_roles(m.netlist_devices(tmp_path / "run.sp"))


def test_devices_on_vbpf_are_the_bias(tmp_path):
    # VBP filtered to VBPF: a long NMOS in triode from VBP to VBPF, a MIM to AVDD, a bypass switch;
    # stage 2's load and the tail then on VBPF
    cells = FLAT.replace("Cw0", "X20 vbp avdd vbpf AVSS sky130_fd_pr__nfet_01v8 w=1 l=20\n"
                         "X21 vbpf AVDD sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n"
                         "X22 vbp byp vbpf AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15\nCw0")
    cells = cells.replace("X8 AVDD vbp n2", "X8 AVDD vbpf n2")
    (tmp_path / "run.sp").write_text(RUN_SP)
    (tmp_path / "cells.spice").write_text(cells)
    devices = m.netlist_devices(tmp_path / "run.sp")
    roles = {devices[p]["label"]: r for p, r in m.device_roles(devices).items()}
    assert roles == dict(FLAT_ROLES, x20="bias", x22="bias")


def test_vector_names_map_to_devices():
    devices = {"xdut.xcore.x116": {}, "xdut.xcore.x1": {}, "rload": {}, "xbf1": {}}
    assert m.vector_device("onoise.m.xdut.xcore.x116.msky130_fd_pr__nfet_01v8", devices) == \
        "xdut.xcore.x116"
    assert m.vector_device("onoise_r.xdut.xcore.x1.x0.rbody", devices) == "xdut.xcore.x1"
    assert m.vector_device("onoise_rload", devices) == "rload"
    assert m.vector_device("onoise.m.xbf1.x0.msky130_fd_pr__nfet_01v8", devices) == "xbf1"
    assert m.vector_device("onoise_r.xdut.xcore.x11.x0.rbody", devices) is None


def test_device_totals_of_a_mos_and_a_resistor_unit():
    names = ["frequency", "onoise_spectrum", MB3, MB3 + ".id", MB3 + ".1overf", MB3 + ".rbdb",
             "onoise_r.xdut.xcore.x1.x0.rbody", "onoise_r.xdut.xcore.x1.x0.rbody_thermal",
             "onoise_r.xdut.xcore.x1.x0.rhead", "onoise_dpd", "onoise_dpd_id"]
    assert m.device_totals(names) == [MB3, "onoise_r.xdut.xcore.x1.x0.rbody",
                                      "onoise_r.xdut.xcore.x1.x0.rhead", "onoise_dpd"]


def test_a_dummy_that_makes_noise_fails():
    # every terminal on one net: no noise can leave it, so a vector that says otherwise is refused
    f = F
    devices = {"a": {"kind": "mos", "terms": {"d": "0", "g": "0", "s": "0", "b": "0"}, "where": "core",
                     "label": "x5", "inner": []},
               "b": {"kind": "res", "terms": {}, "where": "core", "label": "b", "inner": []}}
    vec = {"onoise_a": np.full_like(f, 1e-9), "onoise_b": np.full_like(f, 1e-8)}
    out = np.sqrt(vec["onoise_a"] ** 2 + vec["onoise_b"] ** 2)
    roles = m.device_roles({"a": devices["a"]})
    assert roles == {"a": "dummy"}
    with pytest.raises(m.MeasureError, match="x5, every terminal on one net"):
        m.noise_by_role(f, vec, out, devices, {"a": "dummy", "b": "rf"}, (1e3, 2e6))
