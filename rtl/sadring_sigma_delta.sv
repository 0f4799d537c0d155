// First-order sigma-delta from the 8.4 code to the 8-bit DAC code

module sadring_sigma_delta (
    input  logic        clock,
    input  logic        rst_n,
    input  logic [11:0] code,
    output logic [7:0]  dac
);

    logic [3:0] residue;
    logic [4:0] sum;
    logic [7:0] whole;

    assign whole = code[11:4];
    assign sum   = {1'b0, residue} + {1'b0, code[3:0]};

    // The carry is added without a register so the DAC follows the code in
    // the same cycle; a register here adds a cycle of loop latency.
    assign dac = sum[4] && whole != 8'hFF ? whole + 8'd1 : whole;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) residue <= '0;
        else residue <= sum[3:0];
    end

endmodule
