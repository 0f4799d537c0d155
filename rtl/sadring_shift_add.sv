// A reading times a gain held as three signed powers of two: each term of
// terms is {zero, negative, exponent}, 7 bits, the first in bits 20:14, with
// exponents up to 21. The reading comes as its magnitude and sign, so nothing
// carries before the shifts; each shifted copy takes its sign from the
// reading's and the term's, and the three go into one sum.

module sadring_shift_add (
    input  logic [20:0]        terms,
    input  logic [8:0]         size,
    input  logic               negative,
    output logic signed [35:0] product
);

    logic [30:0] shifted [3];
    logic [31:0] flipped [3];
    logic [2:0]  minus;

    always_comb begin
        for (int i = 0; i < 3; i++) begin
            shifted[i] = terms[7 * i + 6] ? 31'd0 : 31'(size) << terms[7 * i +: 5];
            minus[i]   = !terms[7 * i + 6] && (terms[7 * i + 5] != negative);
            // two's complement as the inverse here and the carry-in below
            flipped[i] = minus[i] ? ~{1'b0, shifted[i]} : {1'b0, shifted[i]};
        end
    end

    assign product = 36'($signed(flipped[0] + flipped[1] + flipped[2] + 32'(minus[0]) + 32'(minus[1])
                                 + 32'(minus[2])));

endmodule
