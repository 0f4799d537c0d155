// Two-flop synchronizer into the CKL domain

module sadring_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clock,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] async_in,
    output logic [WIDTH-1:0] sync_out
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            first    <= '0;
            sync_out <= '0;
        end else begin
            first    <= async_in;
            sync_out <= first;
        end
    end

endmodule
