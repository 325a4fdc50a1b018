## Switch-gate driver and bias-ready detector (second range)

Two leaf cells of the second range (Susmon architecture, section 11), drawn in xschem: susmon_driver
(AVDD AVSS A Y), one a range switch, which takes a logic level from the controller's standard cells in
VCCD and drives the switch's gate rail to rail in AVDD; and susmon_ready (AVDD AVSS VBP VBN RDY), beside
susmon_bias, which drives RDY high once the bias runs.

Every figure below is **schematic** (the xschem netlists; neither leaf is in the drawn core yet), from
the design benches `driver` and `ready` as `make leaf-benches` ran them on 2026-12-25, on commit 9ff305a
with these two cells added: `signoff sim signoff/susmon.toml driver --corner C --samples 0 --at
vdd=1.62,1.98 --at vccd=1.62,1.98` and `signoff sim signoff/susmon.toml ready --corner C --samples 0 --at
vdd=1.62,1.98` for C in tt, ss_cold, ss_hot and ff_hot (the corner's process and temperature, AVDD and
VCCD as given), and both at tt with 1.8 V supplies. No mismatch samples were run.

### susmon_driver

| device | type | W/L (um) | why |
|---|---|---|---|
| MP1 | pfet_01v8 | 0.42/1 | input pull-up; with A at VCCD = 1.62 V under AVDD = 1.98 V it sees Vsg = 0.36 V, and at L = 1 um passes picoamperes there (a one-device run gave 0.29 uA for 0.42/0.15 at ff 85 C) |
| MN1 | nfet_01v8 | 0.42/0.15 | input pull-down, the smallest gate; VCCD >= 1.62 V on it overpowers MP1 at any AVDD |
| MP2 | pfet_01v8 | 1/0.5 | output pull-up into the switch's gate; L = 0.5 um, as a 1/0.15 PMOS passes 57 nA off at ff 85 C (one-device run) |
| MN2 | nfet_01v8 | 0.5/0.5 | output pull-down |

Bench: A from a VCCD source through sky130_fd_sc_hd__buf_2 (transistors, on VCCD); Y loads the gate of
an nfet_01v8 W/L 10/0.5 with its channel at 0.35 V (the force switch). Static current is the mean AVDD
current over the last 0.5 us of each 2 us level; delays run from A's crossing of VCCD/2 to Y's crossing of
AVDD/2; the charge into A is that of its rising edge over VCCD.

