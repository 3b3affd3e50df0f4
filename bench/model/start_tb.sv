// -----------------------------------------------------------------------------
// start_tb.sv: loop model from the transistor deck's start
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module start_tb;

    logic        clk_ref, rst_n, standby, reg_write;
    logic [3:0]  reg_address;
    logic [15:0] reg_write_data, reg_read_data;
    real         release_delay;
    logic        fb, locked, out_en, cal_fail, ref_lost;
    logic [3:0]  band;
    logic [30:0] therm;
    logic [2:0]  pump;
    real         vctrl, frequency;
    int          errors;

    loop_model dut (.*);

    // -------------------------------------------------------------------------
    // Start, reference and bring-up write
    // -------------------------------------------------------------------------
    // The transistor deck starts with the bias running and vctrl preset by
    // .ic, so the bias model is held ready and the loop capacitor is set
    // 1 fs in, after its own initial value. As in the co-simulation wrapper,
    // the bring-up register is written from reset to the first reference
    // edge, with the start skipped. A phase step and a start in Locked are
    // optional.

    int  band_preset, legs_preset, pump_preset, fref_mhz, step_edge, start_locked, edges;
    real vctrl_start, first_edge_ps, release_ps, reset_ps, stop_ns, period_ps, step_ps;

    initial force dut.bias_ready = 1'b1;

    initial begin
        // every setting comes from the bench, which has the transistor run
        if (!($value$plusargs("band=%d", band_preset) && $value$plusargs("legs=%d", legs_preset)
              && $value$plusargs("pump=%d", pump_preset) && $value$plusargs("fref=%d", fref_mhz)
              && $value$plusargs("vctrl=%f", vctrl_start)
              && $value$plusargs("first_edge_ps=%f", first_edge_ps)
              && $value$plusargs("release_ps=%f", release_ps)
              && $value$plusargs("reset_ps=%f", reset_ps)
              && $value$plusargs("stop_ns=%f", stop_ns)))
            $fatal(1, "start_tb: a setting is missing");
        // a phase step moves every reference edge from step_edge on
        if (!$value$plusargs("step_edge=%d", step_edge))
            step_edge = 0;
        if (!$value$plusargs("step_ps=%f", step_ps))
            step_ps = 0.0;
        if (!$value$plusargs("locked=%d", start_locked))
            start_locked = 0;
        period_ps = 1e6 / fref_mhz;
        release_delay = release_ps * 1e-12;

        clk_ref = 1'b0;
        standby = 1'b0;
        rst_n = 1'b0;
        reg_address = 4'h7;
        reg_write_data = {1'b1, 1'b1, 2'b00, 3'(pump_preset), 5'(legs_preset), 4'(band_preset)};
        reg_write = 1'b1;
        #0.001;
        dut.filter.vctrl = vctrl_start;

        fork
            begin
                #(first_edge_ps - 0.001);
                edges = 0;
                forever begin
                    clk_ref = 1'b1;
                    edges++;
                    #(0.5 * period_ps);
                    clk_ref = 1'b0;
                    #(0.5 * period_ps - (edges == step_edge ? step_ps : 0.0));
                end
            end
            begin
                #(reset_ps - 0.001);
                rst_n = 1'b1;
                @(posedge clk_ref);
                reg_write <= 1'b0;
            end
            begin
                #(stop_ns * 1e3 - 0.001);
                $display("result codes band %0d legs %0d pump %0d vctrl %.5f", band,
                         leg_count(therm), pump, vctrl);
                $display("result errors %0d", errors);
                $finish;
            end
        join
    end

    // -------------------------------------------------------------------------
    // Start in Locked
    // -------------------------------------------------------------------------
    // As in the co-simulation wrapper: lock seen and park low from time zero,
    // and after the bring-up edge the pumps enabled, a full lock count, a
    // hold-off just begun and the legs at the codes. The model has no
    // operating point, so its pumps start after the codes load, which keeps
    // its tracking checks from reading the load as a step.

    initial begin
        #0.001;
        if (start_locked != 0) begin
            dut.lock_after_start = 1'b1;
            force dut.controller.sequence_control.park = 1'b0;
            force dut.controller.lock.lock_seen = 1'b1;

            @(posedge clk_ref);
            #1;
            force dut.controller.pump_allow = 1'b1;
            force dut.controller.reference_loss.pump_on = 1'b1;
            force dut.controller.reference_loss.blocked = 1'b0;
            force dut.controller.lock.inside_count = 5'd31;
            force dut.controller.lock.locked = 1'b1;
            force dut.controller.track.holding = 1'b1;
            force dut.controller.track.elapsed = '0;
            // the legs start at the codes, as the tail's ramp filter does in
            // the transistor deck's operating point
            dut.oscillator.legs_effective = legs_preset;
            #1;
            release dut.controller.sequence_control.park;
            release dut.controller.lock.lock_seen;
            release dut.controller.lock.inside_count;
            release dut.controller.lock.locked;
            release dut.controller.track.holding;
            release dut.controller.track.elapsed;

            @(posedge fb);
            #1;
            release dut.controller.pump_allow;
            release dut.controller.reference_loss.pump_on;
            release dut.controller.reference_loss.blocked;
        end
    end

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------

    function automatic int leg_count(input logic [30:0] code);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 31; bit_index++)
            count += code[bit_index];
        return count;
    endfunction

    always @(posedge clk_ref) $display("result edge ref %.4f", $realtime);
    always @(posedge fb) $display("result edge fb %.4f", $realtime);
    always @(negedge dut.pfd_rst) $display("result release %.4f", $realtime);
    always @(therm) $display("result legs %0d %.4f", leg_count(therm), $realtime);
    always @(posedge locked) $display("result locked %.4f", $realtime);
    always @(negedge locked) $display("result unlocked %.4f", $realtime);
    always @(posedge dut.ramp) $display("result ramp %.4f", $realtime);

    // State of each cycle
    // vctrl a quarter period before the next reference edge, as the
    // transistor records are read, and the proportional charge since the
    // last such line (C, positive while current is drawn out of iprop)
    real prop_charge, pull_held, pull_since;

    initial begin
        prop_charge = 0.0;
        pull_held = 0.0;
        pull_since = 0.0;
    end

    always @(dut.pull) begin
        prop_charge += pull_held * ($realtime - pull_since) * 1e-12;
        pull_held = dut.pull;
        pull_since = $realtime;
    end

    always @(posedge clk_ref) begin
        #(0.75 * period_ps);
        prop_charge += pull_held * ($realtime - pull_since) * 1e-12;
        pull_since = $realtime;
        $display("result state %.4f %.7f %.6e", $realtime, vctrl, prop_charge);
        prop_charge = 0.0;
    end

endmodule
