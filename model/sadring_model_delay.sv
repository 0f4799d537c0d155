// Delay line whose delay is sampled at each input edge

`timescale 1ps / 1fs

module sadring_model_delay (
    input  logic in,
    input  real  delay_ps,
    output logic out
);

    // One queued edge for each input edge, because Verilator's intra-assignment
    // delays with a run-time value land at the wrong time.
    real  due [$];
    logic level [$];
    event queued;

    initial out = 1'b0;

    always @(in) begin
        due.push_back($realtime + delay_ps);
        level.push_back(in);
        ->queued;
    end

    always begin
        if (due.size() == 0) @(queued);
        if (due[0] > $realtime) #(due[0] - $realtime);
        out = level[0];
        void'(due.pop_front());
        void'(level.pop_front());
    end

endmodule