| corner | AVDD (V) | VCCD (V) | AVDD current, A low (pA) | AVDD current, A high (pA) | A to Y, rising (ns) | A to Y, falling (ns) | Y 10-90%, rise / fall (ns) | charge into A (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 1.8 | 4.2 | 4.6 | 0.45 | 1.17 | 1.20 / 0.59 | 2.67 |
| tt | 1.62 | 1.62 | 3.4 | 3.6 | 0.59 | 1.43 | 1.45 / 0.65 | 2.74 |
| tt | 1.98 | 1.62 | 5.7 | 5.5 | 0.42 | 0.99 | 1.04 / 0.57 | 3.29 |
| tt | 1.62 | 1.98 | 3.4 | 4.8 | 0.54 | 1.46 | 1.45 / 0.65 | 2.25 |
| tt | 1.98 | 1.98 | 5.7 | 6.7 | 0.39 | 1.00 | 1.06 / 0.57 | 2.56 |
| ss_cold | 1.62 | 1.62 | 3.4 | 3.6 | 0.70 | 1.54 | 1.61 / 0.62 | 2.60 |
| ss_cold | 1.98 | 1.62 | 5.6 | 4.5 | 0.44 | 0.97 | 1.07 / 0.49 | 3.15 |
| ss_cold | 1.62 | 1.98 | 3.4 | 5.1 | 0.68 | 1.58 | 1.60 / 0.61 | 2.44 |
| ss_cold | 1.98 | 1.98 | 5.6 | 7.4 | 0.40 | 0.98 | 1.05 / 0.49 | 2.69 |
| ss_hot | 1.62 | 1.62 | 4.1 | 5.3 | 0.62 | 1.80 | 1.52 / 0.87 | 2.74 |
| ss_hot | 1.98 | 1.62 | 6.4 | 38.2 | 0.48 | 1.30 | 1.13 / 0.75 | 3.30 |
| ss_hot | 1.62 | 1.98 | 4.1 | 6.9 | 0.60 | 1.81 | 1.49 / 0.88 | 2.59 |
| ss_hot | 1.98 | 1.98 | 6.4 | 9.3 | 0.44 | 1.31 | 1.14 / 0.78 | 3.00 |
| ff_hot | 1.62 | 1.62 | 13.9 | 7.4 | 0.51 | 1.29 | 1.29 / 0.69 | 2.64 |
| ff_hot | 1.98 | 1.62 | 19.5 | 64.7 | 0.39 | 0.95 | 0.98 / 0.58 | 3.22 |
| ff_hot | 1.62 | 1.98 | 13.9 | 8.3 | 0.48 | 1.31 | 1.31 / 0.72 | 2.18 |
| ff_hot | 1.98 | 1.98 | 19.5 | 10.1 | 0.37 | 0.95 | 1.04 / 0.59 | 2.59 |

The static current is at most 65 pA (ff_hot, AVDD 1.98 V, VCCD 1.62 V, A high: MP1 at Vsg = 0.36 V),
against the budget of 1 uA a driver; four drivers draw under 0.3 nA. Y sits within 0.1 uV of its rails
in both states. A to Y takes at most 0.70 ns rising and 1.81 ns falling (ss_hot, AVDD 1.62 V), well
under one period of the controller's 50 MHz clock.

### susmon_ready

| device | type | W/L (um) | why |
|---|---|---|---|
| MPC | pfet_01v8 | 2/1 | the copy: 1/10 of the VBP diode MP1 of susmon_bias (20/1) by width, at its L; 1.46 to 1.58 uA at a 10 uA bias |
| MNH | nfet_01v8 | 1.2/1 | the half copy: 3/40 of the reference MB1 (16/1) at its L, sized to half of MPC's measured current at tt; 0.56 to 0.88 uA, 0.36 to 0.57 of MPC's |
| MPL | pfet_01v8 | 0.5/20 | always-on, gate on AVSS: 0.35 to 1.0 uA into MNL, the whole current with no bias |
| MNL | nfet_01v8 | 0.5/1 | diode of the pull-down mirror |
| MND | nfet_01v8 | 0.5/4 | pull-down on C, 0.16 to 0.36 uA at C = AVDD/2 |
| CC | cap_mim_m3_1 | 5 x 5 | from C to AVSS: holds C low while AVDD rises, before MPL conducts |
| MP3, MN3 | pfet, nfet_01v8 | 0.42/1 each | first inverter; long, for a small crowbar current while C moves slowly |
| MP4, MN4 | pfet, nfet_01v8 | 1/0.5, 0.5/0.5 | output into the controller's synchroniser |

(Device currents in this table: a plain ngspice run of the devices with the bias leaf at 10 uA, drains
at AVDD/2, at the four corners and AVDD of 1.62, 1.8 and 1.98 V.)

How it works. At the comparing node C, MPC sources a copy of the bias current from VBP and MNH sinks
about half of it from VBN (0.36 to 0.57 of it over the corners, 0.49 at tt); MND, mirrored from the long always-on MPL, sinks a small current of its own.
With no bias, VBP sits near AVDD and VBN near AVSS: both copies are off and MND holds C low, so RDY (C
through two inverters) is low. Once the bias runs, MPC's excess over MNH lifts C to AVDD and RDY goes
high. VBP is the last node of the bias to settle (IBIAS to VBN, then MB3 into the VBP diode), so a
copy taken from VBP reports the whole chain.

Switching point. C flips where MPC's excess over MNH, 0.065 to 0.10 of the bias current, equals MND's
current. MND's current follows MPL's, which moves mostly with AVDD (Vsg = AVDD), so the switching point
does too: 1.6 to 5.5 uA of the 10 uA, lowest at ss_cold and 1.62 V, highest at ff_hot and 1.98 V. The
bench ramps the IBIAS pin's current from 0 to 10 uA and back over 100 us each way and reads the pin's
current (the 10 MOhm across the source included) where RDY crosses AVDD/2; the detector has no
hysteresis of its own, and the two directions differ by 0.12 to 0.27 uA, the lag of C's capacitance
charged by the small net current near the switching point on that ramp. In the supply ramps AVDD rises
from 0 in 1 us, first with no bias current (the 10 MOhm alone), then with the full 10 uA.

| corner | AVDD (V) | RDY rises at (uA) | RDY falls at (uA) | RDY highest in the ramp with no bias (mV) | AVDD current, no bias (uA) | AVDD current, bias on (uA) | RDY high after the ramp's start, with bias (us) |
|---|---|---|---|---|---|---|---|
| tt | 1.8 | 3.25 | 3.08 | 156 | 0.66 | 1.72 | 0.70 |
| tt | 1.62 | 2.52 | 2.32 | 166 | 0.43 | 1.39 | 0.75 |
| tt | 1.98 | 4.15 | 4.00 | 166 | 0.95 | 2.11 | 0.65 |
| ss_cold | 1.62 | 1.63 | 1.37 | 226 | 0.35 | 1.14 | 0.83 |
| ss_cold | 1.98 | 2.95 | 2.75 | 224 | 0.91 | 1.91 | 0.71 |
| ss_hot | 1.62 | 2.48 | 2.23 | 140 | 0.40 | 1.30 | 0.76 |
| ss_hot | 1.98 | 3.89 | 3.69 | 140 | 0.82 | 1.89 | 0.66 |
| ff_hot | 1.62 | 3.56 | 3.42 | 109 | 0.51 | 1.62 | 0.69 |
| ff_hot | 1.98 | 5.50 | 5.38 | 109 | 1.02 | 2.33 | 0.60 |

RDY stays under 0.23 V through the supply ramp with no bias and the 19 us after it, and sits within
0.1 uV of AVDD with the bias on. The detector draws at most 1.0 uA from AVDD with no bias and 2.3 uA with
it, against the amplifier's 220 uA limit (about 160 uA drawn now). With the bias present from the start,
RDY rises 0.60 to 0.83 us into the 1 us ramp, as the bias's current passes the switching point; the
controller's start-up count after RDY then covers the amplifier's own start-up.
