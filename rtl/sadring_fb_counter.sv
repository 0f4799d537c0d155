// Edge counter in the FB domain, Gray coded for the crossing to CKL

module sadring_fb_counter (
    input  logic       fb,
    input  logic       rst_n,
    output logic [3:0] gray
);

    logic [3:0] count;
    logic [3:0] count_next;

    assign count_next = count + 4'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
