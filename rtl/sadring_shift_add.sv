// An addend plus a reading times a gain held as three signed powers of two:
// each term of terms is {zero, negative, exponent}, 7 bits, the first in bits
// 20:14, with exponents up to 21. The reading comes as its magnitude and sign,
// so nothing carries before the shifts; each shifted copy takes its sign from
// the reading's and the term's. The copies and the addend go into one sum, which
// synthesis builds as a carry-save tree and one carry-propagate adder, so the
// caller folds its own operands into the addend rather than adding after.

module sadring_shift_add (
    input  logic [20:0]        terms,
    input  logic [8:0]         size,
    input  logic               negative,
    input  logic               enable,     // low: the product is zero
    input  logic [1:0]         scale,      // the product times 2^scale
    input  logic signed [35:0] addend,
    output logic signed [35:0] sum
);

    // exponent and scale together, from registers, beside the reading's path
    logic [5:0]         exponent [3];
    logic [31:0]        shifted  [3];
    logic signed [35:0] flipped  [3];
    logic [2:0]         minus;

    always_comb begin
        for (int i = 0; i < 3; i++) begin
            exponent[i] = 6'(terms[7 * i +: 5]) + 6'(scale);
            shifted[i]  = !enable || terms[7 * i + 6] ? 32'd0 : 32'(size) << exponent[i];
            minus[i]    = enable && !terms[7 * i + 6] && (terms[7 * i + 5] != negative);
            // two's complement as the inverse here and the carry-in below
            flipped[i]  = minus[i] ? ~$signed({4'd0, shifted[i]}) : $signed({4'd0, shifted[i]});
        end
    end

    assign sum = addend + flipped[0] + flipped[1] + flipped[2]
               + $signed({35'd0, minus[0]}) + $signed({35'd0, minus[1]}) + $signed({35'd0, minus[2]});

endmodule
