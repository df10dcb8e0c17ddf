`include "disciplines.vams"
`include "constants.vams"

// Continuous-time only: OpenVAF compiles cross, timer, transition, idtmod and absdelay but runs them wrong.
// A logic input is a smooth step of width vwidth about vlogic.
`define STEP(v, vlogic, vwidth) (0.5 * (1 + tanh(((v) - (vlogic)) / (vwidth))))

// ENVELOPE DETECTOR
// vdet = vcm + vrest + e,  tau de/dt = kconv ms / (1 + ms / msat) - e
// ms: the carrier's mean square at the gate; zero while settle holds the gate at its replica bias.
module sulwick_envdet(rfin, vcm, settle, vdet);
    inout rfin, vcm, settle, vdet;
    electrical rfin, vcm, settle, vdet, e;

    parameter real baseband = 0 from [0:1];    // 1: rfin carries the carrier's peak amplitude
    parameter real vgate = 0.9;                // gate bias, carrier mode
    parameter real vrest = 0;                  // vdet - vcm at rest
    parameter real kconv = 7 from (0:inf);     // V per V^2 of mean square
    parameter real msat = 1e-2 from (0:inf);   // mean square where the conversion halves
    parameter real tau = 0.1e-6 from (0:inf);  // envelope pole
    parameter real vlogic = 0.9;
    parameter real vwidth = 0.05 from (0:inf);

    real ms, hold;

    analog begin
        if (baseband > 0.5)
            ms = 0.5 * V(rfin) * V(rfin);
        else
            ms = (V(rfin) - vgate) * (V(rfin) - vgate);
        hold = `STEP(V(settle), vlogic, vwidth);
        ms = ms * (1 - hold);

        // envelope state in volts on a 1 Ohm node
        I(e) <+ V(e) - kconv * ms / (1 + ms / msat);
        I(e) <+ tau * ddt(V(e));

        V(vdet) <+ V(vcm) + vrest + V(e);
    end
endmodule

