// Ring oscillator model with four quadrature clocks and a divided clock, tuned by band code and vc_p - vc_n.

`include "constants.vams"
`include "disciplines.vams"

module oscillator(vc_p, vc_n, band0, band1, band2, band3, band4, en, shift, vr, sel0, sel1, clk0, clk90, clk180,
                  clk270, fb, vss);
    inout vc_p, vc_n, band0, band1, band2, band3, band4, en, shift, vr, sel0, sel1, clk0, clk90, clk180, clk270, fb,
          vss;
    electrical vc_p, vc_n, band0, band1, band2, band3, band4, en, shift, vr, sel0, sel1, clk0, clk90, clk180, clk270,
               fb, vss;
    electrical phase;  // cycles
    electrical divided;  // cycles of fb, with select
    electrical tuned;  // vc_p - vc_n behind the follower pole, V

    (* type="instance" *) parameter real f0 = 4.0246e9 from (0:inf);  // Hz at vc_p = vc_n in band code0
    (* type="instance" *) parameter real k1 = 0.6685e9;  // Hz/V
    (* type="instance" *) parameter real k2 = -0.795e9;  // Hz/V^2
    (* type="instance" *) parameter real code0 = 10 from [0:31];  // band of f0, k1 and k2
    (* type="instance" *) parameter real q1 = 0;  // 1/f at the window centre goes as 1 + q1 code + q2 code^2
    (* type="instance" *) parameter real q2 = 0;
    (* type="instance" *) parameter real pole = 0 from [0:inf);  // follower pole, Hz; 0 for none
    (* type="instance" *) parameter real vtop = 1e3;  // tuning flat above this vc_p - vc_n, V
    (* type="instance" *) parameter real ndiv = 16 from [1:inf);  // divide ratio of fb, and its first one with select
    (* type="instance" *) parameter integer select = 0 from [0:1];  // 1: fb divides by 12, 14 or 16 as sel0 and sel1 say
    (* type="instance" *) parameter real vr0 = 0 from [0:inf);  // ring supply of the fit, V; 0 leaves vr unread
    (* type="instance" *) parameter real kvr1 = 0;  // fractional frequency per V of vr - vr0
    (* type="instance" *) parameter real kvr2 = 0;  // per V^2
    (* type="instance" *) parameter real iload = 0 from [0:inf);  // ring's supply current at vr0, A
    (* type="instance" *) parameter real rload = 0 from [0:inf);  // its incremental resistance, Ohm; 0 for none
    (* type="instance" *) parameter real delay = 0 from [0:inf);  // fb edge after the clk0 edge, s
    (* type="instance" *) parameter real vdd = 0.7 from (0:inf);
    (* type="instance" *) parameter real gain = 4 from (0:inf);  // 10-90 % edges in 9 % of a period
    (* type="instance" *) parameter real fb_gain = 60 from (0:inf);  // about 20 ps fb edges at 250 MHz
    (* type="instance" *) parameter real cin = 0 from [0:inf);  // load on each control line
    (* type="instance" *) parameter real edge_step = 0 from [0:inf);  // step bound at fb edges, s; 0 for none

    real vd, vt, code, ratio, on, supply, f, turn, fb_turn, place, near, count;

    analog function real high;
        input level, vdd;
        real level, vdd;
        high = 0.5 * (1 + tanh((level - 0.5 * vdd) / 0.02));
    endfunction

    analog begin
        // TUNING
        // The pole is a first-order lag of vc_p - vc_n, the level-shift followers of the ring.
        vd = V(vc_p, vc_n);
        if (pole > 0)
            I(tuned) <+ 1e-3 * (V(tuned) - vd) + 1e-3 / (`M_TWO_PI * pole) * ddt(V(tuned));
        else
            I(tuned) <+ 1e-3 * (V(tuned) - vd);

        code = high(V(band0, vss), vdd) + 2 * high(V(band1, vss), vdd) + 4 * high(V(band2, vss), vdd)
               + 8 * high(V(band3, vss), vdd) + 16 * high(V(band4, vss), vdd);
        ratio = (1 + q1 * code0 + q2 * code0 * code0) / (1 + q1 * code + q2 * code * code);
        on = high(V(en, vss), vdd);
        // Above vtop the tuning is held flat. The ring's slope falls toward zero at the top of its window, where
        // a quadratic fit would turn back down.
        vt = min(V(tuned), vtop);
        supply = vr0 > 0 ? V(vr, vss) - vr0 : 0;
        // The supply law is fitted near vr0 and turns negative far below it (about 0.27 V at tt), so it stops
        // at zero there rather than run the phase backwards.
        f = (f0 + k1 * vt + k2 * vt * vt) * ratio * (1 + V(shift, vss))
            * max(1 + kvr1 * supply + kvr2 * supply * supply, 0) * on;

        // PHASE
        // The integrator has no operating point of its own, so the phase is held at zero there and
        // integrates the frequency from the first time step. ngspice does not flag its transient operating
        // point as static, so the hold also keys on time zero. The 1 pF scale keeps the current near mA.
        if (analysis("static") || $abstime <= 0)
            I(phase) <+ V(phase);
        else
            I(phase) <+ 1e-12 * ddt(V(phase)) - 1e-12 * f;

        // CLOCKS
        // The clocks start an eighth of a cycle before clk0 rises, so that none of them sits at mid-rail,
        // on the switching threshold of a buffer that it drives, at the operating point.
        turn = `M_TWO_PI * (V(phase) - 0.125);
        V(clk0, vss) <+ 0.5 * vdd * (1 + tanh(gain * sin(turn)));
        V(clk90, vss) <+ 0.5 * vdd * (1 + tanh(gain * sin(turn - `M_PI_2)));
        V(clk180, vss) <+ 0.5 * vdd * (1 + tanh(gain * sin(turn - `M_PI)));
        V(clk270, vss) <+ 0.5 * vdd * (1 + tanh(gain * sin(turn - 3 * `M_PI_2)));

        // DIVIDED CLOCK
        // fb first rises on the clk0 edge that ends cycle ndiv/2 - 1, as the transistor counter does from
        // zero, so it starts low and no fb edge comes before the first reference edge.
        // With select the divided clock integrates f / N, so a new ratio takes effect at once without a jump
        // of its phase. sel1 high is 16, sel0 high 14 and neither 12, as in div678.
        if (select) begin
            count = high(V(sel1, vss), vdd) > 0.5 ? 16 : high(V(sel0, vss), vdd) > 0.5 ? 14 : 12;
            if (analysis("static") || $abstime <= 0)
                I(divided) <+ V(divided);
            else
                I(divided) <+ 1e-12 * ddt(V(divided)) - 1e-12 * f / count;
            fb_turn = `M_TWO_PI * (V(divided) - (0.125 + 0.5 * ndiv - 1) / ndiv - delay * f / count);
        end else begin
            count = ndiv;
            I(divided) <+ V(divided);
            fb_turn = `M_TWO_PI * (V(phase) - 0.125 - (0.5 * ndiv - 1) - delay * f) / ndiv;
        end
        V(fb, vss) <+ 0.5 * vdd * (1 + tanh(fb_gain * sin(fb_turn)));

        // STEP BOUND
        // A long step across an fb edge can drive a transistor PFD's devices to NaN, so the step shrinks to
        // edge_step toward each fb edge and grows again after it, to half the time to the nearest edge.
        if (edge_step > 0 && f > 0) begin
            place = fb_turn / `M_TWO_PI;
            place = place - floor(place);
            near = min(min(place, abs(place - 0.5)), 1 - place) * count / f;
            $bound_step(max(edge_step, 0.5 * near));
        end

        // LOADS
        I(vc_p, vss) <+ cin * ddt(V(vc_p, vss));
        I(vc_n, vss) <+ cin * ddt(V(vc_n, vss));
        if (rload > 0)
            I(vr, vss) <+ on * (iload + supply / rload);
    end
endmodule
