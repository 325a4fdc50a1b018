Susmon design review: the project's table
==========================================

Every finding of the Susmon design review (R1 to R10, held on the plan before any circuit existed;
D1 to D11, its second round on the first cut; E1 to E7, its third round on the signed-off core and the
second range; Q1 to Q6, its fourth round on the two-range core and the plan for the quiet bias and
power-down) and of the project's own readings of the plan (S1, S2) and the datasheet (S3),
with its severity, the fix or the reason for none, and the test or run that covers it. Row names are the
rows of ``signoff/susmon.toml`` (the locked ones and the project's own) and ``signoff/susmon_core.toml``;
bench names are ``benches/NAME.sp`` or the command benches named there. Where a part is not built yet the
table says so, and ``signoff/pending`` lists it. Severity: *high*, a row or a sign-off check could pass on a
circuit that does not work; *medium*, a limit is met with less margin than the plan or by an unsound
measure; *low*, a document or build defect.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - ss, -40 C, 1.62 V: a cascoded PMOS tail leaves the input pair no headroom
     - high
     - one weak-inversion tail device (MT 20/1), the pair 200/1 a side in weak inversion with its n-well on
       its common source TAIL
     - design bench ``tail`` at ss_cold (``make design-benches``); rows transfer, dc_gain, settle_rise,
       settle_fall at ss_cold in ``signoff run``; doc/crossings.md at the low-supply crossings
   * - R2
     - phase margin budgeted pole by pole came out under 55 deg
     - high
     - margin as one sum at the crossover; Cm1, Cm2, Rz and Cf sized on the loop gain with photodiode and
       load (doc/sizing.md)
     - rows phase_margin and outer_phase_margin at every corner and at 0, 20, 40 uA; ``make sizing``
   * - R3
     - 44 uA in the output branch put the output pole at 2 to 7 x crossover
     - high
     - output branch of nine reference units (about 90 uA at Iph = 0)
     - rows phase_margin and outer_phase_margin at 0 uA; row supply_current
   * - R4
     - loop gain at 1 MHz is only 12 to 15 dB, so the open-loop supply path must be under -10 dB
     - high
     - PMOS gates on VBP decoupled to AVDD, output mirror gate on its diode, NMOS gates filtered and
       decoupled to AVSS, Cm1 and Cm2 on AVSS-referenced nodes only
     - rows psrr_10k and psrr_1m at every corner and photocurrent; design bench ``olpsrr``
       (``make design-benches``)
   * - R5
     - res_high_po rises with temperature: at ss_hot OUT must reach 1.29 V
     - high
     - output PMOS 60/0.5; Rf sized for 20.0 kOhm at tt 27 C, heads included
     - row transfer at ss_hot; row startup at 40 uA; design bench ``ceiling`` at ss_hot, 40 uA
   * - R6
     - class-A stage 3 moves gm and poles about 2x over the photocurrent range
     - medium
     - the loop, supply and start-up benches take ``{iph}``
     - rows phase_margin, outer_phase_margin, psrr_10k, psrr_1m, psrr_hf, startup, rhp_poles at 0, 20 and
       40 uA at every corner
   * - R7
     - res_high_po's substrate terminal would float
     - high
     - susmon_feedback has an AVSS port; every unit's and dummy's b on AVSS; every resistor's b on AVSS in the
       layout
     - every bench's DC solution; tests/test_leaves.py; LVS of the drawn core (``signoff run
       signoff/susmon_core.toml``)
   * - R8
     - element values taken from the netlist text miss the res and cap corners
     - medium
     - the DPI tool reads every R and C as ngspice evaluated it at the run's corner and temperature
     - row dpi_ugf at every corner; tests/test_dpi_files.py (a cap-high operating point gives other values)
   * - R9
     - an ideal photocurrent pulls IN to -1.4 V while AVDD is 0
     - medium
     - the bench photodiode has its junction, cathode IN (benches/common.inc)
     - row startup at 40 uA at every corner
   * - R10
     - second range: a transmission gate at OUT has a dead band at ss_cold
     - medium
     - the switches at the input, Kelvin style: NMOS force and sense switches with their sources near
       0.35 V, their gates driven from AVDD (doc/design.md, "Kelvin force and sense")
     - rows slope_r2, transfer_r2, settle_rise_r2 and settle_fall_r2 at every corner on the extraction;
       planted fault tests/faults/sense1_at_in.patch (range 1's sense switch on IN), caught by row slope
   * - S1
     - the RNMC pole pair's damping term was negative at the budgeted currents, and a probe that leaves a
       loop closed reads its right-half-plane pair as phase lead
     - high
     - Rz in series with Cm2, sized where the damping term is smallest (doc/failures.md, F1, F4, F5); the
       closed loop's poles counted as well as the margins
     - row rhp_poles (command bench ``stability``) at every corner and photocurrent; planted fault
       tests/faults/rz_too_small.patch, caught by rows phase_margin and rhp_poles
   * - S2
     - the model's supply path had no stated photocurrent and no printed figure
     - medium
     - the model bench (model/bench.py) fits susmon_amp at 0, 20 and 40 uA, runs the closed loop on model
       and transistors at each, and prints beside the bandwidth error the 1 MHz supply-rejection error
       (``model.psrr_1m_error_db``) and the model's least 1 MHz rejection (``model.psrr_1m_db``); the
       planted model fault is aimed at the latter
     - rows model_bw, model_psrr_1m and model_psrr_error at every corner; planted fault
       tests/faults/vbp_decoupling_to_avss.patch, caught by row model_psrr_1m (its note in the patch gives
       the figure's move at each corner); tests/test_model_fit.py, tests/test_model_va.py
   * - S3
     - the datasheet bounded RDY's peak in a no-bias supply ramp at 0.23 V, read with a buf_2 input and a
       100 ns step
     - low
     - bound and column removed; the peak depends on RDY's load
     - none: a document fix
   * - D1
     - ``make``, the README's first command, stopped on a clean clone: its table grepped for
       "name = value" lines, and ``signoff sim`` prints "BENCH tt: name=value, ..."
     - low
     - the table target keeps signoff's figure and row lines and stops on a bench that prints none or a run
       that gave no value; .ci/run runs ``make`` and then ``make test``
     - .ci/run on a clean clone
   * - D2
     - the phase-margin probe between OUT and FB left Cm1's loop closed: 63 to 68 deg there while the
       stage-3 drains read 35 to 45 deg
     - high
     - susmon_core has three pins OUT (the stage-3 drains), CM (Cm1's top plate) and FB; the loop bench's
       first probe breaks OUT from CM+FB; the RNMC pair damped at its cause: Cm1 4.5 pF, Cm2 3.75 pF,
       Rz 45 squares (doc/failures.md, F5; doc/sizing.md)
     - row phase_margin (loop.pm_deg) at every corner and photocurrent on the extracted core, and
       phase_margin_core in ``signoff/susmon_core.toml``; planted faults rz_too_small (aimed at it and at
       rhp_poles) and cm2_across_stage3 (doc/failures.md, F12); the bench prints the upper and lower gain
       margins apart
   * - D3
     - with every loop open the probe crosses over in the Cm1 loop, so a weak outer loop would pass
     - high
     - the loop bench's second probe breaks OUT+CM from FB: the transimpedance loop alone
     - the project's row outer_phase_margin (loop.outer_pm_deg, at least 55 deg) at every corner and
       photocurrent
   * - D4
     - benches that open the loop at FB would also drive Cm1 if it hung on FB
     - medium
     - Cm1 on its own pin CM, tied to OUT in the gain, olpsrr, tail and transfer decks, in the dpi bench
       and in the model bench's block simulations (model/bench.py)
     - rows dpi_ugf, dc_gain and model_bw; design bench ``olpsrr``
   * - D5
     - supply rejection fell to 13.9 to 18.1 dB between 27 and 79 MHz, where the serializer's ripple sits
     - medium
     - the psrr bench sweeps 10 Hz to 1 GHz and prints the worst rejection from 1 MHz to 200 MHz; the path
       found (AVDD through the stage-2 load's drain junction and overlap into N2, then M5 and the output
       mirror) and the attempts recorded in doc/failures.md, F8 and F10; not mended where it is still under
       20 dB (pending ``stretch_psrr_hf``)
     - the project's stretch row psrr_hf at every corner and photocurrent (printed, gates nothing); the
       ripple records of ``make ripple`` (doc/ripple.md, outside CI): a serializer pattern on AVDD on the
       model at every corner and photocurrent, and its first 5 us on the extracted core beside it
   * - D6
     - the bias started only through an impossible voltage on its pin; MB3 uncascoded
     - high
     - a self-biased low-voltage cascode in the input branch, which conducts as its pin rises; every NMOS
       mirror branch cascoded; the benches' IBIAS source cannot lift its pin above AVDD (doc/failures.md,
       F6, F7)
     - row startup at every corner and photocurrent, with ibias_peak_v and ibias_over_avdd_mv printed
   * - D7
     - once drawn, a circuit fault that patches only the schematic moves nothing or breaks LVS
     - high
     - each circuit fault patches the layout script and netlist/susmon_core.spice together, and its build
       remakes the netlists and the GDS
     - signoff's faults check on tests/faults/rz_too_small.patch and cm2_across_stage3.patch (each with
       ``build = "make netlists layout"``), on the model's fault tests/faults/vbp_decoupling_to_avss.patch
       (the bias leaf's schematic and the layout script; ``build = "make netlists layout model"``), and on
       the layout fault tests/faults/pair_unit_wrong_side.patch (LVS)
   * - D8
     - the leaves were typed out by a schematic writer: devices with net labels and no wires
     - medium
     - the five leaves drawn and wired in xschem, reasons beside the devices; the writer and its tables
       removed
     - reading the schematics; tests/test_leaves.py netlists them and checks every pin
   * - D9
     - the DPI tool's dc_gain_db printed the gain at --fmin (128.5 dB where the DC gain is 174.0 dB)
     - medium
     - the DC gains are computed at s = 0
     - tests/test_dpi_numeric.py, an ideal three-stage case whose DC gain is the product of each stage's
       gm x R
   * - D10
     - six tests could not fail or compared the code with itself; three wrong versions passed the tests
     - medium
     - each test given an independent answer; cases that catch a flipped probe-current sign (a stand-in
       with a real output impedance), the largest gain margin in place of the smallest (a loop with two
       -180 deg crossings) and a start-up target that ignores the measured Rf (an Rf that is not 20 kOhm)
     - pytest (tests/test_dpi_*.py, tests/test_measure_*.py)
   * - D11
     - two documents folders with two review tables
     - low
     - doc/ alone; this table is the one review table
     - reading
   * - E1
     - a loop whose gain rises again above the crossover: the loop bench printed the first -180 deg
       crossing's margin (15 dB) where a later one stood at 8.3 dB; the project's test asserted it
     - high
     - the upper gain margin is the smallest over every crossing above the crossover, the lower one the
       crossing nearest 0 dB below it, in the loop bench and in the DPI tool (doc/failures.md, F15)
     - tests/test_measure_loop.py (the bumped case corrected; hand-worked cases with the smallest margin at
       the last crossing and at the first; a notch-and-resonance loop), tests/test_dpi_numeric.py
   * - E2
     - range 2 with Cf2 of one MIM unit or less: outer loop about 32 deg, 40% overshoot
     - high
     - Cf2 = 2.1 pF (seven of Cf1's units), sized in range 2 on the schematic at four corners and by the
       DPI tool's range-2 table (doc/sizing.md); 1.5 pF gave 56 deg at ff_hot and 8% overshoot
       (doc/failures.md, F19)
     - rows outer_phase_margin_r2, phase_margin_r2, rhp_poles_r2, settle_rise_r2, settle_fall_r2 in
       ``signoff run`` at every corner on the extraction; ``make sizing``
   * - E3
     - VALID after a settle count sized at tt rises before OUT is within 1% at ss_hot
     - high
     - SETTLE_COUNT (80 clocks) sized from rangestep with the range controller acting through d_cosim at
       every corner, at 10 and 50 MHz, 4 and 8 uA, both directions: the slowest settling after the last
       switch step, 1.07 us (tt, 8 uA, 50 MHz), +50%. The project's row range_valid_early (at most 0 us)
       judges valid's rise against OUT's last exit from its 1% band; its signed margin is printed beside
       it (doc/failures.md, F26)
     - bench ``rangestep``, rows range_valid_early and range_recovery at every corner in ``signoff run``;
       planted fault tests/faults/settle_count_short.patch (SETTLE_COUNT 20), caught by
       range_valid_early
   * - E4
     - VALID knows nothing of AVDD: with VCCD up and AVDD off the controller would report a valid range
     - high
     - susmon_ready (AVDD domain) drives RDY high once the bias runs (doc/failures.md, F17); the
       controller synchronises RDY and raises valid only after RDY has been high for START_COUNT clocks
       (300, from ctrlstart's slowest settling after RDY's rise, 3.69 us at ss_hot, 40 uA, with AVDD
       ramped over 10 us; doc/failures.md, F23), and drops it within three clocks of RDY's fall
     - bench ``ctrlstart`` (VCCD up, reset released, AVDD ramped over 1 and 10 us from 10 us, 50 MHz):
       the project's row start_valid_bad_cycles (cycles with valid high and OUT out of its band, at most
       0) at every corner, 0 and 40 uA; the logic bench's RDY drops; design bench ``ready`` (``make
       leaf-benches``)
   * - E5
     - a sense swap that breaks before it makes floats INA, and the closing force switch dumps about 2.7 pC
     - high
     - the controller steps the switches in the order force k on, a wait (WAIT_COUNT, 1 clock), sense k
       on, sense j off, force j off, one switch a clock; the feet sit within Iph x Ron of IN while both
       force switches are on, so INA is never left floating
     - bench ``rangestep`` with the controller acting, at 10 and 50 MHz, 4 and 8 uA, every corner: rows
       range_recovery and range_excursion (the excursion misses its 50 mV at 8 uA: ``signoff/pending``,
       doc/failures.md, F20); the logic bench's transition check at every clock
   * - E6
     - per-clock invariants pass a controller that swaps every switch in one clock, and a reset that does
       the same
     - high
     - the logic bench checks at every clock that at most one switch changes and that a switch falls only
       where its partner of the other range was already on; reset closes every switch (reached from any
       state by closing switches only) and then steps to range 1 one switch a clock
     - bench ``logic`` (rows logic_failures and logic_checks at tt) with the planted fault
       tests/faults/one_clock_swap.patch (each switch decoded from the range register), caught by
       logic_failures; bench ``reset`` (rows reset_unknowns, reset_state and reset_samples) with the
       planted fault tests/faults/cur_not_reset.patch, caught by reset_unknowns
   * - E7
     - the start-up row timed the end of the bench's 10 us REF ramp, never the circuit's own start-up
     - medium
     - the power-on bench: AVDD ramps in 1 us with REF present, timed from the ramp's end (doc/failures.md,
       F16); the startup row stays as it is
     - bench ``poweron``, the project's row poweron (at most 20 us) at every corner and 0, 20 and 40 uA in
       ``signoff run``
   * - Q1
     - power-down with NG pulled to AVSS alone: through RC and RBC the IBIAS pin sits near 70 mV and the
       bench's 10 uA flows on
     - high
     - waits for power-down, which is not built yet (``signoff/pending``, power_down): RC opened at its NG
       end by a series NMOS, NG pulled to AVSS, VBNC left alone
     - the power-down bench and its supply-current row at every corner, with power-down
   * - Q2
     - stage 3 stays on in power-down: N2 floats on Cm2 and M5 draws up to 15 uA, seven times over in the
       output mirror
     - high
     - waits for power-down (not built yet): N2 pulled to AVSS and G6 to AVDD in power-down
     - the power-down bench from normal operation at 0 and 40 uA, printing N2, with power-down
   * - Q3
     - the ready detector's always-on branch MPL draws 0.3 to 1.1 uA, alone over a 1 uA power-down budget
     - high
     - waits for power-down (not built yet): MPL's gate on PD, PD pulls the comparing node low
     - the power-down supply-current row at ff_hot, with power-down
   * - Q4
     - a two-clock PD pulse: RDY never falls, the filter's bypass never closes, the IN clamp opens at once
       and VALID rises while OUT is wrong
     - high
     - waits for power-down (not built yet): PD pulls RDY's node low, the bypass closes on PD, the
       controller holds pd until it has seen rdy low; a logic check that valid never rises after pd
       unless rdy was low in between
     - the power-down benches with a two-clock pulse and logic_failures, with power-down
   * - Q5
     - the noise budget cannot close by filtering the bias alone: with no bias noise range 1 would still
       read about 3.7 nA
     - medium
     - the noise bench prints each role's share of the output noise power over the band at every run
       (noise_share_ROLE_pct; ``signoff sim signoff/susmon.toml noise --corner tt --samples 0`` on the
       extracted core, 2026-12-26, range 1: the bias 62.2%, stage 1's load 13.2%,
       stage 2's driver 6.1%, the pair 5.0%, Rf 4.6%, stage 2's load 4.1%, stage 3 3.3%); the filtered
       bias line and the cut of the other terms are not built yet (``signoff/pending``, quiet_bias)
     - bench ``noise`` (its role table, tests/test_measure_noise.py with two sources of known density, a
       missing vector, a garbled file and an unclaimed device); the stretch rows noise and noise_r2
   * - Q6
     - the range change's settled level was OUT at the end of its window: a record that never settles or
       stops early was measured as if complete
     - high
     - each level must be settled: the new one flat within its band over the change's last 1 us, both
       within 8 mV of REF + Iph x Rf of their range (Rf measured from FB to the foot in the same record),
       and the record must reach the deck's stop time; else the measurement fails
     - tests/test_measure_range.py (ringing, creeping, off-target and cut records, each refused, beside
       the records that pass); bench ``rangestep``
