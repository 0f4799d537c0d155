// Three-state PFD and start-stop TDC, 56 steps, mid-rise

`timescale 1ps / 1fs

module sadring_pfd_model (
    input  real         step_ps,
    input  logic        ref_clock,
    input  logic        fb,
    input  logic        run,
    output logic        up,
    output logic        dn,
    output logic        upd,
    output logic [55:0] q,
    output logic        sgn,
    output real         phase_ps,
    output int          pairs
);

    real ref_time;
    real fb_time;

    initial begin
        up       = 1'b0;
        dn       = 1'b0;
        upd      = 1'b0;
        q        = '0;
        sgn      = 1'b0;
        phase_ps = 0.0;
        pairs    = 0;
    end

    task automatic finish_pair(input real lag_ps);
        int   steps;
        real  size;
        size  = lag_ps < 0.0 ? -lag_ps : lag_ps;
        steps = int'($floor(size / step_ps));
        if (steps > 56) steps = 56;
        up       = 1'b0;
        dn       = 1'b0;
        phase_ps = lag_ps;
        pairs    = pairs + 1;
        q       <= #30 (steps == 0) ? 56'd0 : (56'hFF_FFFF_FFFF_FFFF >> (56 - steps));
        upd     <= #40 1'b1;
        upd     <= #140 1'b0;
    endtask

    // a pair left open when the loop stops is dropped
    always @(negedge run) begin
        up = 1'b0;
        dn = 1'b0;
    end

    always @(posedge ref_clock) begin
        if (run) begin
            sgn <= #20 fb;
            if (dn) finish_pair(fb_time - $realtime);
            else if (!up) begin
                up       = 1'b1;
                ref_time = $realtime;
            end
        end
    end

    always @(posedge fb) begin
        if (run) begin
            if (up) finish_pair($realtime - ref_time);
            else if (!dn) begin
                dn      = 1'b1;
                fb_time = $realtime;
            end
        end
    end

endmodule
