// Harness: one experiment chosen by plusargs; a line a cycle for model/run.py, a summary at the end

`timescale 1ps / 1fs

module sadring_model_bench;

    logic        rst_n   = 1'b1;
    logic        run     = 1'b0;
    longint      seed    = 1;
    real         ref_advance_ps       = 0.0;
    real         modulation_ps        = 0.0;
    real         modulation_mhz       = 0.0;
    real         modulation_origin_ps = 0.0;
    real         jitter_rms_ps        = 0.0;
    real         ripple_mv            = 0.0;
    real         ripple_mhz           = 0.0;
    real         ripple_origin_ps     = 0.0;
    real         droop_start_ps       = -1.0;
    real         ring_delay_ps        = 0.0;
    logic        shifter_centred      = 1'b0;
    real         ring_scale           = 1.0;
    real         ring_gain            = 1.0;
    real         step_scale           = 1.0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic [31:0] prdata;
    logic        ref_clock;
    logic        ckl;
    logic        ckout;
    logic        lock;
    logic [2:0]  state;
    real         error_ps;
    real         ref_time_ps;
    real         ref_offset_ps;
    int          pairs;
    real         vdd;
    real         vreg;

    sadring_model_loop #(
        `include "sadring_presets.svh"
    ) loop (.*);

    // settings
    string mode;
    int    ratio;
    int    cycles;
    int    stop_held;
    int    after_lock;
    int    stimulus_at;
    int    edges_after;
    int    stimulus_cycles;
    real   advance;
    real   modulation;
    real   modulation_frequency;
    real   ripple;
    real   ripple_frequency;
    int    droop;
    int    snapshots;
    int    analog;
    int    weights;
    int    hold_weight;
    logic [31:0] gain_word;

    int  cycle = -1;
    int  stimulus_cycle = -1;
    int  lock_seen = -1;
    int  held = 0;
    real stimulus_time;

    task automatic clock_edges(input int count);
        repeat (count) @(posedge ckl);
        #1;
    endtask

    task automatic write_register(input logic [7:0] address, input logic [31:0] value);
        psel   = 1'b1;
        pwrite = 1'b1;
        paddr  = address;
        pwdata = value;
        clock_edges(1);
        penable = 1'b1;
        @(posedge ckl);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    // one line a cycle, just after the logic's edge: cycle, REF edge and error
    // of the last pair, pairs, flag, state
    always @(posedge ckl) begin
        #2;
        if (cycle >= 0) begin
            $display("c %0d %.4f %.4f %0d %0d %0d", cycle, ref_time_ps, error_ps, pairs, lock, state);
            if (snapshots != 0)
                $display("s %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, loop.core.acquisition.band,
                         loop.core.acquisition.stored, loop.core.acquisition.integral,
                         loop.core.acquisition.period_steps, loop.core.acquisition.dco_gain,
                         loop.core.acquisition.zero_weight, loop.core.kp, loop.core.ki, loop.core.kq0);
            if (weights != 0)
                $display("w %0d %0d", cycle, loop.core.acquisition.zero_weight_fine);
            if (analog != 0)
                $display("a %0d %.6f %.6f %.6f %.4f %0d", cycle, vdd, loop.vref, vreg, loop.frequency_ghz, loop.d);
            if (lock && lock_seen < 0) lock_seen = cycle;
            held = lock ? held + 1 : 0;
            cycle = cycle + 1;
        end
    end

    always @(posedge ckout) begin
        if (stimulus_cycle >= 0 && cycle >= stimulus_cycle + edges_after) $display("k %.4f", $realtime);
    end

    // the stimulus starts at the next REF rise
    task automatic apply_stimulus();
        stimulus_cycle = cycle;
        stimulus_time  = $realtime + 999.0;
        ref_advance_ps = advance;
        if (modulation != 0.0) begin
            modulation_mhz       = modulation_frequency;
            modulation_origin_ps = stimulus_time;
            modulation_ps        = modulation;
        end
        if (ripple != 0.0) begin
            ripple_mhz       = ripple_frequency;
            ripple_origin_ps = stimulus_time;
            ripple_mv        = ripple;
        end
        if (droop != 0) droop_start_ps = stimulus_time;
        $display("stimulus %0d %.4f", stimulus_cycle, stimulus_time);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "cold";
        if (!$value$plusargs("ratio=%d", ratio)) ratio = 8;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 400;
        if (!$value$plusargs("stop_held=%d", stop_held)) stop_held = 0;
        if (!$value$plusargs("after_lock=%d", after_lock)) after_lock = -1;
        if (!$value$plusargs("stimulus_at=%d", stimulus_at)) stimulus_at = -1;
        if (!$value$plusargs("edges_after=%d", edges_after)) edges_after = 1 << 30;
        if (!$value$plusargs("stimulus_cycles=%d", stimulus_cycles)) stimulus_cycles = 1 << 30;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("ring_delay=%f", ring_delay_ps)) ring_delay_ps = 0.0;
        if (!$value$plusargs("jitter=%f", jitter_rms_ps)) jitter_rms_ps = 0.0;
        if (!$value$plusargs("advance=%f", advance)) advance = 0.0;
        if (!$value$plusargs("modulation=%f", modulation)) modulation = 0.0;
        if (!$value$plusargs("modulation_mhz=%f", modulation_frequency)) modulation_frequency = 0.0;
        if (!$value$plusargs("ripple=%f", ripple)) ripple = 0.0;
        if (!$value$plusargs("ripple_mhz=%f", ripple_frequency)) ripple_frequency = 0.0;
        droop     = $test$plusargs("droop") ? 1 : 0;
        snapshots = $test$plusargs("snapshots") ? 1 : 0;
        analog    = $test$plusargs("analog") ? 1 : 0;
        weights   = $test$plusargs("weights") ? 1 : 0;
        hold_weight = $test$plusargs("hold_weight") ? 1 : 0;
        if (!$value$plusargs("gain_word=%h", gain_word)) gain_word = '0;
        shifter_centred = mode == "preset";

        // reset needs a falling edge, since two-state signals start low
        #1;
        rst_n = 1'b0;
        #9;
        run = 1'b1;
        #490;
        rst_n = 1'b1;

        if (mode == "cold") begin
            clock_edges(2);
            if (gain_word != 0) write_register(8'h0C, gain_word);
            // the enabling write lands on cycle 0
            write_register(8'h00, 32'(ratio << 4) | 32'h1);
            cycle = 0;
        end else begin
            cycle = 0;
        end

        // a lock-time run may end once the flag has been up for stop_held cycles
        while (cycle < cycles && !(stimulus_cycle >= 0 && cycle >= stimulus_cycle + stimulus_cycles)
               && !(stop_held > 0 && held >= stop_held)) begin
            @(posedge ckl);
            #1;
            if (stimulus_cycle < 0 && ((stimulus_at >= 0 && cycle >= stimulus_at)
                || (after_lock >= 0 && lock_seen >= 0 && cycle >= lock_seen + after_lock))) begin
                // the zero-bin weight is held from here, as adapted in jitter alone
                if (hold_weight != 0) write_register(8'h00, 32'(ratio << 4) | 32'h9);
                apply_stimulus();
            end
        end
        $display("first_lock_cycle = %0d", lock_seen);
        $display("stimulus_cycle = %0d", stimulus_cycle);
        $display("end %0d", cycle);
        $finish;
    end

endmodule
