// Ring oscillator: f(VREG) per band from the fitted grid, times the direct VDD term

`timescale 1ps / 1fs

module sadring_model_dco (
    input  logic [7:0] b,
    input  logic       enable,
    input  real        start_delay_ps,
    input  real        vreg,
    input  real        vdd,
    input  real        scale,
    input  real        gain,
    output logic       out,
    output logic       running,
    output real        frequency_ghz
);

    `include "sadring_params.svh"

    `include "sadring_dco_law.svh"

    // a gain other than 1 scales ln f about the grid's middle point
    function automatic real ring_ghz(input int band, input real v);
        if (gain == 1.0) return scale * grid_ghz(band, v);
        return scale * dco_f_ghz[band][MIDDLE] * $exp(gain * $ln(grid_ghz(band, v) / dco_f_ghz[band][MIDDLE]));
    endfunction

    int band;

    always_comb begin
        band = 0;
        for (int k = 0; k < 8; k++) if (b[k]) band = k;
    end

    initial begin
        out     = 1'b0;
        running = 1'b0;
    end

    // the period is taken afresh every half period
    always begin
        if (!enable) begin
            out     = 1'b0;
            running = 1'b0;
            wait (enable);
            #(start_delay_ps);
            running = 1'b1;
        end
        out = !out;
        frequency_ghz = ring_ghz(band, vreg) * (1.0 + dco_kvdd_ppm_per_mv * 1.0e-3 * (vdd - vdd_v));
        #(500.0 / frequency_ghz);
    end

endmodule
