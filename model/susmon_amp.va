// susmon_amp: behavioural model of the Susmon amplifier, that is susmon_core less its feedback network.
// Continuous time only: every pole is an internal node with ddt, every limit is smooth (tanh knees at
// the output, a quadratic knee on the dominant pole's state).
//
// Pins as the core's: AVDD AVSS, INP (the core's REF pin), INN (the core's IN pin), IBIAS, OUT (the
// stage-3 drains with Cm1's top plate on them, as susmon ties OUT and CM). The feedback network is not
// in the model: the closed loop puts the kit's Rf and Cf (susmon_feedback) between INN and OUT.
//
// Small signal, with vd = V(INP) - V(INN) + vos + gsin (V(AVDD) - vdd0):
//
//   v_int(s) = A0 / (1 + s tp1) * (1 + tz s + tz2 s^2) / (1 + tp s + tp2 s^2) * vd       (A(s))
//            + gs (1 + s tsz) / (1 + s tsp) * (V(AVDD) - vdd0)                              (Hs(s))
//   OUT is driven from v_int through rout; INP and INN each carry cin to AVSS.
//
// A0 and tp1 are the dominant pole (stage 1 into Cm1); tp and tp2 the RNMC pole pair, tz and tz2 the
// zero pair that Cm1's and Cm2's feedforward and Rz make (tz2 may be negative: one zero in each
// half-plane). gsin is the supply's input-referred part (it rides on A(s)); gs, tsz and tsp are the
// supply's direct path into the output (stage-2 load and output PMOS): its own gain, zero and pole.
//
// Stage 3 is class A, so every parameter is given at three operating points, the photocurrents 0, 20
// and 40 uA, where the output sits at vo_0, vo_20 and vo_40. The model moves between them along the
// quadratic through the three (positive parameters along the quadratic through their logarithms) in its
// operating level vop, which follows V(OUT) with the time constant top (slow against the loop, so that
// the parameters do not modulate the small signal above a few hundred kHz), and extrapolates no more
// than 0.1 V beyond the ends. Every value comes from the model bench's block simulations (model/fit.py).
//
// Limits: the output saturates smoothly at vlo and vhi, the swing measured open loop into the load; the
// dominant pole's state is held within the swing's span as well, so that it cannot wind up, by a term
// that is exactly zero inside the span.

