// Testbench of sadring_model_div alone, driven from a stimulus file of edges

`timescale 1ps / 1fs

module sadring_div_check;

    `include "sadring_params.svh"

    localparam int CK    = 0;
    localparam int REF   = 1;
    localparam int SYNC  = 2;
    localparam int FINAL = 3;

    logic       ck = 1'b0;
    logic       ref_clock = 1'b0;
    logic       sync = 1'b0;
    logic       enable = 1'b0;
    logic [2:0] p = '0;
    real        vdd;
    logic       fb;

    sadring_model_div divider (
        .ck       (ck),
        .ref_clock(ref_clock),
        .sync     (sync),
        .p        (p),
        .enable   (enable),
        .vdd      (vdd),
        .fb       (fb)
    );

    always @(posedge fb) $display("fb %.4f", $realtime);

    initial begin
        string path;
        int    ratio;
        int    file;
        real   at;
        int    signal;
        int    level;
        bit    ended;

        vdd = vdd_v;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus= file");
        if (!$value$plusargs("ratio=%d", ratio)) $fatal(1, "no +ratio=");
        p = 3'(ratio - 3);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        enable = 1'b1;

        // one edge a line: time in ps, signal, level
        ended = 1'b0;
        while (!ended && $fscanf(file, "%f %d %d", at, signal, level) == 3) begin
            if (at > $realtime) #(at - $realtime);
            case (signal)
                CK:      ck = level[0];
                REF:     ref_clock = level[0];
                SYNC:    sync = level[0];
                FINAL:   ended = 1'b1;
                default: $fatal(1, "unknown signal %0d at %.4f ps", signal, at);
            endcase
        end
        if (!ended) $fatal(1, "the stimulus ends without its final line");
        $display("end %.4f", $realtime);
        $finish;
    end

endmodule
