// TRACK's arithmetic: the difference filter on successive readings and the
// gain read from the phase area of a code doublet.

module sadring_track_filter (
    input  logic [11:0]        code,
    input  logic signed [7:0]  x2,
    input  logic signed [7:0]  x2_previous,
    input  logic [1:0]         jump_age,
    input  logic               jump_up,
    input  logic [7:0]         period_steps,
    input  logic [20:0]        track_terms,
    input  logic [14:0]        area_size,
    input  logic [2:0]         measure_shift,
    output logic signed [8:0]  delta2,
    output logic [11:0]        track_code,
    output logic [11:0]        gain_measured
);

    logic signed [8:0]  period2;
    logic signed [8:0]  delta2_comp;
    logic signed [35:0] track_sum;
    logic signed [35:0] track_whole;

    // the reading right after a one-cycle ratio jump carries the jump's period
    assign delta2      = 9'(x2) - 9'(x2_previous);
    assign period2     = $signed({1'b0, period_steps});
    assign delta2_comp = jump_age == 2'd1 ? (jump_up ? delta2 - period2 : delta2 + period2) : delta2;

    // code step in 1/16 code: the TRACK gain in 1/4096 of the scale
    sadring_shift_add track_product (
        .terms   (track_terms),
        .size    (delta2_comp < 0 ? 9'(-delta2_comp) : 9'(delta2_comp)),
        .negative(delta2_comp < 0),
        .enable  (1'b1),
        .scale   (2'd0),
        .addend  (($signed(36'(code)) <<< 12) + 36'sd2048),
        .sum     (track_sum)
    );

    assign track_whole = track_sum >>> 12;
    assign track_code  = track_whole < 0 ? 12'd0 : track_whole > 36'sd4095 ? 12'hFFF : track_whole[11:0];

    // gain from the doublet's area: 49 code-updates a code, Q.10 (2675 = 2^10 x 2^9 / 49 / 4)
    logic [31:0] gain_product;
    assign gain_product  = (32'(area_size) * 32'd2675 + (32'd1 << (8 + measure_shift))) >> (9 + measure_shift);
    assign gain_measured = gain_product > 32'hFFF ? 12'hFFF : gain_product[11:0];

endmodule
