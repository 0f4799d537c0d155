// An addend plus a reading times a gain. The gain comes from a register as its
// value, the reading as its magnitude and sign. Each bit of the magnitude picks
// a copy of the gain, or of its inverse for a negative product, at that bit's
// own fixed shift, so only an AND lies between the reading and the carry-save
// sum. The inverse's missing ones add up to the magnitude, which joins the sum.

module sadring_row_product #(
    parameter int SIZE_BITS = 7
) (
    input  logic signed [23:0]    gain,
    input  logic [SIZE_BITS-1:0]  size,
    input  logic                  negative,
    input  logic                  enable,     // low: the product is zero
    input  logic [1:0]            scale,      // the product times 2^scale
    input  logic signed [35:0]    addend,
    output logic signed [35:0]    sum
);

    logic signed [35:0]   scaled;
    logic signed [35:0]   chosen;
    logic [SIZE_BITS-1:0] taken;
    logic signed [35:0]   rows [SIZE_BITS];
    logic signed [35:0]   correction;

    // from registers and the sign, beside the magnitude's path
    assign scaled = $signed({{12{gain[23]}}, gain}) <<< scale;
    assign chosen = negative ? ~scaled : scaled;

    assign taken      = enable ? size : '0;
    assign correction = negative ? $signed(36'(taken)) : 36'sd0;

    always_comb begin
        for (int j = 0; j < SIZE_BITS; j++)
            rows[j] = taken[j] ? chosen <<< j : 36'sd0;
    end

    always_comb begin
        sum = addend + correction;
        for (int j = 0; j < SIZE_BITS; j++)
            sum = sum + rows[j];
    end

endmodule
