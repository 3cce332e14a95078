// Differential charge pump with an enable, a line preset and an ideal common-mode hold.

`include "constants.vams"
`include "disciplines.vams"

module pump(up, dn, en, preset, vc_p, vc_n, vss);
    input up, dn, en, preset;
    inout vc_p, vc_n, vss;
    electrical up, dn, en, preset, vc_p, vc_n, vss;
    electrical hold;  // integral of the common-mode error over thold, V

    (* type="instance" *) parameter real icp = 298e-6 from (0:inf);  // A
    (* type="instance" *) parameter real vdd = 0.7 from (0:inf);
    (* type="instance" *) parameter real swing = 0.02 from (0:inf);  // logic input, V for tanh = 1
    (* type="instance" *) parameter real knee = 0.102 from (0:inf);  // line voltage, V for tanh = 1
    (* type="instance" *) parameter real gcm = 1e-4 from [0:inf);  // common-mode hold, S on each line
    (* type="instance" *) parameter real thold = 300e-9 from (0:inf);  // its integral time
    (* type="instance" *) parameter real rpreset = 1e3 from (0:inf);  // to vdd/2 while preset is high

    real on_up, on_dn, on, held, common, full;

    analog begin
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * vdd) / swing));
        on_up = on * 0.5 * (1 + tanh((V(up, vss) - 0.5 * vdd) / swing));
        on_dn = on * 0.5 * (1 + tanh((V(dn, vss) - 0.5 * vdd) / swing));
        held = 0.5 * (1 + tanh((V(preset, vss) - 0.5 * vdd) / swing));
        common = 0.5 * (V(vc_p, vss) + V(vc_n, vss));

        // PUMP
        // UP sinks from vc_n and DN from vc_p, so UP raises vc_p - vc_n and the frequency. The tails lose
        // current as the line nears vss, which limits the lines' dip in a large phase step. icp is the
        // current at vdd/2.
        full = tanh(0.5 * vdd / knee);
        I(vc_n, vss) <+ icp * on_up * tanh(V(vc_n, vss) / knee) / full;
        I(vc_p, vss) <+ icp * on_dn * tanh(V(vc_p, vss) / knee) / full;

        // COMMON MODE
        // The same current goes into both lines, so the hold never moves vc_p - vc_n. The integral takes
        // out the offset that the pulses' average current would leave, and starts from zero as the
        // oscillator's phase does.
        if (analysis("static") || $abstime <= 0)
            I(hold) <+ V(hold);
        else
            I(hold) <+ 1e-12 * ddt(V(hold)) - 1e-12 * (0.5 * vdd - common) / thold;
        I(vc_p, vss) <+ -gcm * (0.5 * vdd - common + V(hold));
        I(vc_n, vss) <+ -gcm * (0.5 * vdd - common + V(hold));

        // PRESET
        I(vc_p, vss) <+ held * (V(vc_p, vss) - 0.5 * vdd) / rpreset;
        I(vc_n, vss) <+ held * (V(vc_n, vss) - 0.5 * vdd) / rpreset;
    end
endmodule
