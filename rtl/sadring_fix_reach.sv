// FIX's decelerating rule. With k codes stepped toward the error's sign, FIX
// steps on while the phase that stepping back would still move, g k (k + 1) / 2
// over the k steps down and g k over each of the two updates of latency (the
// registered reading and the code register), stays under the error, g being
// the phase a code moves in one update: g k (k + 5) / 2 in all. The reach is kept
// as running sums, so that each single code step only adds: for an offset o
// from the stored code (k = o or -o)
//   G = g o,  up = g o (o + 5),  down = g o (o - 5).

module sadring_fix_reach (
    input  logic signed [21:0] scaled,
    input  logic signed [31:0] reach_up,
    input  logic signed [31:0] reach_down,
    input  logic [11:0]        gain,
    input  logic               positive,
    input  logic [7:0]         error_size,
    output logic               short,
    output logic signed [21:0] scaled_up,
    output logic signed [31:0] reach_up_up,
    output logic signed [31:0] reach_down_up,
    output logic signed [21:0] scaled_down,
    output logic signed [31:0] reach_up_down,
    output logic signed [31:0] reach_down_down
);

    logic signed [31:0] g;
    logic signed [31:0] twice;

    assign g     = $signed({20'd0, gain});
    assign twice = 32'(scaled) <<< 1;

    // the error in the reach's units, Q.10 half steps against g k (k + 5) in Q.10 steps
    assign short = (positive ? reach_up : reach_down) < $signed({14'd0, error_size, 10'd0});

    // one code further up: o + 1
    assign scaled_up     = scaled + 22'(g);
    assign reach_up_up   = reach_up + twice + (g <<< 2) + (g <<< 1);
    assign reach_down_up = reach_down + twice - (g <<< 2);

    // one code further down: o - 1
    assign scaled_down     = scaled - 22'(g);
    assign reach_up_down   = reach_up - twice - (g <<< 2);
    assign reach_down_down = reach_down - twice + (g <<< 2) + (g <<< 1);

endmodule
