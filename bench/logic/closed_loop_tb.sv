// -----------------------------------------------------------------------------
// closed_loop_tb.sv: controller cases around the loop model
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module closed_loop_tb;

    import model_params::*;

    localparam real  COLD_LIMIT_US  = 20.0;
    localparam real  RELOCK_LIMIT   = 600.0;
    localparam real  KICK_TARGET    = 320.0;
    localparam real  LEG_NOMINAL    = 24.6;
    localparam real  WATCHDOG_US    = 80.0;
    localparam real  FILTER_NS      = 6000.0;
    localparam real  HOLDOFF_NS     = 6000.0;
    localparam real  RAMP_SLOW_NS   = 4800.0;
    localparam int   STATE_START    = 1;
    localparam int   STATE_MEASURE  = 2;
    localparam int   STATE_TRACK    = 5;

    localparam logic [3:0] ADDRESS_FREF     = 4'h3;
    localparam logic [3:0] ADDRESS_STATUS   = 4'h5;
    localparam logic [3:0] ADDRESS_CODES    = 4'h6;
    localparam logic [3:0] ADDRESS_BRINGUP  = 4'h7;
    localparam logic [3:0] ADDRESS_SEQUENCE = 4'ha;
    localparam logic [3:0] ADDRESS_COUNT    = 4'hb;
    localparam logic [3:0] ADDRESS_LOW      = 4'hc;
    localparam logic [3:0] ADDRESS_HIGH     = 4'hd;
    localparam logic [3:0] ADDRESS_FILTER   = 4'he;

    // -------------------------------------------------------------------------
    // Loop model with the controller
    // -------------------------------------------------------------------------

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

    loop_model #(
        .HOLDOFF_LOCKED (HOLDOFF_NS * 1.0e-9)
    ) dut (.*);

    // -------------------------------------------------------------------------
    // Reference with a stop
    // -------------------------------------------------------------------------
    // A stopped reference finishes its high phase and stays low, and restarts
    // on its own grid of half periods.

    real period_ps = 2500.0;
    bit  ref_on    = 1'b1;
    int  ref_edges = 0;

    initial begin
        clk_ref = 1'b0;
        forever begin
            #(period_ps / 2.0);
            if (ref_on || clk_ref)
                clk_ref = !clk_ref;
        end
    end

    always @(posedge clk_ref) ref_edges++;

    int fb_edges = 0;

    always @(posedge fb) fb_edges++;

    // -------------------------------------------------------------------------
    // Case bookkeeping
    // -------------------------------------------------------------------------

    string case_name = "none";
    int    checks    = 0;
    int    failures  = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic finish_case();
        check(errors == 0, $sformatf("%0d model assertions failed", errors));
        $display("case %s checks %0d failures %0d", case_name, checks, failures);
        $finish;
    endtask

    // A case that hangs ends here with a failed check, so the count of
    // simulated time bounds every run.
    initial begin
        #(WATCHDOG_US * 1.0e6);
        check(1'b0, $sformatf("watchdog, case still running at %.0f us", WATCHDOG_US));
        finish_case();
    end

    // -------------------------------------------------------------------------
    // Outputs open only after Locked
    // -------------------------------------------------------------------------

    bit lock_since_start = 1'b0;

    always @(negedge rst_n or posedge standby) lock_since_start = 1'b0;
    always @(posedge locked) lock_since_start = 1'b1;

    always @(posedge out_en) begin
        #1;
        check(lock_since_start || locked,
              $sformatf("out_en rose at %.3f ns before a Locked", $realtime * 1.0e-3));
    end

    // -------------------------------------------------------------------------
    // Filter bypass and local reference
    // -------------------------------------------------------------------------
    // fast may rise only with bias_en at the first edge after a reset, and
    // ref_en must follow bias_en, so standby and loss of reference leave the
    // tail's reference on with its bypass open.

    int  fast_rises     = 0;
    int  fast_rise_edge = -1;
    int  fast_fall_edge = -1;
    int  search_edge    = -1;
    real bias_rise_time = -1.0;
    real fast_rise_time = -1.0;
    real fast_fall_time = -1.0;

    always @(posedge dut.bias_en) bias_rise_time = $realtime;

    always @(posedge dut.controller.fast) begin
        fast_rises++;
        fast_rise_edge = ref_edges;
        fast_rise_time = $realtime;
        #1;
        check(bias_rise_time == fast_rise_time
              && dut.controller.state_code == 4'(STATE_START),
              $sformatf("fast rose at %.3f ns without bias_en after a reset",
                        fast_rise_time * 1.0e-3));
    end

    always @(negedge dut.controller.fast) begin
        fast_fall_edge = ref_edges;
        fast_fall_time = $realtime;
    end

    always @(dut.controller.state_code)
        if (dut.controller.state_code == 4'(STATE_MEASURE) && search_edge < 0)
            search_edge = ref_edges;

    always @(dut.controller.ref_en or dut.bias_en) begin
        #1;
        check(dut.controller.ref_en === dut.bias_en,
              $sformatf("ref_en %b against bias_en %b at %.3f ns", dut.controller.ref_en,
                        dut.bias_en, $realtime * 1.0e-3));
    end

    // Tail inputs of a locked loop, after its one filter wait
    task automatic check_tail(input string what, input int rises);
        check(dut.controller.fast === 1'b0 && dut.controller.ref_en === 1'b1
              && fast_rises == rises,
              $sformatf("%s: fast %b ref_en %b, fast rose %0d times against %0d", what,
                        dut.controller.fast, dut.controller.ref_en, fast_rises, rises));
    endtask

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    function automatic int legs(input logic [30:0] code);
        legs = 0;
        for (int i = 0; i < 31; i++)
            legs += (code[i] === 1'b1);
    endfunction

    function automatic bit is_thermometer(input logic [30:0] code);
        is_thermometer = (^code !== 1'bx) && ((code & (code + 31'd1)) == 31'd0);
    endfunction

    // Ring frequency in MHz from the parameter set, written out here so that
    // the model's own ring is checked against it.
    function automatic real ring_at(input int band_code, input real delta);
        real x;
        x = $ln(band_gain(4'(band_code)) * (TAIL_REFERENCE + delta) / 1.0e-3);
        ring_at = $exp(RING_C0 + x * (RING_C1 + x * (RING_C2 + x * RING_C3))) * 1.0e3;
    endfunction

    function automatic real ring_mhz(input int band_code, input real legs_on, input real v);
        ring_mhz = ring_at(band_code, leg_delta(legs_on) + fine_delta(v));
    endfunction

    function automatic real leg_step_mhz(input int band_code);
        leg_step_mhz = (ring_mhz(band_code, 24.0, VMID) - ring_mhz(band_code, 8.0, VMID)) / 16.0;
    endfunction

    // Kick with the proportional pump fully on, in MHz
    function automatic real kick_mhz(input int band_code, input logic [2:0] code);
        real slope, drawn;
        drawn = 1.0e-6;
        slope = (ring_at(band_code, prop_delta(drawn)) - ring_at(band_code, prop_delta(-drawn)))
                / (2.0 * drawn);
        kick_mhz = slope * 0.5 * (prop_up(code) + prop_down(code));
    endfunction

    function automatic real absolute(input real value);
        absolute = value < 0.0 ? -value : value;
    endfunction

    // Distance of a band's mid-scale frequency from the target, in MHz
    function automatic real band_error(input int band_code, input real target_mhz);
        band_error = absolute(ring_mhz(band_code, 16.0, VMID) - target_mhz);
    endfunction

    function automatic int nearest_band(input real target_mhz);
        nearest_band = 0;
        for (int b = 1; b < 16; b++)
            if (band_error(b, target_mhz) < band_error(nearest_band, target_mhz))
                nearest_band = b;
    endfunction

    // Ideal pump code as a real number, from the leg step against code 2 at
    // the nominal leg
    function automatic real ideal_code(input int band_code);
        ideal_code = 2.0 + 7.0 * $ln(LEG_NOMINAL / leg_step_mhz(band_code)) / $ln(4.0);
    endfunction

    `include "register_port.svh"

    function automatic logic [15:0] bringup_word(input int band_code, input int legs_on,
                                                 input int pump_code);
        bringup_word = {1'b1, 1'b1, 2'b00, 3'(pump_code), 5'(legs_on), 4'(band_code)};
    endfunction

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk_ref);
    endtask

    // Locked within limit_ns, or -1
    task automatic wait_locked(input real limit_ns, output real waited_ns);
        real start;
        start = $realtime;
        fork
            wait (locked === 1'b1);
            #(limit_ns * 1.0e3);
        join_any
        disable fork;
        waited_ns = locked === 1'b1 ? ($realtime - start) * 1.0e-3 : -1.0;
    endtask

    real release_time = 0.0;

    task automatic reset_loop(input real fref_mhz);
        fast_rise_edge = -1;
        fast_fall_edge = -1;
        search_edge    = -1;
        period_ps = 1.0e6 / fref_mhz;
        ref_on    = 1'b1;
        standby   = 1'b0;
        @(negedge clk_ref) rst_n = 1'b0;
        wait_cycles(4);
        rst_n        = 1'b1;
        release_time = $realtime;
    endtask

    // Sequence register until a state and step, at most limit reads
    task automatic wait_sequence(input int state, input int step, input int limit,
                                 output bit reached);
        logic [15:0] value;
        reached = 1'b0;
        for (int i = 0; i < limit && !reached; i++) begin
            read_register(ADDRESS_SEQUENCE, value);
            reached = value[3:0] == 4'(state) && (step < 0 || value[6:4] == 3'(step));
        end
    endtask

    // -------------------------------------------------------------------------
    // Cold start through search and calibration
    // -------------------------------------------------------------------------

    task automatic cold_start(input real fref_mhz, input int band_required);
        real         target_mhz, lock_ns, ideal, tolerance, kick, difference, vctrl_locked;
        int          band_expected, legs_final;
        logic [15:0] count_low, count_high;
        real         expected_low, expected_high;

        target_mhz = 8.0 * fref_mhz;
        reset_loop(fref_mhz);
        write_register(ADDRESS_FREF, 16'($rtoi(fref_mhz + 0.5)));

        wait_locked(COLD_LIMIT_US * 1.0e3, lock_ns);
        check(lock_ns >= 0.0, $sformatf("no Locked within %.0f us", COLD_LIMIT_US));
        if (lock_ns < 0.0)
            return;
        lock_ns = ($realtime - release_time) * 1.0e-3;

        // The first Locked waits for both comparators, so vctrl is inside
        // their window when it comes.
        vctrl_locked = vctrl;
        check(vctrl_locked > VLOW && vctrl_locked < VHIGH,
              $sformatf("vctrl %.3f V at the first Locked, window %.3f to %.3f V", vctrl_locked,
                        VLOW, VHIGH));

        // band nearest the target, within two counts of 256 cycles
        band_expected = nearest_band(target_mhz);
        check(band_error(band, target_mhz) <= band_error(band_expected, target_mhz)
              + 2.0 * 8.0 * fref_mhz / 256.0,
              $sformatf("band %0d, %.1f MHz from the target, band %0d is %.1f MHz", band,
                        band_error(band, target_mhz), band_expected,
                        band_error(band_expected, target_mhz)));
        if (band_required >= 0)
            check(band == 4'(band_required),
                  $sformatf("band %0d, the band above the boundary is %0d", band, band_required));

        // pump code from the leg step, to within the count resolution
        difference = 512.0 * leg_step_mhz(band) / fref_mhz;
        ideal      = ideal_code(band);
        tolerance  = 0.5 + 7.0 * $ln(1.0 + 2.0 / difference) / $ln(4.0);
        check(absolute(real'(pump) - ideal) <= tolerance,
              $sformatf("pump code %0d, ideal %.2f for a %.2f MHz leg", pump, ideal,
                        leg_step_mhz(band)));
        kick = kick_mhz(band, pump);
        check(absolute(kick / KICK_TARGET - 1.0) <= 0.15,
              $sformatf("kick %.1f MHz at pump code %0d", kick, pump));
        check(!cal_fail, "cal_fail set");

        // calibration counts against the ring
        read_register(ADDRESS_LOW, count_low);
        read_register(ADDRESS_HIGH, count_high);
        expected_low  = ring_mhz(band, 8.0, VMID) / 8.0 * 256.0 / fref_mhz;
        expected_high = ring_mhz(band, 24.0, VMID) / 8.0 * 256.0 / fref_mhz;
        check(absolute(real'(count_low) - expected_low) <= 2.0
              && absolute(real'(count_high) - expected_high) <= 2.0,
              $sformatf("counts %0d and %0d at 8 and 24 legs, ring gives %.1f and %.1f",
                        count_low, count_high, expected_low, expected_high));

        $display({"%s: locked %.2f us after reset, band %0d (nearest %0d), ",
                  "pump %0d (ideal %.2f), kick %.0f MHz, legs %0d"}, case_name, lock_ns * 1.0e-3,
                 band, band_expected, pump, ideal, kick, legs(therm));

        // final thermometer after the loop has settled
        #(4.0e6);
        legs_final = legs(therm);
        check(legs_final >= 10 && legs_final <= 22,
              $sformatf("%0d legs after settling, outside 16 +- 6", legs_final));
        check(locked && out_en, $sformatf("locked %b out_en %b after settling", locked, out_en));
        $display("%s: %0d legs, vctrl %.3f V after settling", case_name, legs_final, vctrl);
        $display("%s: vctrl %.3f V at the first Locked", case_name, vctrl_locked);
    endtask

    // -------------------------------------------------------------------------
    // Targets 0 to 2% below a band boundary
    // -------------------------------------------------------------------------
    // The fraction below the boundary and the feedback start phase are drawn
    // from a fixed seed for each case.

    task automatic below_boundary(input int band_above, input int seed);
        int  state;
        real fraction, target_mhz;
        state         = seed;
        fraction      = real'($unsigned($random(state)) % 10000) / 10000.0;
        target_mhz    = ring_mhz(band_above, 16.0, VMID) * (1.0 - 0.02 * fraction);
        release_delay = real'($unsigned($random(state)) % 10000) / 10000.0 * 8.0e-6 / target_mhz;
        $display("%s: %s set, target %.1f MHz, %.2f%% below band %0d, feedback delayed %.1f ps",
                 case_name, SET_NAME, target_mhz, 2.0 * fraction, band_above,
                 release_delay * 1.0e12);
        cold_start(target_mhz / 8.0, band_above);
    endtask

    // -------------------------------------------------------------------------
    // Calibration that cannot succeed
    // -------------------------------------------------------------------------
    // The target sits halfway between two bands and the legs are far too
    // weak to reach it, so the pump code saturates and the thermometer runs
    // to its end.

    task automatic calibration_fails();
        real         target_mhz, fref_mhz, lock_ns;
        bit          tracked;
        logic [15:0] status;
        target_mhz = 0.5 * (ring_mhz(6, 16.0, VMID) + ring_mhz(7, 16.0, VMID));
        fref_mhz   = target_mhz / 8.0;
        reset_loop(fref_mhz);
        write_register(ADDRESS_FREF, 16'($rtoi(fref_mhz + 0.5)));
        $display("%s: %s set, leg step %.2f MHz at band 6, target %.1f MHz", case_name, SET_NAME,
                 leg_step_mhz(6), target_mhz);

        fork
            wait (dut.pump_en === 1'b1);
            #(COLD_LIMIT_US * 1.0e6);
        join_any
        disable fork;
        tracked = dut.pump_en === 1'b1;
        check(tracked, "pumps not enabled within the cold-lock time");
        check(cal_fail, "cal_fail not set at track entry");
        check(pump == 3'd7, $sformatf("pump code %0d, 7 expected", pump));
        check(!dut.park, "vctrl still parked in tracking");

        #(10.0e6);
        read_register(ADDRESS_STATUS, status);
        check(status[1] && status[3],
              $sformatf("status %h, cal_fail and tracking expected", status));
        check(is_thermometer(therm) && (legs(therm) == 0 || legs(therm) == 31),
              $sformatf("%0d legs, an end of the thermometer expected", legs(therm)));
        check(band == 4'd6 || band == 4'd7, $sformatf("band %0d", band));
        $display("%s: band %0d, pump %0d, %0d legs, vctrl %.3f V, locked %b", case_name, band,
                 pump, legs(therm), vctrl, locked);
    endtask

    // -------------------------------------------------------------------------
    // Bring-up start
    // -------------------------------------------------------------------------

    int band_changes = 0;
    always @(band) band_changes++;

    task automatic bringup_start(input real fref_mhz, input int band_code, input int legs_on,
                                 input int pump_code);
        reset_loop(fref_mhz);
        reg_address    = ADDRESS_BRINGUP;
        reg_write_data = bringup_word(band_code, legs_on, pump_code);
        reg_write      = 1'b1;
        @(negedge clk_ref);
        reg_address    = ADDRESS_FREF;
        reg_write_data = 16'($rtoi(fref_mhz + 0.5));
        @(negedge clk_ref);
        reg_write      = 1'b0;
    endtask

    task automatic bringup_case();
        real         fref_mhz, lock_ns;
        int          band_code, pump_code, changes_before;
        logic [15:0] value;
        fref_mhz  = 400.0;
        band_code = nearest_band(8.0 * fref_mhz);
        pump_code = $rtoi(ideal_code(band_code) + 0.5);
        changes_before = band_changes;
        bringup_start(fref_mhz, band_code, 16, pump_code);

        wait_locked(3.0e3, lock_ns);
        check(lock_ns >= 0.0, "no Locked within 3 us of a bring-up start");
        check(band == 4'(band_code) && pump == 3'(pump_code),
              $sformatf("band %0d pump %0d, loaded %0d and %0d", band, pump, band_code, pump_code));
        check(band_changes - changes_before <= 2,
              $sformatf("band changed %0d times", band_changes - changes_before));
        read_register(ADDRESS_LOW, value);
        check(value == 16'd0, $sformatf("calibration count %0d at 8 legs, none expected", value));
        read_register(ADDRESS_COUNT, value);
        check(value == 16'd0, $sformatf("window count %0d, no search expected", value));
        read_register(ADDRESS_BRINGUP, value);
        check(value == bringup_word(band_code, 16, pump_code),
              $sformatf("bring-up register reads %h", value));
        $display("%s: locked %.0f ns after the write, band %0d, pump %0d, legs %0d", case_name,
                 lock_ns, band, pump, legs(therm));
    endtask

    // Settled lock from a bring-up at the nominal codes, or from a cold
    // start through the filter wait, search and calibration
    task automatic locked_start(input real fref_mhz, input bit cold = 1'b0);
        real lock_ns;
        int  band_code;
        if (cold) begin
            reset_loop(fref_mhz);
            write_register(ADDRESS_FREF, 16'($rtoi(fref_mhz + 0.5)));
            wait_locked(COLD_LIMIT_US * 1.0e3, lock_ns);
            check(lock_ns >= 0.0, $sformatf("no Locked within %.0f us", COLD_LIMIT_US));
        end else begin
            band_code = nearest_band(8.0 * fref_mhz);
            bringup_start(fref_mhz, band_code, 16, $rtoi(ideal_code(band_code) + 0.5));
            wait_locked(5.0e3, lock_ns);
            check(lock_ns >= 0.0, "no Locked within 5 us of a bring-up start");
        end
        #(3.0e6);
    endtask

    // -------------------------------------------------------------------------
    // Loss of reference while Locked
    // -------------------------------------------------------------------------

    task automatic lose_locked(input bit cold);
        real         missing, pump_off, lock_off, fb_period, vctrl_before, vctrl_off;
        real         frequency_off, shift_limit, lock_ns;
        int          edges_before, edges_to_off, ref_edges_stop, rises;
        logic [30:0] therm_before;
        logic [15:0] status;
        locked_start(400.0, cold);
        rises = fast_rises;
        check(locked === 1'b1, "not locked before the reference stops");
        check_tail("locked", rises);

        @(posedge clk_ref);
        ref_on       = 1'b0;
        missing      = $realtime + period_ps;
        vctrl_before = vctrl;
        therm_before = therm;
        fb_period    = 8.0e6 / ring_mhz(band, legs(therm), vctrl);
        #1 ref_edges_stop = ref_edges;
        #(period_ps - 1.0);
        edges_before = fb_edges;
        fork
            wait (dut.pump_en === 1'b0);
            #(20.0 * period_ps);
        join_any
        disable fork;
        pump_off      = $realtime;
        edges_to_off  = fb_edges - edges_before;
        vctrl_off     = vctrl;
        #1;
        frequency_off = frequency;
        lock_off      = locked === 1'b0 ? pump_off : -1.0;

        check(dut.pump_en === 1'b0 && pump_off - missing <= 3.0 * fb_period,
              $sformatf("pumps off %.0f ps after the missing edge, %0d feedback edges of %.0f ps",
                        pump_off - missing, edges_to_off, fb_period));
        check(lock_off >= 0.0 && ref_edges == ref_edges_stop,
              "Locked not dropped with the pumps, before any reference edge");
        shift_limit = int_down(pump, vctrl_before) * 3.0 * fb_period * 1.0e-12 / C_I;
        check(absolute(vctrl_off - vctrl_before) <= shift_limit,
              $sformatf("vctrl moved %.1f mV before the pumps stopped, limit %.1f mV",
                        (vctrl_off - vctrl_before) * 1.0e3, shift_limit * 1.0e3));
        $display({"%s: pumps off %.0f ps (%.2f feedback periods) after the missing edge, ",
                  "vctrl moved %.1f mV"}, case_name, pump_off - missing,
                 (pump_off - missing) / fb_period, (vctrl_off - vctrl_before) * 1.0e3);

        // held while the reference is away
        #(100.0 * period_ps);
        check(!dut.pump_en && !locked && ref_lost && therm === therm_before,
              "pumps, Locked or legs moved without a reference");
        check(absolute(vctrl - vctrl_off) <= 1.0e-3,
              $sformatf("vctrl drifted %.2f mV with the pumps off", (vctrl - vctrl_off) * 1.0e3));
        check(absolute(frequency - frequency_off) <= 0.5e6 * leg_step_mhz(band),
              "ring frequency moved by half a leg with the pumps off");
        check_tail("reference lost", rises);

        // return
        ref_on = 1'b1;
        wait_locked(2.0e3, lock_ns);
        check(lock_ns >= 0.0, "no Locked within 2 us of the reference returning");
        read_register(ADDRESS_STATUS, status);
        check(status[4], $sformatf("status %h, loss of reference not recorded", status));
        write_register(ADDRESS_STATUS, 16'h0010);
        read_register(ADDRESS_STATUS, status);
        check(!status[4], $sformatf("status %h, loss of reference not cleared", status));
        #(1.0e6);
        check_tail("reference back", rises);
        $display("%s: relocked %.0f ns after the reference returned, fast rose %0d times",
                 case_name, lock_ns, fast_rises);
    endtask

    // -------------------------------------------------------------------------
    // Loss of reference during the search or calibration
    // -------------------------------------------------------------------------
    // The step that was cut runs again from the start of its group, search
    // step 0 or calibration step 6.

    task automatic lose_in_measurement(input int step);
        bit  reached, band_restarted;
        real lock_ns, return_time;
        int  band_expected, first_step;
        reset_loop(400.0);
        band_expected = nearest_band(3200.0);
        first_step    = step < 6 ? 0 : 6;
        wait_sequence(STATE_MEASURE, step, 4000, reached);
        check(reached, $sformatf("measurement step %0d never reached", step));
        wait_cycles(40);

        ref_on = 1'b0;
        #(80.0 * period_ps);
        check(ref_lost === 1'b1, "no flag after 80 missing reference edges");
        ref_on = 1'b1;
        return_time = $realtime;
        if (first_step == 0) begin
            band_restarted = 1'b0;
            fork
                begin
                    wait (band == 4'd8);
                    band_restarted = 1'b1;
                end
                #(200.0 * period_ps);
            join_any
            disable fork;
            check(band_restarted, "band never went back to 8 for a new search");
        end else
            @(negedge ref_lost);
        wait_sequence(STATE_MEASURE, first_step, 20, reached);
        check(reached, $sformatf("step %0d not run again", first_step));

        wait_locked(COLD_LIMIT_US * 1.0e3, lock_ns);
        check(lock_ns >= 0.0, "no Locked after the reference returned");
        check(band == 4'(band_expected) && !cal_fail
              && absolute(real'(pump) - ideal_code(band)) <= 1.0,
              $sformatf("band %0d pump %0d cal_fail %b, band %0d expected", band, pump,
                        cal_fail, band_expected));
        $display("%s: locked %.2f us after the reference returned, band %0d, pump %0d",
                 case_name, ($realtime - return_time) * 1.0e-6, band, pump);
    endtask

    // -------------------------------------------------------------------------
    // Standby during the band search
    // -------------------------------------------------------------------------

    task automatic standby_in_search();
        bit  reached;
        real lock_ns, exit_time;
        reset_loop(400.0);
        wait_sequence(STATE_MEASURE, 3, 2000, reached);
        check(reached, "search step 3 never reached");
        wait_cycles(20);

        standby = 1'b1;
        fork
            wait (dut.osc_en === 1'b0);
            #(40.0 * period_ps);
        join_any
        disable fork;
        check(dut.osc_en === 1'b0 && !out_en && !dut.pump_en,
              $sformatf("osc_en %b out_en %b pump_en %b in standby", dut.osc_en, out_en,
                        dut.pump_en));
        #(1.0e6);
        check(frequency == 0.0, "ring running in standby");

        standby   = 1'b0;
        exit_time = $realtime;
        wait_sequence(STATE_MEASURE, -1, 100, reached);
        check(reached, "no measurement after standby exit");
        wait_sequence(STATE_MEASURE, 0, 2, reached);
        check(reached, "search not restarted from step 0 after standby");
        wait_locked(COLD_LIMIT_US * 1.0e3, lock_ns);
        check(lock_ns >= 0.0, "no Locked after standby exit");
        check(band == 4'(nearest_band(3200.0)) && !cal_fail,
              $sformatf("band %0d cal_fail %b after the rerun", band, cal_fail));
        $display("%s: locked %.2f us after standby exit, band %0d", case_name,
                 ($realtime - exit_time) * 1.0e-6, band);
    endtask

    // -------------------------------------------------------------------------
    // Standby at four reference phases
    // -------------------------------------------------------------------------

    task automatic standby_phases(input bit cold);
        logic [30:0] therm_before;
        logic [3:0]  band_before;
        logic [2:0]  pump_before;
        real         vctrl_before, relock_ns;
        bit          gated_first;
        int          rises;
        locked_start(400.0, cold);
        rises = fast_rises;
        check_tail("locked", rises);
        for (int phase = 0; phase < 4; phase++) begin
            @(posedge clk_ref);
            #(phase * period_ps / 4.0);
            standby = 1'b1;
            @(negedge out_en);
            therm_before = therm;
            band_before  = band;
            pump_before  = pump;
            vctrl_before = vctrl;
            gated_first  = dut.osc_en === 1'b1;
            @(negedge dut.osc_en);
            check(gated_first,
                  $sformatf("phase %0d: outputs not gated before the ring stopped", phase));

            #(2.0e6);
            check(therm === therm_before && band == band_before && pump == pump_before,
                  $sformatf("phase %0d: codes moved in standby", phase));
            check(!locked && !out_en && !dut.pump_en && frequency == 0.0,
                  $sformatf("phase %0d: locked %b out_en %b pump_en %b frequency %.3e in standby",
                            phase, locked, out_en, dut.pump_en, frequency));
            check(absolute(vctrl - vctrl_before) <= 5.0e-3,
                  $sformatf("phase %0d: vctrl moved %.2f mV in standby", phase,
                            (vctrl - vctrl_before) * 1.0e3));
            check_tail($sformatf("phase %0d in standby", phase), rises);

            release_delay = phase * period_ps * 1.0e-12 / 4.0;
            @(posedge clk_ref);
            #(phase * period_ps / 4.0);
            standby = 1'b0;
            wait_locked(2.0e3, relock_ns);
            check(relock_ns >= 0.0 && relock_ns <= RELOCK_LIMIT,
                  $sformatf("phase %0d: relock after %.0f ns, limit %.0f ns", phase, relock_ns,
                            RELOCK_LIMIT));
            check(band == band_before && pump == pump_before,
                  $sformatf("phase %0d: band %0d pump %0d after exit", phase, band, pump));
            $display("%s: phase %0d/4, relock %.0f ns, legs %0d", case_name, phase, relock_ns,
                     legs(therm));
            #(2.0e6);
            check_tail($sformatf("phase %0d after exit", phase), rises);
        end
    endtask

    // -------------------------------------------------------------------------
    // Standby with vctrl next to a threshold
    // -------------------------------------------------------------------------
    // A slow shift of the ring moves the lock point until vctrl sits at
    // share × VDD, at the codes of the lock. The loop then enters standby for
    // 1.5 us and leaves it at eight reference phases. The phase pull-in takes
    // vctrl across the nearer threshold for a while, and Locked must still
    // come within the relock limit with the codes kept.

    localparam real NEAR_STANDBY_NS = 1500.0;
    localparam real NEAR_RAMP_NS    = 2000.0;
    localparam real NEAR_SETTLE_NS  = 3000.0;
    localparam real NEAR_TOLERANCE  = 1.0e-3;

    task automatic mean_vctrl(output real mean);
        mean = 0.0;
        repeat (64) begin
            @(posedge clk_ref);
            mean += vctrl / 64.0;
        end
    endtask

    task automatic hold_vctrl(input real target, output real settled);
        real start, goal;
        mean_vctrl(settled);
        for (int pass = 0; pass < 4 && absolute(settled - target) > NEAR_TOLERANCE; pass++) begin
            start = dut.shift;
            goal = (1.0 + start) * ring_mhz(band, legs(therm), settled)
                   / ring_mhz(band, legs(therm), target) - 1.0;
            for (int index = 1; index <= 200; index++) begin
                #(NEAR_RAMP_NS * 1.0e3 / 200.0);
                dut.shift = start + (goal - start) * index / 200.0;
            end
            #(NEAR_SETTLE_NS * 1.0e3);
            mean_vctrl(settled);
        end
    endtask

    task automatic standby_near(input real share, input real fref_mhz);
        real         target, settled, relock_ns, worst;
        logic [30:0] therm_before;
        target = share * VDD;
        locked_start(fref_mhz);
        worst = 0.0;
        for (int phase = 0; phase < 8; phase++) begin
            hold_vctrl(target, settled);
            check(absolute(settled - target) <= NEAR_TOLERANCE && locked === 1'b1,
                  $sformatf("phase %0d: vctrl at %.4f V against %.4f V, Locked %b", phase,
                            settled, target, locked));
            therm_before = therm;
            @(posedge clk_ref);
            #(period_ps / 4.0);
            standby = 1'b1;
            #(NEAR_STANDBY_NS * 1.0e3);
            release_delay = phase * period_ps * 1.0e-12 / 8.0;
            @(posedge clk_ref);
            #(period_ps / 4.0);
            standby = 1'b0;
            wait_locked(2.0e3, relock_ns);
            check(relock_ns >= 0.0 && relock_ns <= RELOCK_LIMIT,
                  $sformatf("phase %0d: relock after %.0f ns, limit %.0f ns", phase, relock_ns,
                            RELOCK_LIMIT));
            check(therm === therm_before,
                  $sformatf("phase %0d: legs %0d at Locked, %0d before standby", phase,
                            legs(therm), legs(therm_before)));
            if (relock_ns > worst)
                worst = relock_ns;
            #(NEAR_SETTLE_NS * 1.0e3);
        end
        $display("%s: vctrl at %.4f V, worst relock %.0f ns over eight phases", case_name,
                 target, worst);
    endtask

    // -------------------------------------------------------------------------
    // Reset in the middle of the search
    // -------------------------------------------------------------------------

    task automatic reset_in_search();
        bit  reached;
        real lock_ns;
        reset_loop(400.0);
        wait_sequence(STATE_MEASURE, 2, 2000, reached);
        check(reached, "search step 2 never reached");
        wait_cycles(30);

        @(posedge clk_ref);
        #(0.3 * period_ps);
        rst_n = 1'b0;
        #1;
        check(band == 4'd8 && legs(therm) == 16 && is_thermometer(therm) && pump == 3'd3,
              $sformatf("codes band %0d legs %0d pump %0d in reset", band, legs(therm), pump));
        check(!locked && !out_en && !cal_fail && !ref_lost && !dut.osc_en && !dut.bias_en
              && dut.pfd_rst && !dut.pump_en && dut.park && !dut.ramp && reg_read_data == 16'd0,
              "an output is not at its reset value");
        wait_cycles(10);
        rst_n = 1'b1;
        write_register(ADDRESS_FREF, 16'd400);
        wait_locked(COLD_LIMIT_US * 1.0e3, lock_ns);
        check(lock_ns >= 0.0, "no Locked after the reset");
        check(band == 4'(nearest_band(3200.0)) && !cal_fail,
              $sformatf("band %0d cal_fail %b after the reset", band, cal_fail));
        $display("%s: locked %.2f us after the second reset, band %0d", case_name,
                 lock_ns * 1.0e-3, band);
    endtask

    // -------------------------------------------------------------------------
    // Thermometer ends
    // -------------------------------------------------------------------------
    // A band far from the target is loaded, so the legs run to the end that
    // faces the target and must stay there.

    task automatic thermometer_end(input bit top);
        int          band_code, legs_start, end_legs;
        bit          reached;
        logic [15:0] status;
        band_code  = top ? nearest_band(3200.0) - 2 : nearest_band(3200.0) + 3;
        legs_start = top ? 24 : 8;
        end_legs   = top ? 31 : 0;
        bringup_start(400.0, band_code, legs_start, 2);
        $display("%s: band %0d spans %.0f to %.0f MHz against 3200 MHz", case_name, band_code,
                 ring_mhz(band_code, 0.0, VLOW), ring_mhz(band_code, 31.0, VHIGH));

        reached = 1'b0;
        for (int i = 0; i < 8000 && !reached; i++) begin
            @(negedge clk_ref);
            reached = legs(therm) == end_legs;
        end
        check(reached, $sformatf("%0d legs, end of %0d never reached", legs(therm), end_legs));
        wait_cycles(1000);
        check(legs(therm) == end_legs && is_thermometer(therm),
              $sformatf("%0d legs 1000 cycles after the end", legs(therm)));
        check(cal_fail, "cal_fail not flagged at the end");
        check(band == 4'(band_code), $sformatf("band moved to %0d", band));

        // cleared by a status write, flagged again at the next blocked decision
        write_register(ADDRESS_STATUS, 16'h0002);
        check(!cal_fail, "cal_fail not cleared by a status write");
        wait_cycles(300);
        check(cal_fail, "cal_fail not flagged again after the clear");
        read_register(ADDRESS_STATUS, status);
        check(status[1] && status[3], $sformatf("status %h", status));
    endtask

    // -------------------------------------------------------------------------
    // Short resets
    // -------------------------------------------------------------------------
    // A 1 us reset drops the bias, so the cold start after it must close the
    // filter bypass for the whole filter wait before the band search. The
    // first reset is cut short halfway through the wait, which must then run
    // again in full.

    task automatic short_reset();
        real lock_ns, high_ns;
        int  wait_cycles_expected;
        period_ps = 2500.0;
        for (int pulse = 0; pulse < 2; pulse++) begin
            @(negedge clk_ref) rst_n = 1'b0;
            #(1.0e6);
            check(!dut.bias_en && dut.controller.fast === 1'b0
                  && dut.controller.ref_en === 1'b0,
                  $sformatf("reset %0d: bias_en %b fast %b ref_en %b", pulse, dut.bias_en,
                            dut.controller.fast, dut.controller.ref_en));
            search_edge  = -1;
            rst_n        = 1'b1;
            release_time = $realtime;
            write_register(ADDRESS_FREF, 16'd400);
            if (pulse == 0) begin
                #(0.5 * FILTER_NS * 1.0e3);
                check(dut.controller.fast === 1'b1 && search_edge < 0,
                      "fast low or search started halfway through the filter wait");
            end
        end

        wait_locked(COLD_LIMIT_US * 1.0e3, lock_ns);
        check(lock_ns >= 0.0, $sformatf("no Locked within %.0f us of the reset", COLD_LIMIT_US));
        lock_ns              = ($realtime - release_time) * 1.0e-3;
        wait_cycles_expected = $rtoi(FILTER_NS * 400.0 / 1000.0);
        high_ns              = (fast_fall_time - fast_rise_time) * 1.0e-3;
        check(fast_rises == 2 && fast_rise_time == bias_rise_time
              && fast_rise_time > release_time,
              $sformatf("fast rose %0d times, last at %.3f ns, bias_en at %.3f ns", fast_rises,
                        fast_rise_time * 1.0e-3, bias_rise_time * 1.0e-3));
        check(fast_fall_edge - fast_rise_edge == wait_cycles_expected
              && absolute(high_ns - FILTER_NS) < 1.0e-3,
              $sformatf("fast high %0d cycles (%.3f ns), %0d expected",
                        fast_fall_edge - fast_rise_edge, high_ns, wait_cycles_expected));
        check(search_edge == fast_fall_edge + 1,
              $sformatf("search at edge %0d, fast fell at edge %0d", search_edge,
                        fast_fall_edge));
        #(2.0e6);
        check_tail("locked after the resets", 2);
        $display({"%s: fast high %.1f ns (%0d cycles) from bias_en, search one cycle after, ",
                  "locked %.2f us after the second reset"},
                 case_name, high_ns, fast_fall_edge - fast_rise_edge, lock_ns * 1.0e-3);
    endtask

    // -------------------------------------------------------------------------
    // Two decisions in a row once Locked
    // -------------------------------------------------------------------------
    // The upper threshold is moved below vctrl, and the lower one out of
    // reach, so the comparators ask for a leg at every edge. The second leg
    // must wait for the hold-off, by which time the first leg's ramp has
    // settled.

    real legs_sampled;
    always @(negedge clk_ref) legs_sampled = dut.legs_effective;

    task automatic holdoff_locked();
        real first_time, second_time, interval_ns, move_time, settled;
        int  rises, legs_before, legs_first;
        bit  stepped;
        locked_start(400.0);
        rises = fast_rises;
        wait (dut.controller.track.holding === 1'b0);
        @(negedge clk_ref);
        legs_before = legs(therm);
        move_time   = $realtime;
        dut.vhigh   = 0.0;
        dut.vlow    = -1.0;

        fork
            wait (legs(therm) != legs_before);
            #(10.0 * period_ps);
        join_any
        disable fork;
        first_time = $realtime;
        legs_first = legs(therm);
        check(legs_first == legs_before + 1 && dut.ramp
              && first_time - move_time <= 3.0 * period_ps,
              $sformatf("first decision %.1f ns after the threshold: %0d legs from %0d, ramp %b",
                        (first_time - move_time) * 1.0e-3, legs_first, legs_before, dut.ramp));

        fork
            wait (legs(therm) != legs_first);
            #(2.0 * HOLDOFF_NS * 1.0e3);
        join_any
        disable fork;
        second_time = $realtime;
        stepped     = legs(therm) == legs_first + 1;
        settled     = (legs_sampled - legs_before) / (legs_first - legs_before);
        dut.vhigh   = VHIGH;
        dut.vlow    = VLOW;

        interval_ns = (second_time - first_time) * 1.0e-3;
        check(stepped && absolute(interval_ns - HOLDOFF_NS) < 0.5 * period_ps * 1.0e-3,
              $sformatf("second decision %.1f ns after the first, hold-off %.0f ns", interval_ns,
                        HOLDOFF_NS));
        check(interval_ns >= RAMP_SLOW_NS,
              $sformatf("steps %.1f ns apart, inside the slowest ramp of %.0f ns", interval_ns,
                        RAMP_SLOW_NS));
        check(settled >= 0.9,
              $sformatf("first leg %.1f%% ramped at the second decision", 100.0 * settled));
        check(out_en && dut.ramp,
              $sformatf("out_en %b ramp %b at the second decision", out_en, dut.ramp));
        check_tail("between the decisions", rises);
        $display({"%s: decisions %.1f and %.1f ns after the thresholds moved, %.1f ns apart, ",
                  "first leg %.1f%% ramped"}, case_name, (first_time - move_time) * 1.0e-3,
                 (second_time - move_time) * 1.0e-3, interval_ns, 100.0 * settled);
    endtask

    // -------------------------------------------------------------------------
    // Register writes and reads
    // -------------------------------------------------------------------------

    // address, writable bits and reset value of every writable register
    logic [3:0]  writable_address[9] = '{4'h0, 4'h1, 4'h2, 4'h3, 4'h4, 4'h7, 4'h8, 4'h9, 4'he};
    logic [15:0] writable_mask[9]    = '{16'h000f, 16'h001f, 16'h0007, 16'h01ff, 16'hffff,
                                         16'hcfff, 16'hffff, 16'h03ff, 16'hffff};
    logic [15:0] writable_reset[9]   = '{16'd8, 16'd16, 16'd3, 16'd400, 16'd6000,
                                         {1'b0, 1'b0, 2'b00, 3'd3, 5'd16, 4'd8},
                                         16'd1000, 16'd246, 16'd6000};

    logic [15:0] pattern_list[2] = '{16'ha5a5, 16'h5a5a};

    task automatic registers_case();
        logic [15:0] value, pattern, codes, sequence_value, status;
        real         lock_ns, expected_count;

        // reset values
        reset_loop(400.0);
        foreach (writable_address[i]) begin
            read_register(writable_address[i], value);
            check(value == writable_reset[i],
                  $sformatf("register %h reads %h after reset, %h expected", writable_address[i],
                            value, writable_reset[i]));
        end
        read_register(4'hf, value);
        check(value == 16'd0, $sformatf("unused register f reads %h", value));

        // two patterns through every writable bit, bring-up enable kept low
        foreach (pattern_list[p]) begin
            foreach (writable_address[i]) begin
                pattern = pattern_list[p] & writable_mask[i] & 16'h7fff;
                write_register(writable_address[i], pattern);
                read_register(writable_address[i], value);
                check(value == pattern, $sformatf("register %h reads %h after writing %h",
                                                  writable_address[i], value, pattern));
            end
        end

        // code fields shared by the bring-up register
        write_register(4'h7, 16'h0b5a);
        read_register(4'h0, value);
        check(value == 16'h000a, $sformatf("band field reads %h", value));
        read_register(4'h1, value);
        check(value == 16'h0015, $sformatf("legs field reads %h", value));
        read_register(4'h2, value);
        check(value == 16'h0005, $sformatf("pump field reads %h", value));

        // read-only registers ignore writes
        read_register(ADDRESS_CODES, codes);
        for (int address = 4'ha; address <= 4'hd; address++)
            write_register(4'(address), 16'hffff);
        write_register(4'hf, 16'hffff);
        write_register(ADDRESS_CODES, 16'hffff);
        read_register(ADDRESS_CODES, value);
        check(value == codes,
              $sformatf("codes register %h after a write, %h before", value, codes));

        // a cold start from reset values, then the read-only registers
        reset_loop(400.0);
        wait_locked(COLD_LIMIT_US * 1.0e3, lock_ns);
        check(lock_ns >= 0.0, "no Locked after the register writes");
        read_register(ADDRESS_CODES, codes);
        check(codes == {1'b0, pump, band, 3'b000, 5'(legs(therm))},
              $sformatf("codes register %h, band %0d pump %0d legs %0d", codes, band, pump,
                        legs(therm)));
        read_register(ADDRESS_SEQUENCE, sequence_value);
        check(sequence_value[3:0] == 4'(STATE_TRACK) && sequence_value[15:7] == 9'd0,
              $sformatf("sequence register %h in lock", sequence_value));
        read_register(ADDRESS_STATUS, status);
        check(status[0] && !status[1] && status[2] && status[3] && !status[4] && !status[5]
              && status[7:6] == 2'b00,
              $sformatf("status %h in lock", status));
        read_register(ADDRESS_COUNT, value);
        expected_count = ring_mhz(band, 24.0, VMID) / 8.0 * 256.0 / 400.0;
        check(absolute(real'(value) - expected_count) <= 2.0,
              $sformatf("last window count %0d, ring gives %.1f at 24 legs", value,
                        expected_count));
    endtask

    // -------------------------------------------------------------------------
    // Case selection
    // -------------------------------------------------------------------------

    function automatic string set_of(input string name);
        if (name.substr(0, 13) == "boundary_slow_")
            set_of = "slow";
        else if (name.substr(0, 13) == "boundary_fast_")
            set_of = "fast";
        else if (name == "calibration_fails")
            set_of = "weak_legs";
        else
            set_of = "typical";
    endfunction

    initial begin
        rst_n          = 1'b0;
        standby        = 1'b0;
        reg_write      = 1'b0;
        reg_address    = 4'h0;
        reg_write_data = 16'h0000;
        release_delay  = 0.0;
        if (!$value$plusargs("case=%s", case_name))
            case_name = "none";
        #(20.0e3);

        check(SET_NAME == set_of(case_name),
              $sformatf("built with the %s set, the case needs the %s set", SET_NAME,
                        set_of(case_name)));

        if (case_name == "cold_250")
            cold_start(250.0, -1);
        else if (case_name == "cold_400")
            cold_start(400.0, -1);
        else if (case_name == "cold_500")
            cold_start(500.0, -1);
        else if (case_name == "calibration_fails")
            calibration_fails();
        else if (case_name == "boundary_slow_5")
            below_boundary(5, 105);
        else if (case_name == "boundary_slow_9")
            below_boundary(9, 109);
        else if (case_name == "boundary_slow_13")
            below_boundary(13, 113);
        else if (case_name == "boundary_fast_1")
            below_boundary(1, 201);
        else if (case_name == "boundary_fast_3")
            below_boundary(3, 203);
        else if (case_name == "boundary_fast_5")
            below_boundary(5, 205);
        else if (case_name == "lost_in_search")
            lose_in_measurement(1);
        else if (case_name == "lost_in_calibration")
            lose_in_measurement(7);
        else if (case_name == "lost_while_locked")
            lose_locked(1'b0);
        else if (case_name == "lost_while_locked_cold")
            lose_locked(1'b1);
        else if (case_name == "standby_in_search")
            standby_in_search();
        else if (case_name == "standby_phases")
            standby_phases(1'b0);
        else if (case_name == "standby_phases_cold")
            standby_phases(1'b1);
        else if (case_name == "standby_near_vhigh_250")
            standby_near(0.69, 250.0);
        else if (case_name == "standby_near_vhigh_500")
            standby_near(0.69, 500.0);
        else if (case_name == "standby_near_vlow_250")
            standby_near(0.26, 250.0);
        else if (case_name == "standby_near_vlow_500")
            standby_near(0.26, 500.0);
        else if (case_name == "short_reset")
            short_reset();
        else if (case_name == "holdoff_locked")
            holdoff_locked();
        else if (case_name == "reset_in_search")
            reset_in_search();
        else if (case_name == "thermometer_top")
            thermometer_end(1'b1);
        else if (case_name == "thermometer_bottom")
            thermometer_end(1'b0);
        else if (case_name == "registers")
            registers_case();
        else if (case_name == "bringup")
            bringup_case();
        else
            check(1'b0, "unknown case");
        finish_case();
    end

endmodule
