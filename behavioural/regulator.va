// Ring supply regulator model: the reference's charge and temperature coefficient, the slow path and its end flags.

`include "constants.vams"
`include "disciplines.vams"

module regulator(en, bias_en, osc_start, preset, track_en, z_p, z_n, temp, vr, track_high, track_low, vss);
    input en, bias_en, osc_start, preset, track_en, z_p, z_n, temp;
    inout vr, track_high, track_low, vss;
    electrical en, bias_en, osc_start, preset, track_en, z_p, z_n, temp, vr, track_high, track_low, vss;
    electrical elapsed;  // time since the bias enable rose, us
    electrical slow;  // vr's shift from the slow path, V
    electrical level;  // vr behind the loop's pole, V

    (* type="instance" *) parameter real vdd = 0.7 from (0:inf);
    (* type="instance" *) parameter real vr0 = 0.4956 from (0:inf);  // vr at t0 with the slow path at its centre, V
    (* type="instance" *) parameter real t0 = 25;  // C
    (* type="instance" *) parameter real tc1 = 0.23e-3;  // V/C
    (* type="instance" *) parameter real tc2 = 0;  // V/C^2
    (* type="instance" *) parameter real top = 17e-3 from (0:inf);  // shift at the top of the range at t0, V
    (* type="instance" *) parameter real bottom = 34e-3 from (0:inf);  // below the centre at the bottom, V
    (* type="instance" *) parameter real top_tc = 0;  // V/C
    (* type="instance" *) parameter real bottom_tc = 0;  // V/C
    (* type="instance" *) parameter real rate = 1.5e4;  // d(vr)/dt per V of z_p - z_n, 1/s
    (* type="instance" *) parameter real zsat = 0.054 from (0:inf);  // z_p - z_n that saturates the transconductor, V
    (* type="instance" *) parameter real flag = 0.9 from (0:1];  // share of the range at which an end flag sets
    (* type="instance" *) parameter real tpreset = 10e-9 from (0:inf);  // re-centring time constant, s
    (* type="instance" *) parameter real tkeep = 0.48e-3 from (0:inf);  // keeper to the centre, s
    (* type="instance" *) parameter real pole = 6.8e6 from (0:inf);  // closed-loop pole of vr, Hz
    (* type="instance" *) parameter real soft = 1e-3 from (0:inf);  // width of the range's ends, V
    (* type="instance" *) parameter real tdead = 0.49e-6 from [0:inf);  // reference empty after the bias enable, s
    (* type="instance" *) parameter real tref = 0.32e-6 from (0:inf);  // reference's charge time constant, s

    real biased, reference, on, tracking, presetting, celsius, up, down, drive, room, target;

    analog function real high;
        input level, vdd;
        real level, vdd;
        high = 0.5 * (1 + tanh((level - 0.5 * vdd) / 0.02));
    endfunction

    analog begin
        biased = high(V(bias_en, vss), vdd);
        on = high(V(en, vss), vdd);
        tracking = high(V(track_en, vss), vdd);
        presetting = high(V(preset, vss), vdd);
        celsius = V(temp, vss);
        up = top + top_tc * (celsius - t0);
        down = bottom + bottom_tc * (celsius - t0);

        // SLOW PATH
        // The transconductor's current saturates beyond zsat, and the node stops at the ends of the range.
        drive = tracking * rate * zsat * tanh(V(z_p, z_n) / zsat);
        if (drive > 0)
            room = 0.5 * (1 - tanh((V(slow) - up) / soft));
        else
            room = 0.5 * (1 + tanh((V(slow) + down) / soft));
        if (analysis("static") || $abstime <= 0)
            I(slow) <+ V(slow);
        else
            I(slow) <+ 1e-12 * ddt(V(slow)) - 1e-12 * (drive * room - V(slow) * (presetting / tpreset + 1 / tkeep));

        // END FLAGS
        V(track_high, vss) <+ vdd * 0.5 * (1 + tanh((V(slow) - flag * up) / soft));
        V(track_low, vss) <+ vdd * 0.5 * (1 + tanh((-V(slow) - flag * down) / soft));

        // REFERENCE CHARGE
        // elapsed counts microseconds while the bias is enabled and clears within a nanosecond while it is not.
        // The operating point takes the reference as settled when the bias is enabled there, as a transistor
        // reference's .op finds its running state, so a cold start needs the bias enable low at time zero.
        // The charge term stays in at the operating point too, so the first step starts from the held count.
        I(elapsed) <+ 1e-12 * ddt(V(elapsed));
        if (analysis("static") || $abstime <= 0)
            I(elapsed) <+ V(elapsed) - biased * 1e6 * (tdead + 40 * tref);
        else
            I(elapsed) <+ -1e-12 * (1e6 * biased - 1e9 * (1 - biased) * V(elapsed));
        if (V(elapsed) > 1e6 * tdead)
            reference = 1 - exp(-(V(elapsed) - 1e6 * tdead) / (1e6 * tref));
        else
            reference = 0;

        // OUTPUT
        target = on * reference * (vr0 + tc1 * (celsius - t0) + tc2 * (celsius - t0) * (celsius - t0) + V(slow));
        I(level) <+ 1e-3 * (V(level) - target) + 1e-3 / (`M_TWO_PI * pole) * ddt(V(level));
        V(vr, vss) <+ V(level);
    end
endmodule
