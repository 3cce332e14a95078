// Time-step bound around the edges of a periodic source, for transistor runs that go to NaN on a long step.

`include "constants.vams"
`include "disciplines.vams"

module step_guard(node);
    inout node;
    electrical node;

    (* type="instance" *) parameter real first = 0 from [0:inf);  // first edge, s
    (* type="instance" *) parameter real spacing = 2e-9 from (0:inf);  // between edges, s
    (* type="instance" *) parameter real step = 2e-12 from (0:inf);  // bound inside the window, s
    (* type="instance" *) parameter real before = 60e-12 from [0:inf);  // window ahead of an edge, s
    (* type="instance" *) parameter real after = 150e-12 from [0:inf);  // window after an edge, s

    real since, ahead;

    analog begin
        if ($abstime < first) begin
            since = spacing;
            ahead = first - $abstime;
        end else begin
            since = $abstime - first - spacing * floor(($abstime - first) / spacing);
            ahead = spacing - since;
        end

        // Outside the window the step may reach the window's start but not pass it.
        if (since <= after || ahead <= before)
            $bound_step(step);
        else
            $bound_step(max(step, ahead - before));

        I(node) <+ 0;
    end
endmodule
