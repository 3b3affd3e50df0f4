// -----------------------------------------------------------------------------
// loop_tb.sv: cold lock, relocks, phase step and temperature sweep
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module loop_tb;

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

    localparam real HOLDOFF_LOCKED = 6000e-9;

    loop_model #(
        .HOLDOFF_LOCKED (HOLDOFF_LOCKED)
    ) dut (.*);

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------
    // shift_ps delays every edge from the next one on, which is a reference
    // phase step.

    int  fref_mhz;
    real period_ps, shift_ps;

    initial begin
        if (!$value$plusargs("fref=%d", fref_mhz))
            fref_mhz = 400;
        period_ps = 1e6 / fref_mhz;
        shift_ps = 0.0;
        clk_ref = 1'b0;
        #(0.3 * period_ps);
        forever begin
            clk_ref = 1'b1;
            #(0.5 * period_ps);
            clk_ref = 1'b0;
            #(0.5 * period_ps + shift_ps);
            shift_ps = 0.0;
        end
    end

    // -------------------------------------------------------------------------
    // Register port
    // -------------------------------------------------------------------------

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        reg_address = address;
        reg_write_data = data;
        reg_write = 1'b1;
        @(negedge clk_ref);
        reg_write = 1'b0;
    endtask

    function automatic int leg_count(input logic [30:0] code);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 31; bit_index++)
            count += code[bit_index];
        return count;
    endfunction

    task automatic report_codes(input string label);
        $display("result %s band %0d legs %0d pump %0d vctrl %.5f cal_fail %0d frequency %.6e",
                 label, band, leg_count(therm), pump, vctrl, cal_fail, frequency);
    endtask

    // Wait for Locked for at most limit_ns of simulated time
    task automatic wait_locked(input real limit_ns, output real waited_ns);
        real start;
        start = $realtime;
        fork
            wait (locked);
            #(limit_ns * 1e3);
        join_any
        disable fork;
        waited_ns = locked ? ($realtime - start) * 1e-3 : -1.0;
    endtask

    // -------------------------------------------------------------------------
    // Edge record
    // -------------------------------------------------------------------------
    // While recording is set, every rising reference and feedback edge is
    // printed in ps, and the bench pairs them.

    logic recording;
    initial recording = 1'b0;
    always @(posedge clk_ref) if (recording) $display("result edge ref %.4f", $realtime);
    always @(posedge fb) if (recording) $display("result edge fb %.4f", $realtime);

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------

    string scenario;
    real   lock_ns, release_time, sweep_from;

    // Codes and time at the first entry into tracking after reset
    initial begin
        @(posedge rst_n);
        @(posedge dut.controller.track_run);
        #1;
        $display("result track band %0d legs %0d pump %0d vctrl %.5f cal_fail %0d time_ns %.3f",
                 band, leg_count(therm), pump, vctrl, cal_fail, ($realtime - release_time) * 1e-3);
    end

    initial begin
        if (!$value$plusargs("scenario=%s", scenario))
            scenario = "cold";
        rst_n = 1'b0;
        standby = 1'b0;
        reg_write = 1'b0;
        reg_address = '0;
        reg_write_data = '0;
        release_delay = 0.0;
        if (scenario == "sweep") begin
            if ($value$plusargs("sweep_from=%f", sweep_from))
                dut.temperature = sweep_from;
            else
                sweep_from = dut.temperature;
        end

        // cold start
        #(20e3);
        rst_n = 1'b1;
        release_time = $realtime;
        write_register(4'h3, 16'(fref_mhz));
        wait_locked(40e3, lock_ns);
        if (lock_ns >= 0.0)
            lock_ns = ($realtime - release_time) * 1e-3;
        $display("result first_lock_ns %.3f", lock_ns);
        report_codes("lock");

        if (scenario == "cold" && lock_ns >= 0.0)
            cold_watch();
        else if (scenario == "cold")
            $display("result cold_lock_ns -1.000 drops 0 watch_ns %.3f",
                     ($realtime - release_time) * 1e-3);
        if (scenario == "relock" && lock_ns >= 0.0)
            relock();
        if (scenario == "relock_near" && lock_ns >= 0.0)
            relock_near();
        if (scenario == "step" && lock_ns >= 0.0)
            phase_step();
        if (scenario == "sweep" && lock_ns >= 0.0)
            temperature_sweep();
        $display("result errors %0d", errors);
        $finish;
    end

    // -------------------------------------------------------------------------
    // Locked watch
    // -------------------------------------------------------------------------
    // While lock_watching is set, the drops of Locked are counted and its last
    // rise is kept, so that a lock is timed to a Locked that holds.

    int   lock_drops;
    real  last_rise;
    logic lock_watching;

    initial lock_watching = 1'b0;
    always @(negedge locked) if (lock_watching) lock_drops++;
    always @(posedge locked) if (lock_watching) last_rise = $realtime;

    task automatic start_watch();
        lock_drops = 0;
        last_rise = $realtime;
        lock_watching = locked;
    endtask

    // -------------------------------------------------------------------------
    // Cold lock that holds
    // -------------------------------------------------------------------------
    // From the first Locked the run goes on for 4 us and until tracking has
    // settled, and at least for a locked hold-off and three ramp time
    // constants, so that the ramp rise and the first ramped leg after it are
    // watched. The cold lock is the last rise of Locked, and a run that ends
    // unlocked gives -1.

    task automatic cold_watch();
        real watch_end, held_ns;
        start_watch();
        watch_end = $realtime + (HOLDOFF_LOCKED + 3.0 * model_params::RAMP_TAU) * 1e12;
        #(4e6);
        wait_tracking(30.0);
        report_codes("settled");
        if ($realtime < watch_end)
            #(watch_end - $realtime);
        lock_watching = 1'b0;
        held_ns = locked ? (last_rise - release_time) * 1e-3 : -1.0;
        $display("result cold_lock_ns %.3f drops %0d watch_ns %.3f", held_ns, lock_drops,
                 ($realtime - release_time) * 1e-3);
    endtask

    // The thermometer has settled once no hold-off runs and both comparators
    // have been quiet for 256 reference cycles. A leg that is still to come
    // after the 6 us locked hold-off would otherwise be read as the loop's
    // settled codes or fall into the phase step.
    task automatic wait_tracking(input real limit_us);
        int  quiet;
        real start;
        quiet = 0;
        start = $realtime;
        while (quiet < 256 && $realtime - start < limit_us * 1e6) begin
            @(posedge clk_ref);
            quiet = (dut.controller.track.holding || dut.above || dut.below) ? 0 : quiet + 1;
        end
    endtask

    // Standby is entered and left a quarter period after a reference edge.
    // The exit delays the first feedback edge by k/phases of a reference
    // period and times the relock from the exit to the first Locked, or
    // gives -1.
    task automatic standby_edge();
        @(posedge clk_ref);
        #(0.25 * period_ps);
    endtask

    task automatic leave_standby(input int k, input int phases, output real exit_time,
                                 output real relock_ns);
        release_delay = k * period_ps * 1e-12 / phases;
        standby_edge();
        standby = 1'b0;
        exit_time = $realtime;
        wait_locked(5e3, relock_ns);
        if (relock_ns >= 0.0)
            relock_ns = ($realtime - exit_time) * 1e-3;
    endtask

    // Standby of hold_us, exit with the first feedback edge delayed by k/8
    // of a reference period, so that it meets the reference at eight phases.
    task automatic relock();
        real hold_us, relock_ns, exit_time;
        int  phases;
        if (!$value$plusargs("hold_us=%f", hold_us))
            hold_us = 1000.0;
        if (!$value$plusargs("phases=%d", phases))
            phases = 8;
        #(6e6);
        for (int k = 0; k < phases; k++) begin
            standby_edge();
            standby = 1'b1;
            #(1e6);
            dut.filter.hold_for(hold_us * 1e-6 - 1e-6);
            $display("result standby %0d vctrl %.5f", k, vctrl);
            leave_standby(k, phases, exit_time, relock_ns);
            $display("result relock_ns %0d %.3f", k, relock_ns);
            report_codes("relock");
            #(2e6);
        end
    endtask

    // -------------------------------------------------------------------------
    // Relock with vctrl near a threshold
    // -------------------------------------------------------------------------
    // A slow shift of the ring's frequency moves the lock point until vctrl
    // settles at share × VDD, at the codes of the cold lock. Each of the
    // phases cycles then enters standby from there for hold_ns and exits
    // with the first feedback edge delayed by k/phases of a reference period.
    // Before every standby the thermometer settles and the lock point is set
    // again, so that a leg taken in one relock does not move the start of
    // the next.

    localparam real SHIFT_STEP_NS   = 10.0;
    localparam real SHIFT_RAMP_NS   = 2000.0;
    localparam real SHIFT_SETTLE_NS = 2000.0;
    localparam real HOLD_TOLERANCE  = 0.5e-3;
    localparam int  HOLD_PASSES     = 6;
    localparam int  MEAN_CYCLES     = 64;

    // Ring frequency at the present codes and vctrl v, without the pumps,
    // the ramp rise, the drift or the shift
    function automatic real ring_at(input real v);
        return dut.oscillator.ring_frequency(
            dut.oscillator.tail_current(leg_count(therm), v, 0.0, 0.0));
    endfunction

    task automatic mean_vctrl(output real mean);
        mean = 0.0;
        repeat (MEAN_CYCLES) begin
            @(posedge clk_ref);
            mean += vctrl / MEAN_CYCLES;
        end
    endtask

    task automatic ramp_shift(input real target);
        real start;
        int  steps;
        start = dut.shift;
        steps = $rtoi(SHIFT_RAMP_NS / SHIFT_STEP_NS);
        for (int index = 1; index <= steps; index++) begin
            #(SHIFT_STEP_NS * 1e3);
            dut.shift = start + (target - start) * index / steps;
        end
    endtask

    // The frequency that vctrl gives at the lock point is the one that the
    // target must give, so each pass scales the shift by their ratio.
    task automatic hold_lock_point(input real target, output real settled);
        int passes;
        passes = 0;
        mean_vctrl(settled);
        while ((settled - target > HOLD_TOLERANCE || target - settled > HOLD_TOLERANCE)
               && passes < HOLD_PASSES) begin
            ramp_shift((1.0 + dut.shift) * ring_at(settled) / ring_at(target) - 1.0);
            #(SHIFT_SETTLE_NS * 1e3);
            mean_vctrl(settled);
            passes++;
        end
    endtask

    // Each relock is watched to the next standby entry, or to the settled end
    // after the last, and timed to the last rise of Locked in that time.
    task automatic near_close(input int k, input real exit_time, input real first_ns);
        lock_watching = 1'b0;
        $display("result near_held %0d first_ns %.3f held_ns %.3f drops %0d", k, first_ns,
                 (first_ns >= 0.0 && locked) ? (last_rise - exit_time) * 1e-3 : -1.0,
                 lock_drops);
    endtask

    task automatic relock_near();
        real share, hold_ns, target, entry, relock_ns, exit_time;
        int  phases;
        if (!$value$plusargs("share=%f", share))
            share = 0.69;
        if (!$value$plusargs("hold_ns=%f", hold_ns))
            hold_ns = 1500.0;
        if (!$value$plusargs("phases=%d", phases))
            phases = 16;
        target = share * model_params::VDD;
        #(6e6);
        for (int k = 0; k < phases; k++) begin
            wait_tracking(30.0);
            hold_lock_point(target, entry);
            standby_edge();
            if (k > 0)
                near_close(k - 1, exit_time, relock_ns);
            $display("result near_entry %0d vctrl %.5f mean %.5f shift %.6f legs %0d locked %0d",
                     k, vctrl, entry, dut.shift, leg_count(therm), locked);
            standby = 1'b1;
            #(hold_ns * 1e3);
            $display("result near_exit %0d vctrl %.5f", k, vctrl);
            leave_standby(k, phases, exit_time, relock_ns);
            start_watch();
            report_codes("near_relock");
        end
        wait_tracking(30.0);
        near_close(phases - 1, exit_time, relock_ns);
    endtask

    // Reference phase step of step_ps after the loop has settled, with the
    // edges recorded from 20 reference cycles before the step to 400 after.
    task automatic phase_step();
        real step_ps;
        if (!$value$plusargs("step_ps=%f", step_ps))
            step_ps = 20.0;
        #(6e6);
        wait_tracking(30.0);
        report_codes("settled");
        recording = 1'b1;
        repeat (20) @(posedge clk_ref);
        #1;
        shift_ps = step_ps;
        repeat (401) @(posedge clk_ref);
        recording = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Temperature sweep
    // -------------------------------------------------------------------------
    // From the settled lock the temperature moves at rate_c_per_us in steps
    // of 10 ns to sweep_to and, with sweep_back set, back to the start. The
    // watch ends two hold-offs after the last step, so that a leg still owed
    // to the drift is taken and counted.

    localparam real SWEEP_STEP_NS  = 10.0;
    localparam real TRACE_EVERY_NS = 1000.0;

    logic watching;
    int   locked_drops, leg_steps, legs_low, legs_high;
    real  vctrl_low, vctrl_high;

    initial watching = 1'b0;

    always @(negedge locked) if (watching) locked_drops++;

    always @(therm) if (watching) begin
        leg_steps++;
        if (leg_count(therm) < legs_low) legs_low = leg_count(therm);
        if (leg_count(therm) > legs_high) legs_high = leg_count(therm);
    end

    always @(vctrl) if (watching) begin
        if (vctrl < vctrl_low) vctrl_low = vctrl;
        if (vctrl > vctrl_high) vctrl_high = vctrl;
    end

    task automatic trace();
        $display("result trace %.3f %.4f %0d %.5f %0d", $realtime * 1e-6, dut.temperature,
                 leg_count(therm), vctrl, locked);
    endtask

    task automatic ramp_temperature(input real target, input real rate_c_per_us);
        real start, span;
        int  steps, per_trace;
        start = dut.temperature;
        span = target - start;
        steps = $rtoi($ceil((span < 0.0 ? -span : span) / (rate_c_per_us * SWEEP_STEP_NS * 1e-3)));
        per_trace = $rtoi(TRACE_EVERY_NS / SWEEP_STEP_NS);
        for (int index = 1; index <= steps; index++) begin
            #(SWEEP_STEP_NS * 1e3);
            dut.temperature = start + span * index / steps;
            if (index % per_trace == 0)
                trace();
        end
    endtask

    task automatic temperature_sweep();
        real sweep_to, rate, start_time;
        int  back;
        if (!$value$plusargs("sweep_to=%f", sweep_to))
            sweep_to = 125.0;
        if (!$value$plusargs("rate_c_per_us=%f", rate))
            rate = 0.5;
        if (!$value$plusargs("sweep_back=%d", back))
            back = 1;
        #(4e6);
        wait_tracking(30.0);
        report_codes("settled");

        locked_drops = locked ? 0 : 1;
        leg_steps = 0;
        legs_low = leg_count(therm);
        legs_high = legs_low;
        vctrl_low = vctrl;
        vctrl_high = vctrl;
        start_time = $realtime;
        watching = 1'b1;
        trace();
        ramp_temperature(sweep_to, rate);
        if (back)
            ramp_temperature(sweep_from, rate);
        #(2 * HOLDOFF_LOCKED * 1e12);
        trace();
        watching = 1'b0;

        $display("result sweep locked_drops %0d leg_steps %0d legs_low %0d legs_high %0d vctrl_low %.5f vctrl_high %.5f sweep_us %.3f",
                 locked_drops, leg_steps, legs_low, legs_high, vctrl_low, vctrl_high,
                 ($realtime - start_time) * 1e-6);
        report_codes("swept");
    endtask

endmodule
