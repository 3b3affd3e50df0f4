// -----------------------------------------------------------------------------
// track_tb.sv: tracking, hold-off and lock testbench
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module track_tb;

    localparam int    PERIOD_PS   = 2500;
    localparam real   VDD         = 0.70;
    localparam real   VHIGH       = 0.70 * VDD;
    localparam real   VLOW        = 0.25 * VDD;
    localparam real   VMID        = (VHIGH + VLOW) / 2.0;
    localparam real   LEG_MHZ     = 20.0;
    localparam real   KVV_MHZ     = 130.0;
    localparam real   SETTLE_GAIN = 0.05;
    localparam real   RAMP_CYCLES = 400.0;
    localparam int    FB_DELAY_PS = 100;
    localparam int    FILTER_WAIT = 2400;
    localparam int    HOLDOFF     = 2400;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    `include "ctrl_dut.svh"

    always #(PERIOD_PS / 2) clk_ref = !clk_ref;

    // Feedback at the reference frequency, held low with the divider
    always @(clk_ref)
        clk_fb <= #(FB_DELAY_PS) clk_ref && !pfd_rst;

    int cycle = 0;
    always @(posedge clk_ref) cycle <= cycle + 1;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int failures = 0;

    task automatic check(input string name, input bit pass, input string detail);
        if (!pass) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic int legs(input logic [30:0] code);
        legs = 0;
        for (int i = 0; i < 31; i++)
            legs += (code[i] === 1'b1);
    endfunction

    function automatic bit is_thermometer(input logic [30:0] code);
        is_thermometer = (^code !== 1'bx) && ((code & (code + 31'd1)) == 31'd0);
    endfunction

    // -------------------------------------------------------------------------
    // Stand-in for vctrl and the comparators
    // -------------------------------------------------------------------------
    // vctrl relaxes towards the value that puts the ring on target with the
    // legs in use. With ramp high a new leg is phased in over 1 us, as the
    // tail does.

    real target_mhz = 16.0 * LEG_MHZ;
    real legs_now   = 16.0;
    real vctrl      = VMID;

    always @(negedge clk_ref) begin
        real vctrl_target;
        if (ramp && legs(therm) > legs_now)
            legs_now = (legs_now + 1.0 / RAMP_CYCLES > legs(therm)) ? legs(therm)
                                                                   : legs_now + 1.0 / RAMP_CYCLES;
        else if (ramp && legs(therm) < legs_now)
            legs_now = (legs_now - 1.0 / RAMP_CYCLES < legs(therm)) ? legs(therm)
                                                                   : legs_now - 1.0 / RAMP_CYCLES;
        else
            legs_now = legs(therm);

        vctrl_target = VMID + (target_mhz - LEG_MHZ * legs_now) / KVV_MHZ;
        if (vctrl_target > VDD) vctrl_target = VDD;
        if (vctrl_target < 0.0) vctrl_target = 0.0;

        if (park)
            vctrl = VMID;
        else if (pump_en)
            vctrl = vctrl + SETTLE_GAIN * (vctrl_target - vctrl);
    end

    always @(posedge clk_ref) begin
        above <= vctrl > VHIGH;
        below <= vctrl < VLOW;
    end

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    int step_cycles[$];
    int last_legs = 16;
    int band_changes = 0;
    int shape_errors = 0;
    int jump_errors = 0;

    always @(therm) begin
        if (rst_n && !park) begin
            step_cycles.push_back(cycle);
            if (!is_thermometer(therm)) shape_errors++;
            if (legs(therm) - last_legs != 1 && last_legs - legs(therm) != 1) jump_errors++;
        end
        last_legs = legs(therm);
    end

    always @(band)
        if (rst_n && !park) band_changes++;

    int lock_falls = 0;
    int above_edges = 0;

    always @(negedge locked) if (rst_n) lock_falls++;
    always @(posedge clk_ref) if (above) above_edges++;

    int fast_rises = 0;
    int ref_en_mismatches = 0;

    always @(posedge fast) fast_rises++;
    always @(ref_en or bias_en) #1 if (ref_en !== bias_en) ref_en_mismatches++;

    // -------------------------------------------------------------------------
    // Register access and helpers
    // -------------------------------------------------------------------------

    `include "register_port.svh"

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk_ref);
    endtask

    // Waits for the thermometer to stop, at most limit cycles
    task automatic wait_quiet(input int quiet, input int limit);
        int          still = 0;
        logic [30:0] previous;
        for (int i = 0; i < limit && still < quiet; i++) begin
            previous = therm;
            @(negedge clk_ref);
            still = (therm === previous) ? still + 1 : 0;
        end
    endtask

    function automatic int interval(input int index);
        interval = step_cycles[index] - step_cycles[index - 1];
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    int          first_step, pfd_release_time, park_release_time;
    int          falls_before, above_before;
    logic [15:0] status;

    initial begin
        // reset and start-up
        #(PERIOD_PS / 4) rst_n = 1'b0;
        wait_cycles(4);
        check("reset_codes", legs(therm) == 16 && is_thermometer(therm)
              && band == 4'd8 && pump == 3'd3,
              $sformatf("therm %0d legs, band %0d, pump %0d", legs(therm), band, pump));
        check("reset_gates", park && pfd_rst && !pump_en && !out_en && !osc_en
              && !bias_en && !fast && !ref_en && !ref_lost && !locked && !ramp && !cal_fail,
              $sformatf("park %b pfd_rst %b pump_en %b out_en %b osc_en %b fast %b ref_en %b",
                        park, pfd_rst, pump_en, out_en, osc_en, fast, ref_en));
        rst_n = 1'b1;

        // Bring-up codes written during the start wait are taken a cycle
        // after fast falls.
        first_step = cycle;
        write_register(4'h7, 16'h8708);
        @(negedge park) park_release_time = $time;
        check("bringup_after_start", cycle - first_step == FILTER_WAIT + 2 && !fast && ref_en,
              $sformatf("tracking %0d cycles after reset, fast %b ref_en %b",
                        cycle - first_step, fast, ref_en));
        @(negedge pfd_rst) pfd_release_time = $time;
        check("release_one_edge", pfd_release_time - park_release_time == PERIOD_PS / 2
              && !pump_en && clk_ref == 1'b0 && osc_en && bias_en,
              $sformatf("park fell %0d ps before pfd_rst", pfd_release_time - park_release_time));
        @(posedge clk_fb) #1;
        check("pump_first_fb", pump_en, "pump_en low after the first feedback edge");

        // pre-lock steps, target 2.6 legs above mid-scale
        target_mhz = 18.6 * LEG_MHZ;
        wait_quiet(1000, 5000);
        check("prelock_steps", step_cycles.size() == 2 && legs(therm) == 18,
              $sformatf("%0d steps, therm %0d legs", step_cycles.size(), legs(therm)));
        if (step_cycles.size() >= 2)
            check("prelock_holdoff", interval(1) == 128,
                  $sformatf("interval %0d cycles", interval(1)));
        check("prelock_ramp_low", !ramp, "ramp high before the first lock");
        check("window_settled", vctrl > VLOW && vctrl < VHIGH,
              $sformatf("vctrl %.3f V", vctrl));

        // lock after 32 cycles inside
        inside_window = 1'b1;
        wait_cycles(31);
        check("lock_not_at_31", !locked && !out_en, "Locked after 31 cycles");
        wait_cycles(1);
        check("lock_at_32", locked, "Locked missing after 32 cycles");
        check("out_en_first_lock", out_en && ramp, "outputs not opened at first Locked");

        inside_window = 1'b0;
        wait_cycles(1);
        inside_window = 1'b1;
        check("lock_dropped", !locked, "Locked held after a cycle outside");
        check("out_en_held", out_en, "outputs closed when Locked dropped");
        wait_cycles(32);
        check("relock_at_32", locked, "Locked missing after a second 32 cycles");

        // locked hold-off, 6 us at 400 MHz
        first_step   = step_cycles.size();
        falls_before = lock_falls;
        above_before = above_edges;
        target_mhz   = 20.6 * LEG_MHZ;
        wait_quiet(HOLDOFF + 500, 4 * HOLDOFF);
        check("locked_through_steps", lock_falls == falls_before && above_edges > above_before
              && locked && out_en,
              $sformatf("Locked fell %0d times with the window inside, above for %0d cycles",
                        lock_falls - falls_before, above_edges - above_before));
        check("locked_steps", step_cycles.size() - first_step == 2 && legs(therm) == 20,
              $sformatf("%0d steps, therm %0d legs", step_cycles.size() - first_step,
                        legs(therm)));
        if (step_cycles.size() - first_step >= 2)
            check("locked_holdoff", interval(first_step + 1) == HOLDOFF,
                  $sformatf("interval %0d cycles", interval(first_step + 1)));

        // hold-off from a 250 MHz reference register
        write_register(4'h3, 16'd250);
        first_step = step_cycles.size();
        target_mhz = 22.6 * LEG_MHZ;
        wait_quiet(HOLDOFF + 500, 4 * HOLDOFF);
        if (step_cycles.size() - first_step >= 2)
            check("register_holdoff", interval(first_step + 1) == HOLDOFF * 250 / 400,
                  $sformatf("interval %0d cycles", interval(first_step + 1)));
        else
            check("register_holdoff", 0, "fewer than two steps");

        // top of the range
        target_mhz = 34.0 * LEG_MHZ;
        wait_cycles(11 * HOLDOFF * 250 / 400);
        check("top_held", legs(therm) == 31 && is_thermometer(therm),
              $sformatf("therm %0d legs", legs(therm)));
        check("top_cal_fail", cal_fail, "cal_fail missing at the top");
        read_register(4'h5, status);
        check("status_cal_fail", status[1] && status[0] === locked && status[2],
              $sformatf("status %h", status));
        check("status_steps", status[15:8] == 8'(step_cycles.size()),
              $sformatf("step count %0d, seen %0d", status[15:8], step_cycles.size()));
        write_register(4'h5, 16'h0002);
        check("cal_fail_clear", !cal_fail, "cal_fail not cleared by status write");

        // bottom of the range
        target_mhz = -3.0 * LEG_MHZ;
        wait_cycles(33 * HOLDOFF * 250 / 400);
        check("bottom_held", legs(therm) == 0 && therm === 31'd0,
              $sformatf("therm %0d legs", legs(therm)));
        check("bottom_cal_fail", cal_fail, "cal_fail missing at the bottom");

        // every step one leg, band never moved
        check("one_leg_steps", shape_errors == 0 && jump_errors == 0,
              $sformatf("%0d shape and %0d jump errors", shape_errors, jump_errors));
        check("band_fixed", band_changes == 0 && band == 4'd8,
              $sformatf("%0d band changes", band_changes));
        check("known_outputs", ^{band, therm, pump, ramp, locked, out_en, pfd_rst, pump_en,
                                 park, cal_fail, osc_en, bias_en, fast, ref_en, ref_lost,
                                 reg_read_data} !== 1'bx,
              "unknown output bit");
        check("fast_once", fast_rises == 1 && ref_en_mismatches == 0,
              $sformatf("fast rose %0d times, ref_en differed from bias_en %0d times",
                        fast_rises, ref_en_mismatches));

        $display("track_failures = %0d", failures);
        $finish;
    end

endmodule
