// Three-state PFD and start-stop TDC as the logic reads them: the first edge
// starts, the second stops, and Q, SGN and UPD follow the stop after the PFD's
// delay. e = t(FB) - t(REF) is quantized by the fitted zero bin and step.

`timescale 1ps / 1fs

module sadring_model_tdc (
    input  logic        ref_clock,
    input  logic        fb,
    input  logic        enable,
    input  real         vdd,
    input  real         step_scale,
    output logic        up,
    output logic        dn,
    output logic        upd,
    output logic [55:0] q,
    output logic        sgn,
    output real         error_ps,
    output real         ref_time_ps,
    output int          pairs
);

    `include "sadring_params.svh"

    localparam logic [55:0] ALL_ONES = '1;

    real  ref_time;
    real  fb_time;
    int   count_next;
    logic sgn_next;
    event stopped;

    initial begin
        up          = 1'b0;
        dn          = 1'b0;
        upd         = 1'b0;
        q           = '0;
        sgn         = 1'b0;
        error_ps    = 0.0;
        ref_time_ps = 0.0;
        pairs       = 0;
    end

    function automatic int taps_for(input real e);
        real beyond;
        int  count;
        if (e > 0.0) beyond = e - tdc_zero_pos_ps * step_scale;
        else beyond = -e + tdc_zero_neg_ps * step_scale;
        if (beyond <= 0.0) return 0;
        count = int'($floor(beyond / (tdc_step_ps * step_scale))) + 1;
        return count > tdc_taps ? tdc_taps : count;
    endfunction

    task automatic stop(input real reference, input real feedback);
        up          = 1'b0;
        dn          = 1'b0;
        error_ps    = feedback - reference;
        ref_time_ps = reference;
        pairs       = pairs + 1;
        count_next  = taps_for(error_ps);
        sgn_next    = !(error_ps > tdc_sign_offset_ps);
        ->stopped;
    endtask

    // an open pair is dropped when the loop stops
    always @(negedge enable) begin
        up = 1'b0;
        dn = 1'b0;
    end

    always @(posedge ref_clock) begin
        if (enable) begin
            if (dn) stop($realtime, fb_time);
            else if (!up) begin
                up       = 1'b1;
                ref_time = $realtime;
            end
        end
    end

    always @(posedge fb) begin
        if (enable) begin
            if (up) stop(ref_time, $realtime);
            else if (!dn) begin
                dn      = 1'b1;
                fb_time = $realtime;
            end
        end
    end

    // samplers settle and UPD fires after the PFD's delay; pairs are at least a
    // divided period apart, far longer than that delay
    always begin
        @(stopped);
        #(pfd_delay_ps + pfd_kvdd_ps_per_mv * 1000.0 * (vdd - vdd_v));
        q   = count_next == 0 ? '0 : ALL_ONES >> (56 - count_next);
        sgn = sgn_next;
        upd = 1'b1;
        #(100.0);
        upd = 1'b0;
    end

endmodule
