// TDC thermometer decode into a signed half-step reading

module sadring_tdc_decode (
    input  logic [55:0]       q,
    input  logic              sgn,
    output logic [5:0]        count,
    output logic              valid,
    output logic              saturated,
    output logic signed [7:0] x2
);

    logic [56:0] q_plus_one;
    logic [7:0]  magnitude;

    // popcount
    always_comb begin
        count = '0;
        for (int k = 0; k < 56; k++) count = count + {5'd0, q[k]};
    end

    // ones from Q0 up and nothing above them
    assign q_plus_one = {1'b0, q} + 57'd1;
    assign valid      = (({1'b0, q} & q_plus_one) == '0);
    assign saturated  = (count == 6'd56);

    // SGN = 1 when FB leads, so the reading is negative and the code goes down
    assign magnitude = {1'b0, count, 1'b1};
    assign x2        = sgn ? -$signed(magnitude) : $signed(magnitude);

endmodule