`include "disciplines.vams"

module susmon_amp(avdd, avss, inp, inn, ibias, out);
    inout avdd, avss, inp, inn, ibias, out;
    electrical avdd, avss, inp, inn, ibias, out;
    // internal states: dominant pole (n1), pole pair (n2 its value, n3 its scaled slope), supply path
    // (ns) and operating level (vop); all in volts against avss
    electrical n1, n2, n3, ns, vop;

    // operating points: the output level at Iph = 0, 20 and 40 uA
    parameter real vo_0 = 0.35;
    parameter real vo_20 = 0.75;
    parameter real vo_40 = 1.15;
    // open-loop gain and its poles and zeros at each operating point
    parameter real a0_0 = 1e6;
    parameter real a0_20 = 1e6;
    parameter real a0_40 = 1e6;
    parameter real tp1_0 = 0.06 from (0:inf);
    parameter real tp1_20 = 0.06 from (0:inf);
    parameter real tp1_40 = 0.06 from (0:inf);
    parameter real tp_0 = 30e-9 from (0:inf);
    parameter real tp_20 = 30e-9 from (0:inf);
    parameter real tp_40 = 30e-9 from (0:inf);
    parameter real tp2_0 = 1e-16 from (0:inf);
    parameter real tp2_20 = 1e-16 from (0:inf);
    parameter real tp2_40 = 1e-16 from (0:inf);
    parameter real tz_0 = 0;
    parameter real tz_20 = 0;
    parameter real tz_40 = 0;
    parameter real tz2_0 = 0;
    parameter real tz2_20 = 0;
    parameter real tz2_40 = 0;
    // input offset (V(INN) - V(INP) in the closed loop) and input capacitance to AVSS
    parameter real vos_0 = 0;
    parameter real vos_20 = 0;
    parameter real vos_40 = 0;
    parameter real cin = 0.5e-12 from [0:inf);
    // output resistance (the output impedance where the outer Miller loop holds it)
    parameter real rout_0 = 1e3 from (0:inf);
    parameter real rout_20 = 1e3 from (0:inf);
    parameter real rout_40 = 1e3 from (0:inf);
    // supply: the AVDD level of the fit, the input-referred gain, and the direct path to the output
    parameter real vdd0 = 1.8;
    parameter real gsin_0 = 0;
    parameter real gsin_20 = 0;
    parameter real gsin_40 = 0;
    parameter real gs_0 = 0;
    parameter real gs_20 = 0;
    parameter real gs_40 = 0;
    parameter real tsz_0 = 0;
    parameter real tsz_20 = 0;
    parameter real tsz_40 = 0;
    parameter real tsp_0 = 1e-9 from (0:inf);
    parameter real tsp_20 = 1e-9 from (0:inf);
    parameter real tsp_40 = 1e-9 from (0:inf);
    // quiescent supply current: the core's own, less the current it sources at OUT (which the model
    // draws from AVDD through its output) and without the bench's bias
    parameter real idd_0 = 146e-6 from [0:inf);
    parameter real idd_20 = 151e-6 from [0:inf);
    parameter real idd_40 = 156e-6 from [0:inf);
    // output swing, the limits' knee and the IBIAS pin's resistance (its voltage at 10 uA over 10 uA)
    parameter real vlo = 0.05;
    parameter real vhi = 1.7;
    parameter real knee = 0.05 from (0:inf);
    parameter real rbias = 60e3 from (0:inf);
    parameter real top = 2e-6 from (0:inf);
    // the anti-wind-up conductance of the dominant pole's state beyond the swing's span (relative)
    parameter real gwind = 1e8 from (0:inf);

    real x, a0, tp1, tp, tp2, tz, tz2, vos, rout, gsin, gs, tsz, tsp, idd;
    real tsc, vd, vsup, d2, y, vt, lim1;

    // the quadratic through (x0, y0), (x20, y20), (x40, y40) at xx (Lagrange): smooth at the three
    // operating points, so that an operating point sits on no kink
    analog function real lag3;
        input xx, y0, y20, y40, x0, x20, x40;
        real xx, y0, y20, y40, x0, x20, x40;
        begin
            lag3 = y0 * (xx - x20) * (xx - x40) / ((x0 - x20) * (x0 - x40))
                 + y20 * (xx - x0) * (xx - x40) / ((x20 - x0) * (x20 - x40))
                 + y40 * (xx - x0) * (xx - x20) / ((x40 - x0) * (x40 - x20));
        end
    endfunction

    // smooth clamp: linear between lo + k and hi - k, tanh knees beyond (value and slope continuous);
    // beyond the knees a leak of the excess keeps a small slope, so that Newton's method is never
    // left with a flat, singular limit at the operating point
    analog function real clamp;
        input v, lo, hi, k, leak;
        real v, lo, hi, k, leak;
        begin
            if (v > hi - k)
                clamp = hi - k + k * tanh((v - hi + k) / k) + leak * (v - hi + k);
            else if (v < lo + k)
                clamp = lo + k + k * tanh((v - lo - k) / k) + leak * (v - lo - k);
            else
                clamp = v;
        end
    endfunction

    // a soft one-sided ramp: 0 for u <= 0, u^2 / 2 up to u = 1, then u - 1/2 (continuous with its
    // slope). Exactly zero inside, so that the state's equation is linear there.
    analog function real ramp2;
        input u;
        real u;
        begin
            if (u <= 0)
                ramp2 = 0;
            else if (u < 1)
                ramp2 = 0.5 * u * u;
            else
                ramp2 = u - 0.5;
        end
    endfunction

    analog begin
        // operating level: V(OUT) through a slow first-order lag
        I(vop, avss) <+ V(vop, avss) - V(out, avss) + top * ddt(V(vop, avss));
        // the operating level, held within 0.1 V of the fitted range (the quadratics extrapolate
        // no further); positive parameters move as the exponential of a quadratic in their logarithm
        x = clamp(V(vop, avss), vo_0 - 0.1, vo_40 + 0.1, 0.02, 0);
        a0 = exp(lag3(x, ln(a0_0), ln(a0_20), ln(a0_40), vo_0, vo_20, vo_40));
        tp1 = exp(lag3(x, ln(tp1_0), ln(tp1_20), ln(tp1_40), vo_0, vo_20, vo_40));
        tp = exp(lag3(x, ln(tp_0), ln(tp_20), ln(tp_40), vo_0, vo_20, vo_40));
        tp2 = exp(lag3(x, ln(tp2_0), ln(tp2_20), ln(tp2_40), vo_0, vo_20, vo_40));
        rout = exp(lag3(x, ln(rout_0), ln(rout_20), ln(rout_40), vo_0, vo_20, vo_40));
        tsp = exp(lag3(x, ln(tsp_0), ln(tsp_20), ln(tsp_40), vo_0, vo_20, vo_40));
        tz = lag3(x, tz_0, tz_20, tz_40, vo_0, vo_20, vo_40);
        tz2 = lag3(x, tz2_0, tz2_20, tz2_40, vo_0, vo_20, vo_40);
        vos = lag3(x, vos_0, vos_20, vos_40, vo_0, vo_20, vo_40);
        gsin = lag3(x, gsin_0, gsin_20, gsin_40, vo_0, vo_20, vo_40);
        gs = lag3(x, gs_0, gs_20, gs_40, vo_0, vo_20, vo_40);
        tsz = lag3(x, tsz_0, tsz_20, tsz_40, vo_0, vo_20, vo_40);
        idd = lag3(x, idd_0, idd_20, idd_40, vo_0, vo_20, vo_40);

        vsup = V(avdd, avss) - vdd0;
        vd = V(inp, avss) - V(inn, avss) + vos + gsin * vsup;

        // dominant pole: tp1 dn1/dt + n1 = A0 vd. Its state is held within the swing's span (no
        // wind-up) by a steep one-sided conductance beyond +-(vhi - vlo), not by limiting the drive: the
        // path from vd stays linear, so that Newton's method keeps the loop's gain at every iteration
        lim1 = gwind * knee * (ramp2((V(n1, avss) - (vhi - vlo)) / knee)
                             - ramp2((vlo - vhi - V(n1, avss)) / knee));
        // Each state's equation is divided by its time constant, so that every ddt acts on a node
        // voltage alone: a ddt scaled by a parameter that moves with the operating level makes OpenVAF
        // add an implicit node that holds a derivative (volts per second), which ngspice's
        // convergence test on node voltages rarely passes at small steps.
        I(n1, avss) <+ (V(n1, avss) - a0 * vd + lim1) / tp1 + ddt(V(n1, avss));

        // pole pair: tp2 x'' + tp x' + x = n1, with n2 = x and n3 = tsc x' (tsc = sqrt(tp2))
        tsc = sqrt(tp2);
        I(n2, avss) <+ V(n3, avss) / tsc - ddt(V(n2, avss));
        I(n3, avss) <+ (V(n1, avss) - V(n2, avss) - tp / tsc * V(n3, avss)) / tsc - ddt(V(n3, avss));
        // zero pair: y = x + tz x' + tz2 x''
        d2 = (V(n1, avss) - V(n2, avss) - tp / tsc * V(n3, avss)) / tp2;
        y = V(n2, avss) + tz / tsc * V(n3, avss) + tz2 * d2;

        // supply's direct path, gs (1 + s tsz) / (1 + s tsp), as its high-frequency gain gs tsz / tsp
        // plus a lag: tsp dns/dt + ns = gs (1 - tsz / tsp) vsup
        I(ns, avss) <+ (V(ns, avss) - gs * (1 - tsz / tsp) * vsup) / tsp + ddt(V(ns, avss));

        // output: the limited internal voltage through rout, around the middle of the swing; the
        // current it sources comes from AVDD, as the output PMOS's does (class A: it also sinks there)
        vt = clamp(0.5 * (vlo + vhi) + y + gs * tsz / tsp * vsup + V(ns, avss), vlo, vhi, knee, 1e-3);
        I(avdd, out) <+ (vt - V(out, avss)) / rout;

        // inputs, bias pin and quiescent supply current
        I(inp, avss) <+ cin * ddt(V(inp, avss));
        I(inn, avss) <+ cin * ddt(V(inn, avss));
        I(ibias, avss) <+ V(ibias, avss) / rbias;
        I(avdd, avss) <+ idd;
    end
endmodule
