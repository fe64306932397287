// vsine: behavioural model of the oscillator, from OSC_EN's release on.
//
// Every quantity is referred to VCM (0 V here). Currents that are states (the sections' lagged
// X currents, IB4) live on internal nodes as voltages in uA. Continuous time only: ddt and
// smooth functions, no events. Every parameter comes from a block simulation at the corner
// (meas/model_bench.py); the defaults are round values for a stand-alone run.
//
// Sections k = 1..3 (translinear CCCIIs, X at VCM):
//   c dv_k/dt = i_in,k - gzn x_k,         x_k = p_k - m_k,   i_in,1 = -zn4,  i_in,k = gzp x_(k-1)
//   the class-AB halves I3 = IB h(u), I4 = IB h(-u), u = v / (rxr UT), with
//   h(u) = (exp(a u) - 1 + a) / a (kept above 0), so that Ix = I3 - I4 = (2 IB / a) sinh(a u):
//   the weak-inversion law at a = 1, straighter in moderate inversion; small-signal
//   RX = rxr UT / (2 IB)
//   each half through its Z mirror, whose diode's pole moves with its own current:
//   (tin IB / p) dp/dt = I3 - p,  (tin IB / m) dm/dt = I4 - m   (tin at the operating point)
// y4 (R1 with its node capacitance), the gain stage and its zn limit:
//   c4 dv4/dt = gzp x_3 - v4 / r1,        x4 = Ix4(v4) through the pole tg
//   Ix4(v) = (2 IB4 / a4) sinh(a4 v / (rx4r UT)),   zn4 = -3 IB4 tanh(x4 / (3 IB4))  (into y1)
// Buffer: coil follows rl x4 through the pole tb.
// Amplitude loop (no fast attack; every level a fraction of i4t):
//   detector  d(s) = nut [ln(1 + e^(s/nut)) + ln(1 + e^(-s/nut))],  s = att coil,
//             filtered by tf; replica dr = 2 nut ln(2 cosh(vr / nut))
//   OTA       i = iota tanh((d - dr) / (2 nut)) into vint
//   PI        rz in series with cint, cp across; held at the preset (vint = vb - vpre) until the run
//             latch q sets at the end of the hold timer (thold)
//   steering  IB4 = i4t (kfl + kst / (1 + exp((vint - vref) / nst))),
//             vref = vb - vbl e^(-t / tr) (the soft release), through the ib4 pole tb4
`include "disciplines.vams"
`include "constants.vams"

