// DAC, regulator and ring as one behavioural oscillator

`timescale 1ps / 1fs

module sadring_dco_model (
    input  logic [7:0] d,
    input  logic [7:0] b,
    input  logic       run,
    input  real        start_delay,
    input  real        base_ghz,
    input  real        band_ratio,
    input  real        code_ppm,
    input  real        drift,
    output logic       clock
);

    // DAC and regulator settling
    localparam real SETTLE_PS = 1500.0;

    logic [7:0] d_late;
    int         band;
    real        frequency_ghz;
    real        period_ps;

    initial begin
        clock  = 1'b0;
        d_late = 8'd128;
    end

    always @(d) d_late <= #(SETTLE_PS) d;

    always_comb begin
        band = -1;
        for (int k = 0; k < 8; k++) if (b[k]) band = k;
    end

    always begin
        if (!run || band < 0) begin
            clock = 1'b0;
            wait (run && band >= 0);
            #(start_delay);
        end
        frequency_ghz = base_ghz * $pow(band_ratio, real'(band))
                      * $pow(1.0 + code_ppm * 1.0e-6, real'(int'(d_late)) - 128.0) * (1.0 + drift);
        period_ps = 1000.0 / frequency_ghz;
        clock = 1'b1;
        #(period_ps / 2.0);
        clock = 1'b0;
        #(period_ps / 2.0);
    end

endmodule
