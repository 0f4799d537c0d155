// Resistor-string DAC: code to VREF, settling with one time constant

`timescale 1ps / 1fs

module sadring_model_dac #(
    parameter real STEP_PS = 20.0
) (
    input  logic       tick,
    input  logic       hold,
    input  logic [7:0] d,
    input  real        vrefl,
    input  real        vrefh,
    output real        vref
);

    `include "sadring_params.svh"

    localparam real DECAY = $exp(-STEP_PS / (dac_tau_ns * 1000.0));

    real target;

    // VREF takes its new value after every block on the same tick has read the old one
    always @(tick) begin
        target = vrefl + (vrefh - vrefl) * real'(d) / 256.0;
        // settled while held, so the run starts with the DAC ready
        if (hold) vref <= target;
        else vref <= target + (vref - target) * DECAY;
    end

endmodule
