// A reading times a gain held as three signed powers of two: each term of
// terms is {zero, negative, exponent}, 7 bits, the first in bits 20:14, with
// exponents up to 21. The reading's magnitude is shifted, each copy takes its
// sign from the reading's and the term's, and the three go into one sum.

module sadring_shift_add (
    input  logic [20:0]        terms,
    input  logic signed [8:0]  x,
    output logic signed [35:0] product
);

    logic [8:0]  size;
    logic [30:0] shifted [3];
    logic [31:0] flipped [3];
    logic [2:0]  negative;

    assign size = x < 0 ? 9'(-x) : 9'(x);

    always_comb begin
        for (int i = 0; i < 3; i++) begin
            shifted[i]  = terms[7 * i + 6] ? 31'd0 : 31'(size) << terms[7 * i +: 5];
            negative[i] = !terms[7 * i + 6] && (terms[7 * i + 5] != (x < 0));
            // two's complement as the inverse here and the carry-in below
            flipped[i]  = negative[i] ? ~{1'b0, shifted[i]} : {1'b0, shifted[i]};
        end
    end

    assign product = 36'($signed(flipped[0] + flipped[1] + flipped[2] + 32'(negative[0]) + 32'(negative[1])
                                 + 32'(negative[2])));

endmodule
