// Resistor-string DAC: code to VREF, settling with one time constant

`timescale 1ps / 1fs

module sadring_model_dac #(
    parameter real STEP_PS = 20.0
) (
    input  logic       tick,
    input  logic [7:0] d,
    input  real        vrefl,
    input  real        vrefh,
    output real        vref
);

    `include "sadring_params.svh"

    localparam real DECAY = $exp(-STEP_PS / (dac_tau_ns * 1000.0));

    real  target;
    logic started = 1'b0;

    always @(tick) begin
        target = vrefl + (vrefh - vrefl) * real'(d) / 256.0;
        if (!started) vref = target;
        else vref = target + (vref - target) * DECAY;
        started = 1'b1;
    end

endmodule
