// Ring oscillator model with four quadrature clocks, its frequency quadratic in vc_p - vc_n.

`include "constants.vams"
`include "disciplines.vams"

module oscillator(vc_p, vc_n, clk0, clk90, clk180, clk270, vss);
    inout vc_p, vc_n, clk0, clk90, clk180, clk270, vss;
    electrical vc_p, vc_n, clk0, clk90, clk180, clk270, vss;
    electrical phase;  // cycles

    (* type="instance" *) parameter real f0 = 4.0246e9 from (0:inf);  // Hz at vc_p = vc_n
    (* type="instance" *) parameter real k1 = 0.6685e9;  // Hz/V
    (* type="instance" *) parameter real k2 = -0.795e9;  // Hz/V^2
    (* type="instance" *) parameter real vdd = 0.7 from (0:inf);
    (* type="instance" *) parameter real gain = 4 from (0:inf);  // 10-90 % edges in 9 % of a period
    (* type="instance" *) parameter real cin = 0 from [0:inf);  // load on each control line

    real vd, f, turn;

    analog begin
        vd = V(vc_p, vc_n);
        f = f0 + k1 * vd + k2 * vd * vd;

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

        // CONTROL LINE LOAD
        I(vc_p, vss) <+ cin * ddt(V(vc_p, vss));
        I(vc_n, vss) <+ cin * ddt(V(vc_n, vss));
    end
endmodule