// PGA
// Capacitive feedback around an integrating op-amp whose output clips softly at the follower's rails.
// Summing node sn: group A from vdet, group B's free plate nb switched to vdet (range = 1) or to out,
// group F to out. Settle shorts sn to out.
// DC path of sn, as built: two subthreshold channels in series, sn-pm (reference vcm) and pm-out
// (reference out), each I = is (exp(-vs / (slope ut)) - exp(-vd / (slope ut))) with vs, vd taken from
// its reference; pm couples to vcm through cpv and to out through cpf. Under a large swing the
// exponentials rectify: this pumps the baseline and distorts.
// The channels give only part of the transistors' HD2 (design failure 33), and the rest has no
// identified mechanism, so group F's charge carries explicit second- and third-order terms, fitted.
// They saturate beyond width: the transistors' HD2 falls as the swing grows.
// In the 34 dB range the sn-pm channel's gate follows out, not vcm, which scales its drive by
// exp((out - vcm) / (nslope ut)); while range = 1 and dout = 1 (the hold) pm is clamped to vcm through a
// channel kclamp times as conductive.
module sulwick_pga(vdet, vcm, range, settle, dout, out);
    inout vdet, vcm, range, settle, dout, out;
    electrical vdet, vcm, range, settle, dout, out, sn, nb, pm, gb, x;

    parameter real cunit = 64e-15 from (0:inf);  // one MIM unit
    parameter real na = 85 from (0:inf);
    parameter real nb_units = 15 from [0:inf);
    parameter real nf = 2 from (0:inf);
    parameter real fu34 = 5e6 from (0:inf);      // op-amp unity-gain frequency seen in each range
    parameter real fu14 = 7e6 from (0:inf);
    parameter real a0 = 1e4 from (0:inf);        // op-amp DC gain
    parameter real rout = 1e3 from (0:inf);      // follower output resistance
    parameter real vlo = 0.05;                   // follower rails
    parameter real vhi = 1.2;
    parameter real vknee = 0.02 from (0:inf);
    parameter real isa = 3e-12 from (0:inf);     // sn-pm channel, saturated current
    parameter real isb = 3e-12 from (0:inf);     // pm-out channel, saturated current
    parameter real ut = 0.0258 from (0:inf);     // kT/q
    parameter real slope = 1 from [1:inf);       // channels' slope factor
    parameter real kclamp = 40 from [0:inf);     // the clamp's conductance over the sn-pm channel's
    parameter real ileak = 0;                    // constant current into sn
    parameter real cpv = 5e-15 from [0:inf);
    parameter real cpf = 5e-15 from [0:inf);
    parameter real iref = 3e-9 from (0:inf);     // replica current of the pm-out channel's gate
    parameter real cgate = 3.5e-12 from (0:inf); // its gate node
    parameter real kgate = 0 from [0:1];         // share of cgate to ground, the rest to out
    parameter real nslope = 1.3 from (0:inf);
    parameter real square = 0;                   // group F's charge nf cunit (v + square v^2 + cube v^3)
    parameter real cube = 0;                     // while |v| << width
    parameter real width = 1 from (0:inf);
    parameter real gswitch = 1e-4 from (0:inf);  // settle switch and range gates, on
    parameter real goff = 1e-15 from [0:inf);
    parameter real vlogic = 0.9;
    parameter real vwidth = 0.05 from (0:inf);

    real r34, settling, holding, drive, wu, vlin, vclip, ia, ib, vf, z;

    analog function real softplus;
        input z, w;
        real z, w;
        softplus = max(z, 0) + w * ln(1 + exp(-abs(z) / w));
    endfunction

    analog begin
        r34 = `STEP(V(range), vlogic, vwidth);
        settling = `STEP(V(settle), vlogic, vwidth);
        holding = r34 * `STEP(V(dout), vlogic, vwidth);
        wu = 2 * `M_PI * (fu14 + r34 * (fu34 - fu14));

        // capacitor bank
        I(vdet, sn) <+ na * cunit * ddt(V(vdet, sn));
        I(nb, sn) <+ nb_units * cunit * ddt(V(nb, sn));
        vf = V(out, sn);
        z = vf / width;
        I(out, sn) <+ nf * cunit * ddt(vf + width * width * (square * z * z / (1 + z * z)
                                                                 + cube * width * z * z * z / pow(1 + z * z, 1.5)));

        // range gates and settle switch
        I(vdet, nb) <+ (goff + gswitch * r34) * V(vdet, nb);
        I(out, nb) <+ (goff + gswitch * (1 - r34)) * V(out, nb);
        I(out, sn) <+ (goff + gswitch * settling) * V(out, sn);

        // DC path
        drive = 1 + r34 * (limexp(V(out, vcm) / (nslope * ut)) - 1);
        ia = isa * drive * (limexp(-V(sn, vcm) / (slope * ut)) - limexp(-V(pm, vcm) / (slope * ut)));
        ib = isb * limexp(V(gb, out) / (nslope * ut))
             * (1 - limexp(-V(pm, out) / (slope * ut)));
        I(pm, sn) <+ ia;
        I(pm, out) <+ ib;
        I(pm, vcm) <+ cpv * ddt(V(pm, vcm));
        I(pm, vcm) <+ holding * kclamp * isa / (slope * ut) * V(pm, vcm);
        I(pm, out) <+ cpf * ddt(V(pm, out));
        I(sn, vcm) <+ -ileak;

        // gate of the pm-out channel, a replica diode V_GS above out (zero: at iref)
        I(gb, out) <+ iref * (limexp(V(gb, out) / (nslope * ut)) - 1);
        I(gb, out) <+ (1 - kgate) * cgate * ddt(V(gb, out));
        I(gb) <+ kgate * cgate * ddt(V(gb));

        // op-amp: integrator state in volts (1 pF node), dx/dt = wu (vcm - sn - x / a0),
        // held at the rails as the second stage is, so that it does not wind up under overload.
        // The hold is zero inside the rails: a softer one distorts the swing near them.
        I(x) <+ 1e-12 * (ddt(V(x)) + wu * (V(sn, vcm) + V(x) / a0));
        I(x) <+ 1e-12 * wu * 1e4 / vknee * (pow(max(V(vcm) + V(x) - vhi, 0), 2) - pow(max(vlo - V(vcm) - V(x), 0), 2));

        // follower, soft rails
        vlin = V(vcm) + V(x);
        vclip = vlin - softplus(vlin - vhi, vknee) + softplus(vlo - vlin, vknee);
        I(out) <+ (V(out) - vclip) / rout;
    end
endmodule

// COMPARATOR
// Latch state s in [-1, 1]: tau ds/dt = tanh((u + s hyst / 2) / vsharp) - s, u = centre - (in - vth).
// dout = vdd (1 + s) / 2: high while in lies below vth.
module sulwick_comparator(in, vth, dout);
    inout in, vth, dout;
    electrical in, vth, dout, s;

    parameter real vdd = 1.8 from (0:inf);
    parameter real hyst = 9e-3 from [0:inf);
    parameter real centre = 0;
    parameter real tau = 1.7e-6 from (0:inf);
    parameter real vsharp = 0.2e-3 from (0:inf);
    parameter real cin = 120e-15 from [0:inf);
    parameter real rdrive = 1e3 from (0:inf);

    real u;

    analog begin
        u = centre - V(in, vth);
        I(s) <+ V(s) - tanh((u + V(s) * hyst / 2) / vsharp);
        I(s) <+ tau * ddt(V(s));

        I(in) <+ cin * ddt(V(in));
        I(dout) <+ (V(dout) - vdd * (1 + V(s)) / 2) / rdrive;
    end
endmodule
