// Lock flag with hysteresis over the TDC readings

module sadring_lock_detect (
    input  logic       clock,
    input  logic       rst_n,
    input  logic       active,
    input  logic       clear,
    input  logic       update,
    input  logic       usable,
    input  logic [5:0] count,
    input  logic [3:0] window,
    input  logic [4:0] run_length,
    input  logic [5:0] gross,
    output logic       lock
);

    logic [4:0] inside_run;
    logic [4:0] outside_run;
    logic [5:0] inside_next;
    logic [5:0] outside_next;
    logic       in_window;

    // The runs stop at 31, so the next counts are one bit wider. In 5 bits 31 + 1 wraps
    // to 0, and a flag dropped by a gross reading inside the window would never rise again.
    assign inside_next  = {1'b0, inside_run} + 6'd1;
    assign outside_next = {1'b0, outside_run} + 6'd1;
    assign in_window    = usable && count <= {2'b00, window};

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            lock        <= 1'b0;
            inside_run  <= '0;
            outside_run <= '0;
        end else if (!active || clear) begin
            lock        <= 1'b0;
            inside_run  <= '0;
            outside_run <= '0;
        end else if (update) begin
            if (in_window) begin
                outside_run <= '0;
                if (inside_run != 5'd31) inside_run <= inside_run + 1'b1;
                if (inside_next >= {1'b0, run_length}) lock <= 1'b1;
            end else begin
                inside_run <= '0;
                if (outside_run != 5'd31) outside_run <= outside_run + 1'b1;
                if (outside_next >= {1'b0, run_length}) lock <= 1'b0;
            end
            // a gross error drops the flag at once, so it never stands over a phase step
            if (usable && count >= gross) lock <= 1'b0;
        end
    end

endmodule