module vsine_model(y1, y2, y3, y4, coil, i3, ib4);
    inout y1, y2, y3, y4, coil, i3, ib4;
    electrical y1, y2, y3, y4, coil, i3, ib4;
    electrical p1, p2, p3, m1, m2, m3, x4, lv, vi, vc, q, h, r;

    // sections
    parameter real ib = 0.6e-6 from (0:inf);      // section bias IB(code), A
    parameter real rxr = 1.1 from (0:inf);        // RX over UT/(2 IB)
    parameter real a = 1.0 from (0:inf);          // shape of the X law (1: weak inversion)
    parameter real c = 4.5e-12 from (0:inf);      // section capacitance, F
    parameter real gzp = 1.0 from (0:inf);        // zp gain
    parameter real gzn = 1.0 from (0:inf);        // zn gain (the loss)
    parameter real tin = 5e-9 from [0:inf);       // inner pole time constant, s
    // y4 and the gain stage
    parameter real r1 = 56e3 from (0:inf);
    parameter real c4 = 0.2e-12 from (0:inf);
    parameter real rx4r = 1.2 from (0:inf);       // RX4 over UT/(2 IB4)
    parameter real a4 = 1.0 from (0:inf);         // shape of the gain stage's X law
    parameter real tg = 5e-9 from [0:inf);        // gain-stage pole, s
    parameter real klim = 3.0 from (0:inf);       // zn4 limit over IB4
    // buffer
    parameter real rl = 360e3 from (0:inf);
    parameter real tb = 5e-9 from [0:inf);
    // amplitude loop
    parameter real i4t = 4.0e-6 from (0:inf);     // I4TAIL(code), A
    parameter real kfl = 0.2 from [0:1];          // IB4 floor over I4TAIL
    parameter real kst = 0.4 from [0:1];          // steered share of I4TAIL
    parameter real att = 0.667 from (0:1];        // attenuator COIL -> detector
    parameter real nut = 0.035 from (0:inf);      // detector pairs' n UT, V
    parameter real nst = 0.05 from (0:inf);       // steering law scale through the preset, V
    parameter real vr = 0.044 from (0:inf);       // setpoint replica tap, V
    parameter real tf = 0.26e-6 from [0:inf);     // detector filter, s
    parameter real iota = 0.3e-6 from (0:inf);    // OTA output current, both halves, A
    parameter real rz = 370e3 from (0:inf);
    parameter real cint = 14.3e-12 from (0:inf);
    parameter real cp = 0.72e-12 from (0:inf);
    parameter real ghold = 1e-4 from (0:inf);     // the preset switches' conductance, S
    parameter real vpre = 0.05 from [0:inf);      // the preset under vb, V
    parameter real thold = 5.5e-6 from (0:inf);   // hold timer: the latch sets by then
    parameter real vbl = 0.15 from [0:inf);       // the release starts this far under vb, V
    parameter real tr = 0.5e-6 from (0:inf);      // the release's time constant, s
    parameter real tb4 = 0.2e-6 from [0:inf);     // ib4 node pole, s

    real ut, ibu, ix1, ix2, ix3, ix4, ib4a, zn4, s, d, d0, dr, iot, sett, vref, frac;

    analog function real softplus;
        input u;
        real u;
        softplus = max(u, 0.0) + ln(1.0 + exp(-abs(u)));
    endfunction

    analog function real sinhl;
        input u;
        real u;
        sinhl = sinh(min(max(u, -60.0), 60.0));
    endfunction

    // a class-AB half over IB: (exp(a u) - 1 + a) / a, kept above 1e-3 by a soft floor
    analog function real half;
        input u, a;
        real u, a, g;
        begin
            g = (exp(min(max(a * u, -60.0), 60.0)) - 1.0 + a) / a;
            half = 1e-3 + 0.02 * (max(g / 0.02, 0.0) + ln(1.0 + exp(-abs(g / 0.02))));
        end
    endfunction

    analog function real sig;
        input u;
        real u;
        sig = 1.0 / (1.0 + exp(min(max(-u, -60.0), 60.0)));
    endfunction

    analog begin
        ut = $vt;
        ibu = 1e6 * ib;
        ix1 = 1e-6 * (V(p1) - V(m1));
        ix2 = 1e-6 * (V(p2) - V(m2));
        ix3 = 1e-6 * (V(p3) - V(m3));
        // p_k, m_k are the halves less IB (uA), so that the states start at 0
        ix4 = 1e-6 * V(x4);
        ib4a = max(1e-6 * V(ib4), 1e-12);

        // sections: each class-AB half through its mirror's current-dependent pole, zn back
        // into y, zp on
        I(p1) <+ ddt(tin * ibu * ln(max(ibu + V(p1), 1e-6))) + ibu + V(p1)
                 - ibu * half(V(y1) / (rxr * ut), a);
        I(m1) <+ ddt(tin * ibu * ln(max(ibu + V(m1), 1e-6))) + ibu + V(m1)
                 - ibu * half(-V(y1) / (rxr * ut), a);
        I(p2) <+ ddt(tin * ibu * ln(max(ibu + V(p2), 1e-6))) + ibu + V(p2)
                 - ibu * half(V(y2) / (rxr * ut), a);
        I(m2) <+ ddt(tin * ibu * ln(max(ibu + V(m2), 1e-6))) + ibu + V(m2)
                 - ibu * half(-V(y2) / (rxr * ut), a);
        I(p3) <+ ddt(tin * ibu * ln(max(ibu + V(p3), 1e-6))) + ibu + V(p3)
                 - ibu * half(V(y3) / (rxr * ut), a);
        I(m3) <+ ddt(tin * ibu * ln(max(ibu + V(m3), 1e-6))) + ibu + V(m3)
                 - ibu * half(-V(y3) / (rxr * ut), a);
        zn4 = klim * ib4a * tanh(ix4 / (klim * ib4a));
        I(y1) <+ c * ddt(V(y1)) + gzn * ix1 + zn4;
        I(y2) <+ c * ddt(V(y2)) + gzn * ix2 - gzp * ix1;
        I(y3) <+ c * ddt(V(y3)) + gzn * ix3 - gzp * ix2;
        // y4: i3 into R1 and the node capacitance; the gain stage through its pole
        I(y4) <+ c4 * ddt(V(y4)) + V(y4) / r1 - gzp * ix3;
        I(x4) <+ tg * ddt(V(x4)) + V(x4) - 1e6 * 2 * ib4a / a4 * sinhl(a4 * V(y4) / (rx4r * ut));
        // buffer
        I(coil) <+ tb * ddt(V(coil)) + V(coil) - rl * ix4;
        // probes: i3 in uA
        V(i3) <+ 1e6 * gzp * ix3;

        // detector and replicas, referred to their rest value nut ln 4
        s = att * V(coil);
        d0 = nut * ln(4.0);
        d = nut * (softplus(s / nut) + softplus(-s / nut)) - d0;
        dr = 2 * nut * ln(cosh(vr / nut)) + 2 * nut * ln(2.0) - d0;
        I(lv) <+ tf * ddt(V(lv)) + V(lv) - d;
        // run latch: set by the hold timer, never cleared while running
        I(h) <+ thold / ln(2.0) * ddt(V(h)) + V(h) - 1.0;
        sett = sig((V(h) - 0.5) / 0.02);
        I(q) <+ 20e-9 * ddt(V(q)) - (1.0 - V(q)) * sett;
        // OTA and PI, vint and the capacitor's node referred to vb
        iot = iota * tanh((V(lv) - dr) / (2 * nut));
        I(vi) <+ cp * ddt(V(vi)) + (V(vi) - V(vc)) / rz - V(q) * iot
                 + (1.0 - V(q)) * ghold * (V(vi) + vpre);
        I(vc) <+ cint * ddt(V(vc)) - (V(vi) - V(vc)) / rz + (1.0 - V(q)) * ghold * (V(vc) + vpre);
        // steering with the soft release, through the ib4 node's pole (uA)
        I(r) <+ tr * ddt(V(r)) + V(r) - 1.0;
        vref = -vbl * (1.0 - V(r));
        frac = 1.0 / (1.0 + limexp((V(vi) - vref) / nst));
        I(ib4) <+ tb4 * ddt(V(ib4)) + V(ib4) - 1e6 * i4t * (kfl + kst * frac);
    end
endmodule
