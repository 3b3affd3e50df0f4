// -----------------------------------------------------------------------------
// sequence_tb.sv: search, calibration, standby and loss of reference
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module sequence_tb;

    localparam real F_BASE_MHZ   = 1500.0;
    localparam real BAND_MHZ     = 250.0;
    localparam real LEG_TYPICAL  = 25.1;
    localparam real RING_STEP_PS = 10.0;

    localparam int  START_NS      = 1000;
    localparam int  FILTER_NS     = 6000;

    localparam int  STATE_START   = 1;
    localparam int  STATE_MEASURE = 2;
    localparam int  STATE_TRACK   = 5;
    localparam int  STATE_STANDBY = 8;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    `include "ctrl_dut.svh"

    // -------------------------------------------------------------------------
    // Reference with a stop
    // -------------------------------------------------------------------------
    // A stopped reference finishes its high phase and stays low.

    real period_ps = 2500.0;
    bit  ref_on    = 1'b1;

    always begin
        #(period_ps / 2.0);
        if (ref_on || clk_ref)
            clk_ref = !clk_ref;
    end

    int ref_edges = 0;
    always @(posedge clk_ref) ref_edges++;

    // -------------------------------------------------------------------------
    // Ring and divide-by-8
    // -------------------------------------------------------------------------
    // The ring's frequency is linear in band and legs. The divider restarts
    // from its reset phase, so its first rising edge comes half a feedback
    // period after release.

    real leg_mhz  = LEG_TYPICAL;
    real fb_phase = 0.0;

    function automatic int legs(input logic [30:0] code);
        legs = 0;
        for (int i = 0; i < 31; i++)
            legs += (code[i] === 1'b1);
    endfunction

    function automatic real ring_mhz(input int band_code, input int legs_on);
        ring_mhz = F_BASE_MHZ + BAND_MHZ * band_code + leg_mhz * (legs_on - 16);
    endfunction

    real fb_advance = 0.0;

    always @(band or therm or leg_mhz)
        fb_advance = ring_mhz(band, legs(therm)) * 1.0e-6 * RING_STEP_PS / 8.0;

    always #(RING_STEP_PS) begin
        if (osc_en !== 1'b1 || pfd_rst !== 1'b0) begin
            fb_phase = 0.0;
            clk_fb   = 1'b0;
        end else begin
            fb_phase += fb_advance;
            if (fb_phase >= 1.0)
                fb_phase -= 1.0;
            clk_fb = fb_phase >= 0.5;
        end
    end

    // Window inside while the pumps run, comparators quiet
    bit window_ok = 1'b1;

    always @(posedge clk_ref)
        inside_window <= pump_en && window_ok;

    // -------------------------------------------------------------------------
    // Checks and helpers
    // -------------------------------------------------------------------------

    int failures = 0;

    task automatic check(input string name, input bit pass, input string detail);
        if (!pass) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk_ref);
    endtask

    `include "register_port.svh"

    function automatic logic [15:0] bringup_word(input int band_code, input int legs_on,
                                                 input int pump_code, input bit skip);
        bringup_word = {1'b1, skip, 2'b00, 3'(pump_code), 5'(legs_on), 4'(band_code)};
    endfunction

    // Waits for a state, at most limit reference cycles
    task automatic wait_state(input int state, input int limit, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < limit && !reached; i++) begin
            @(negedge clk_ref);
            reached = dut.state_code == 4'(state);
        end
    endtask

    // -------------------------------------------------------------------------
    // Filter bypass and local reference
    // -------------------------------------------------------------------------
    // fast may rise only with bias_en, at the first edge after a reset, and
    // ref_en must equal bias_en at all times.

    int  fast_rise_edge = -1;
    int  fast_fall_edge = -1;
    int  search_edge    = -1;
    int  fast_rises     = 0;
    time bias_rise_time = 0;

    always @(posedge bias_en) bias_rise_time = $time;

    always @(posedge fast) begin
        fast_rise_edge = ref_edges;
        fast_rises++;
        #1 check("fast_with_bias", bias_rise_time == $time - 1 && dut.state_code == 4'(STATE_START),
                 $sformatf("fast rose at %0d ps, bias_en at %0d ps", $time - 1, bias_rise_time));
    end

    always @(negedge fast) fast_fall_edge = ref_edges;

    always @(dut.state_code)
        if (dut.state_code == 4'(STATE_MEASURE) && search_edge < 0)
            search_edge = ref_edges;

    always @(ref_en or bias_en)
        #1 check("ref_en_with_bias", ref_en === bias_en,
                 $sformatf("ref_en %b bias_en %b", ref_en, bias_en));

    task automatic reset_controller(input real period, input real leg);
        fast_rise_edge = -1;
        fast_fall_edge = -1;
        search_edge    = -1;
        period_ps = period;
        leg_mhz   = leg;
        ref_on    = 1'b1;
        standby   = 1'b0;
        above     = 1'b0;
        below     = 1'b0;
        @(negedge clk_ref) rst_n = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
    endtask

    function automatic real scale(input int code);
        scale = 0.5 * 4.0 ** (code / 7.0);
    endfunction

    // Pump code and failure expected from the leg step, against code 2 at 25 MHz
    task automatic expected_gain(input real leg, output int code, output bit fail);
        real ratio, best;
        code = leg > 0.0 ? 0 : 7;
        best = leg > 0.0 ? 1.0e9 : 0.0;
        for (int k = 0; k < 8; k++) begin
            ratio = scale(k) * leg / (scale(2) * 25.0);
            if ((ratio > 1.0 ? ratio : 1.0 / ratio) < best) begin
                best = ratio > 1.0 ? ratio : 1.0 / ratio;
                code = k;
            end
        end
        ratio = scale(code) * leg / (scale(2) * 25.0);
        fail  = ratio > 1.15 || ratio < 0.85;
    endtask

    function automatic int nearest_band(input real target_mhz);
        real error, best;
        nearest_band = 0;
        best = 1.0e9;
        for (int b = 0; b < 16; b++) begin
            error = ring_mhz(b, 16) - target_mhz;
            error = error < 0.0 ? -error : error;
            if (error < best) begin
                best         = error;
                nearest_band = b;
            end
        end
    endfunction

    // -------------------------------------------------------------------------
    // Cold start through search and calibration
    // -------------------------------------------------------------------------
    // The track entry must come at exactly the cycle the step timing gives:
    // start, four search steps, one or two final counts, two calibration
    // counts, ten cycles of gain decision and one of PFD reset.

    task automatic cold_start(input string name, input real period, input int fref_register,
                              input real leg);
        int  band_expected, code_expected, settle, cycles_expected, final_steps, cycles;
        int  start_cycles, filter_cycles;
        bit  fail_expected, reached;
        int  first_edge;
        reset_controller(period, leg);
        @(posedge clk_ref) #1 first_edge = ref_edges;
        write_register(4'h3, 16'(fref_register));

        wait_state(STATE_TRACK, 6000, reached);
        check({name, "_tracks"}, reached, "no tracking within 6000 cycles");
        band_expected = nearest_band(8.0e6 / period);
        expected_gain(leg, code_expected, fail_expected);
        check({name, "_band"}, band == 4'(band_expected),
              $sformatf("band %0d, nearest %0d", band, band_expected));
        check({name, "_pump"}, pump == 3'(code_expected),
              $sformatf("pump %0d, expected %0d", pump, code_expected));
        check({name, "_cal_fail"}, cal_fail == fail_expected,
              $sformatf("cal_fail %b, expected %b", cal_fail, fail_expected));
        check({name, "_legs"}, legs(therm) == 16 && park == 1'b0,
              $sformatf("legs %0d park %b", legs(therm), park));

        // The search starts a cycle after fast falls, or at the end of the
        // start wait if that is later.
        settle          = (50 * fref_register + 999) / 1000;
        final_steps     = band_expected == 15 ? 1 : 2;
        filter_cycles   = (FILTER_NS * fref_register + 999) / 1000;
        start_cycles    = (START_NS * fref_register + 999) / 1000;
        if (filter_cycles + 1 > start_cycles)
            start_cycles = filter_cycles + 1;
        cycles_expected = start_cycles + 4 * (settle + 66)
                          + (final_steps + 2) * (settle + 258) + 11;
        cycles = ref_edges - first_edge;
        check({name, "_cycles"}, cycles == cycles_expected,
              $sformatf("tracking after %0d cycles, expected %0d", cycles, cycles_expected));
        $display("%s: tracking after %0d cycles of %.1f ps, band %0d, pump %0d, cal_fail %b",
                 name, cycles, period, band, pump, cal_fail);

        check({name, "_fast"}, fast_rise_edge == first_edge && !fast
              && fast_fall_edge - fast_rise_edge == filter_cycles
              && search_edge == fast_fall_edge + 1,
              $sformatf("fast from edge %0d to %0d, %0d cycles, search at %0d",
                        fast_rise_edge - first_edge, fast_fall_edge - first_edge,
                        filter_cycles, search_edge - first_edge));

        @(posedge pump_en);
        wait_cycles(40);
        check({name, "_locked"}, locked && out_en, "no Locked 40 cycles after pump_en");
    endtask

    // -------------------------------------------------------------------------
    // Bring-up start
    // -------------------------------------------------------------------------

    task automatic bringup_start();
        time edge_time, park_time, release_time;
        reset_controller(2500.0, LEG_TYPICAL);
        @(negedge clk_ref);
        rst_n          = 1'b0;
        reg_address    = 4'h7;
        reg_write_data = bringup_word(7, 18, 2, 1'b1);
        reg_write      = 1'b1;
        #(period_ps / 4.0) rst_n = 1'b1;
        @(posedge clk_ref) edge_time = $time;
        #1 reg_write = 1'b0;
        check("bringup_first_edge", park == 1'b0 && osc_en && bias_en && band == 4'd7
              && legs(therm) == 18 && pump == 3'd2,
              $sformatf("park %b osc_en %b band %0d legs %0d pump %0d",
                        park, osc_en, band, legs(therm), pump));
        park_time = $time;
        @(negedge pfd_rst) release_time = $time;
        check("bringup_release", release_time - edge_time == longint'(period_ps / 2.0)
              && !pump_en, $sformatf("PFD released %0d ps after the first edge",
                                     release_time - edge_time));
        @(posedge clk_fb) #1;
        check("bringup_pump_first_fb", pump_en, "pump_en low after the first feedback edge");
        wait_cycles(40);
        check("bringup_locked", locked && out_en && ramp, "no Locked 40 cycles after release");
    endtask

    // -------------------------------------------------------------------------
    // Standby from Locked and exit
    // -------------------------------------------------------------------------

    task automatic standby_cycle(input string name, input bit out_of_window);
        logic [30:0] therm_before;
        logic [3:0]  band_before;
        logic [2:0]  pump_before;
        int          gate_cycle, stop_cycle, steps_before;
        time         release_time;
        bit          reached;
        therm_before = therm;
        band_before  = band;
        pump_before  = pump;
        standby      = 1'b1;
        gate_cycle   = 0;
        while (out_en && gate_cycle < 10) begin
            @(negedge clk_ref);
            gate_cycle++;
        end
        check({name, "_gate"}, !out_en && osc_en && gate_cycle <= 3,
              $sformatf("out_en fell after %0d cycles, osc_en %b", gate_cycle, osc_en));
        stop_cycle = 0;
        while (osc_en && stop_cycle < 10) begin
            @(negedge clk_ref);
            stop_cycle++;
        end
        check({name, "_stop"}, !osc_en && !pump_en && pfd_rst && stop_cycle == 2 && !locked,
              $sformatf("osc_en fell %0d cycles after out_en, pump_en %b pfd_rst %b",
                        stop_cycle, pump_en, pfd_rst));
        wait_cycles(200);
        check({name, "_held"}, therm === therm_before && band == band_before
              && pump == pump_before && !park && bias_en && !out_en && !locked,
              $sformatf("codes moved or park %b bias_en %b out_en %b", park, bias_en, out_en));

        if (out_of_window) below = 1'b1;
        window_ok = 1'b0;
        standby   = 1'b0;
        @(posedge osc_en);
        if (out_of_window) begin
            @(posedge park);
            wait_cycles(10);
            check({name, "_parked"}, park && pfd_rst, "park released early");
            below = 1'b0;
            @(negedge park);
        end
        @(negedge pfd_rst) release_time = $time;
        check({name, "_release_edge"}, clk_ref == 1'b0 && !pump_en && !park,
              "PFD released away from a falling reference edge");
        @(posedge clk_fb) #1;
        check({name, "_pump_first_fb"}, pump_en, "pump_en low after the first feedback edge");

        // codes that had a Locked: comparators ignored for one locked
        // hold-off (6000 ns, 2400 cycles at 400 MHz), then a step at once
        steps_before = dut.step_count;
        above = 1'b1;
        wait_cycles(2380);
        check({name, "_ignored"}, dut.step_count == 8'(steps_before),
              "thermometer stepped inside the locked hold-off after exit");
        wait_cycles(40);
        above     = 1'b0;
        window_ok = 1'b1;
        check({name, "_after_holdoff"}, dut.step_count == 8'(steps_before + 1) && !ramp,
              $sformatf("%0d steps after the hold-off, ramp %b", dut.step_count - steps_before,
                        ramp));
        wait_state(STATE_TRACK, 10, reached);
        wait_cycles(40);
        check({name, "_relock"}, locked && out_en, "no Locked after exit");
    endtask

    // -------------------------------------------------------------------------
    // Loss of reference while Locked
    // -------------------------------------------------------------------------

    task automatic lose_reference(input string name);
        time missing, flagged, pump_off, lock_off;
        logic [30:0] therm_before;
        therm_before = therm;
        @(posedge clk_ref);
        ref_on  = 1'b0;
        missing = $time + longint'(period_ps);
        fork
            begin
                @(posedge ref_lost) flagged = $time;
            end
            begin
                @(negedge pump_en) pump_off = $time;
            end
            begin
                @(negedge locked) lock_off = $time;
            end
        join
        $display("%s: flag %0d ps after the missing reference edge, %.2f periods of a %.1f MHz feedback",
                 name, flagged - missing,
                 (flagged - missing) * ring_mhz(band, legs(therm)) / 8.0e6,
                 ring_mhz(band, legs(therm)) / 8.0);
        check({name, "_flag_time"}, flagged - missing <= 3 * longint'(8.0e6
              / ring_mhz(band, legs(therm))),
              $sformatf("flag %0d ps after the missing edge", flagged - missing));
        check({name, "_pumps_at_once"}, pump_off == flagged && lock_off == flagged,
              $sformatf("pump_en fell %0d ps, locked %0d ps after the flag",
                        pump_off - flagged, lock_off - flagged));
        #(50 * period_ps);
        check({name, "_held"}, !pump_en && !locked && ref_lost && therm === therm_before,
              "pumps or Locked back without a reference");

        ref_on = 1'b1;
        @(negedge ref_lost);
        @(posedge pfd_rst);
        check({name, "_restart"}, !pump_en, "pumps on while PFD and divider restart");
        @(negedge pfd_rst);
        check({name, "_release_edge"}, clk_ref == 1'b0, "release away from a falling edge");
        @(posedge clk_fb) #1;
        check({name, "_pump_back"}, pump_en, "pump_en low after the first feedback edge");
        wait_cycles(40);
        check({name, "_relock"}, locked, "no Locked after the reference returned");
    endtask

    // -------------------------------------------------------------------------
    // Interruptions of search and calibration
    // -------------------------------------------------------------------------

    task automatic interrupt(input string name, input int step, input bit by_standby);
        bit reached;
        int restarts = 0;
        reset_controller(2500.0, LEG_TYPICAL);
        while (!(dut.state_code == 4'(STATE_MEASURE) && dut.step_code == 3'(step)
                 && dut.sequence_control.phase == 1))
            @(negedge clk_ref);
        wait_cycles(30);
        if (by_standby) begin
            standby = 1'b1;
            wait_state(STATE_STANDBY, 20, reached);
            wait_cycles(100);
            standby = 1'b0;
        end else begin
            ref_on = 1'b0;
            #(40 * period_ps);
            ref_on = 1'b1;
            @(negedge dut.lost);
        end
        // the step that was cut must run again from the start of its group
        while (!(dut.state_code == 4'(STATE_MEASURE))) @(negedge clk_ref);
        check({name, "_rerun"}, dut.step_code == (step < 6 ? 3'd0 : 3'd6),
              $sformatf("resumed at step %0d", dut.step_code));
        wait_state(STATE_TRACK, 6000, reached);
        check({name, "_tracks"}, reached, "no tracking after the interruption");
        check({name, "_codes"}, band == 4'd7 && pump == 3'd2 && !cal_fail,
              $sformatf("band %0d pump %0d cal_fail %b", band, pump, cal_fail));
    endtask

    // -------------------------------------------------------------------------
    // Standby in the filter wait
    // -------------------------------------------------------------------------
    // The bias and the filter stay on in standby, so the wait runs on and
    // fast falls on time. The start wait is taken again after the exit.

    task automatic standby_in_filter();
        bit reached;
        int rises_before;
        reset_controller(2500.0, LEG_TYPICAL);
        rises_before = fast_rises;
        wait_cycles(200);
        check("filter_standby_fast", fast, "fast low 200 cycles into the filter wait");
        standby = 1'b1;
        wait_state(STATE_STANDBY, 20, reached);
        check("filter_standby_held", reached && fast && ref_en && bias_en && !osc_en,
              $sformatf("in standby fast %b ref_en %b bias_en %b osc_en %b", fast, ref_en,
                        bias_en, osc_en));
        wait_cycles(300);
        standby = 1'b0;
        wait_state(STATE_TRACK, 6000, reached);
        check("filter_standby_tracks", reached && band == 4'd7 && pump == 3'd2 && !cal_fail,
              $sformatf("band %0d pump %0d cal_fail %b", band, pump, cal_fail));
        check("filter_standby_wait", fast_rises == rises_before + 1
              && fast_fall_edge - fast_rise_edge == FILTER_NS * 400 / 1000
              && search_edge == fast_fall_edge + 1,
              $sformatf("fast rose %0d times, high %0d cycles, search %0d cycles after",
                        fast_rises - rises_before, fast_fall_edge - fast_rise_edge,
                        search_edge - fast_fall_edge));
    endtask

    // -------------------------------------------------------------------------
    // Comparators and the lock count
    // -------------------------------------------------------------------------
    // Until the loaded codes have had a Locked a cycle counts only while both
    // registered comparator decisions are quiet. A comparator
    // input that falls before an edge is registered at that edge, so the
    // count starts at the edge after it and Locked rises at the 33rd edge.

    int step_edges[$];
    int lock_rises     = 0;
    int lock_rise_edge = 0;
    int lock_falls     = 0;
    int inside_edges   = 0;

    always @(dut.step_count)
        if (dut.step_count != 8'd0)
            step_edges.push_back(ref_edges);

    always @(posedge locked) begin
        lock_rises++;
        lock_rise_edge = ref_edges;
    end
    always @(negedge locked) lock_falls++;
    always @(posedge clk_ref) if (inside_window) inside_edges++;

    task automatic drive_comparator(input bit use_below, input bit value);
        if (use_below)
            below = value;
        else
            above = value;
    endtask

    // Pre-lock steps at 128 cycles while a comparator is out, whatever the
    // window reports, then Locked 32 cycles after the decision falls
    task automatic outside_before_lock(input string name, input bit use_below, input int first,
                                       input int legs_start, input int cycles);
        int inside_before, rises_before, steps, wrong_intervals, since_step, quiet_edge;
        inside_before = inside_edges;
        rises_before  = lock_rises;
        wait_cycles(cycles);

        steps = step_edges.size() - first;
        wrong_intervals = 0;
        for (int i = first + 1; i < step_edges.size(); i++)
            if (step_edges[i] - step_edges[i - 1] != 128)
                wrong_intervals++;
        since_step = steps > 0 ? ref_edges - step_edges[step_edges.size() - 1] : -1;
        check({name, "_held"}, lock_rises == rises_before && !locked && !out_en && !ramp
              && inside_edges - inside_before >= cycles - 10,
              $sformatf("%0d Locked rises, out_en %b ramp %b, window inside %0d of %0d cycles",
                        lock_rises - rises_before, out_en, ramp, inside_edges - inside_before,
                        cycles));
        check({name, "_steps"}, steps >= cycles / 128 - 1 && wrong_intervals == 0
              && since_step >= 0 && since_step <= 128
              && legs(therm) == legs_start + (use_below ? -steps : steps),
              $sformatf("%0d steps, %0d not 128 cycles apart, last %0d cycles ago, %0d legs",
                        steps, wrong_intervals, since_step, legs(therm)));

        drive_comparator(use_below, 1'b0);
        quiet_edge = ref_edges + 1;
        wait_cycles(32);
        check({name, "_not_at_32"}, !locked && !out_en,
              "Locked 31 cycles after the registered decision fell");
        wait_cycles(1);
        check({name, "_lock_at_32"}, locked && out_en && ramp,
              "Locked missing 32 cycles after the registered decision fell");
        $display("%s: %0d pre-lock steps %0s, %0d legs, Locked %0d edges after the decision fell",
                 name, steps, wrong_intervals == 0 ? "128 cycles apart" : "at other spacings",
                 legs(therm), lock_rise_edge - quiet_edge);
    endtask

    task automatic prelock_outside(input string name, input bit use_below);
        int  first, falls_before, steps_before;
        reset_controller(2500.0, LEG_TYPICAL);
        window_ok = 1'b1;
        drive_comparator(use_below, 1'b1);
        first = step_edges.size();
        write_register(4'h7, bringup_word(7, 16, 2, 1'b1));
        @(posedge pump_en);
        outside_before_lock(name, use_below, first, 16, 600);

        // once Locked, the window alone counts
        falls_before = lock_falls;
        steps_before = step_edges.size();
        drive_comparator(use_below, 1'b1);
        wait_cycles(200);
        drive_comparator(use_below, 1'b0);
        drive_comparator(!use_below, 1'b1);
        wait_cycles(200);
        drive_comparator(!use_below, 1'b0);
        wait_cycles(4);
        check({name, "_held_locked"}, lock_falls == falls_before && locked && out_en,
              $sformatf("Locked fell %0d times with the window inside, out_en %b",
                        lock_falls - falls_before, out_en));
        $display("%s: Locked held through 400 cycles of comparator trips, %0d steps in them",
                 name, step_edges.size() - steps_before);
    endtask

    // Standby keeps the codes that had a Locked, so after its exit the window
    // alone counts. A comparator held out does not hold Locked back, and the
    // hold-off after exit is the locked one, so it steps a leg only when that
    // is over.
    task automatic standby_outside(input string name);
        int first, track_edge, wait_edges, step_edge, falls_before;
        check({name, "_from_locked"}, locked, "not Locked before standby");
        standby = 1'b1;
        @(negedge osc_en);
        wait_cycles(50);
        above     = 1'b1;
        window_ok = 1'b1;
        standby   = 1'b0;
        @(negedge park);
        track_edge = ref_edges;
        first = step_edges.size();
        @(posedge pump_en);
        wait_cycles(40);
        check({name, "_locked"}, locked && out_en && ramp && step_edges.size() == first,
              $sformatf("Locked %b out_en %b ramp %b, %0d steps, 40 cycles after the pumps",
                        locked, out_en, ramp, step_edges.size() - first));
        falls_before = lock_falls;
        wait_edges = 0;
        while (step_edges.size() == first && wait_edges < 3000) begin
            @(negedge clk_ref);
            wait_edges++;
        end
        // the hold-off register's 6000 ns are 2400 cycles at 400 MHz
        step_edge = step_edges.size() > first ? step_edges[first] - track_edge : -1;
        check({name, "_locked_holdoff"}, step_edge >= 2390 && step_edge <= 2410 && locked
              && lock_falls == falls_before,
              $sformatf("first step %0d cycles after the track entry, Locked %b, %0d falls",
                        step_edge, locked, lock_falls - falls_before));
        above = 1'b0;
        $display("%s: Locked %0d edges after the track entry with a comparator out, first step %0d cycles after the entry",
                 name, lock_rise_edge - track_edge, step_edge);
    endtask

    // A standby before the first Locked of the loaded codes leaves legs that
    // may still be due, so after its exit the comparators count again.
    task automatic prelock_standby(input string name);
        int first;
        reset_controller(2500.0, LEG_TYPICAL);
        window_ok = 1'b1;
        above     = 1'b1;
        write_register(4'h7, bringup_word(7, 16, 2, 1'b1));
        @(posedge pump_en);
        wait_cycles(200);
        check({name, "_unlocked"}, !locked && !out_en,
              "Locked with a comparator out before standby");
        standby = 1'b1;
        @(negedge osc_en);
        wait_cycles(50);
        standby = 1'b0;
        @(negedge park);
        first = step_edges.size();
        @(posedge pump_en);
        outside_before_lock(name, 1'b0, first, legs(therm), 600);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    logic [15:0] status;

    // A bench that hangs stops here without its result line
    initial begin
        #(2000.0 * 1.0e6);
        $display("FAIL watchdog: the sequence did not finish");
        $finish;
    end

    initial begin
        // band search and calibration at five references, both orders of
        // the final pair, and targets 1 and 2% below a band boundary
        cold_start("cold_250",      4000.0, 250, LEG_TYPICAL);
        cold_start("cold_320",      3125.0, 320, LEG_TYPICAL);
        cold_start("cold_400",      2500.0, 400, LEG_TYPICAL);
        cold_start("cold_460",      1.0e6 / 460.0, 460, LEG_TYPICAL);
        cold_start("cold_500",      2000.0, 500, LEG_TYPICAL);
        cold_start("below_edge_1",  8.0e6 / (0.99 * 3250.0), 402, LEG_TYPICAL);
        cold_start("below_edge_2",  8.0e6 / (0.98 * 3750.0), 459, LEG_TYPICAL);

        // gain calibration at 400 MHz
        cold_start("gain_14",       2500.0, 400, 14.0);
        cold_start("gain_40",       2500.0, 400, 40.0);
        cold_start("gain_9",        2500.0, 400, 9.0);
        cold_start("gain_50_fail",  2500.0, 400, 50.0);
        cold_start("gain_5_fail",   2500.0, 400, 5.0);
        cold_start("gain_zero",     2500.0, 400, 0.0);

        read_register(4'h5, status);
        check("status_cal_fail", status[1] && status[0] === locked,
              $sformatf("status %h", status));

        // bring-up, standby and loss of reference
        bringup_start();
        standby_cycle("standby", 1'b0);
        standby_cycle("standby_parked", 1'b1);
        lose_reference("ref_lost");
        read_register(4'h5, status);
        check("status_ref_lost", status[4], $sformatf("status %h", status));

        interrupt("search_lost",     1, 1'b0);
        interrupt("search_standby",  2, 1'b1);
        interrupt("final_lost",      5, 1'b0);
        interrupt("cal_lost",        7, 1'b0);
        interrupt("cal_standby",     6, 1'b1);
        standby_in_filter();

        // comparators against the PFD window before and after the first Locked
        prelock_outside("prelock_above", 1'b0);
        standby_outside("standby_above");
        prelock_standby("standby_before_lock");
        prelock_outside("prelock_below", 1'b1);

        check("known_outputs", ^{band, therm, pump, ramp, locked, out_en, pfd_rst, pump_en,
                                 park, cal_fail, osc_en, bias_en, fast, ref_en, ref_lost,
                                 reg_read_data} !== 1'bx, "unknown output bit");

        $display("sequence_failures = %0d", failures);
        $finish;
    end

endmodule
