// Serial restoring divider, one quotient bit a clock

module sadring_divider #(
    parameter int WIDTH = 24
) (
    input  logic             clock,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic [WIDTH-1:0] quotient,
    output logic             busy,
    output logic             done
);

    localparam int COUNT_BITS = $clog2(WIDTH + 1);

    logic [WIDTH-1:0]      remainder;
    logic [WIDTH-1:0]      shifted;
    logic [WIDTH-1:0]      denominator;
    logic [COUNT_BITS-1:0] bits_left;
    logic [WIDTH:0]        trial;

    assign trial = {remainder, shifted[WIDTH-1]} - {1'b0, denominator};

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            remainder   <= '0;
            shifted     <= '0;
            denominator <= '0;
            quotient    <= '0;
            bits_left   <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder   <= '0;
                shifted     <= dividend;
                denominator <= divisor;
                quotient    <= '0;
                bits_left   <= COUNT_BITS'(WIDTH);
                busy        <= 1'b1;
            end else if (busy) begin
                shifted <= shifted << 1;
                if (!trial[WIDTH]) begin
                    remainder <= trial[WIDTH-1:0];
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= {remainder[WIDTH-2:0], shifted[WIDTH-1]};
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end
                bits_left <= bits_left - 1'b1;
                if (bits_left == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
