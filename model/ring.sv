// -----------------------------------------------------------------------------
// ring.sv: ring oscillator, tail and divide-by-8
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module ring
    import model_params::*;
(
    input  logic        osc_en,
    input  logic        bias_ready,
    input  logic [3:0]  band,
    input  logic [30:0] therm,
    input  logic        ramp,
    input  real         vctrl,
    input  real         pull,
    input  real         temperature,
    input  real         shift,
    input  logic        divider_rst,
    input  real         release_delay,
    output logic        fb,
    output real         frequency,
    output real         legs_effective
);

    // f = F(gain[band] * S(legs, vctrl, pull, rise)) * D(temperature) * (1 + shift)
    // F is the ring's frequency against its vtop current, a cubic in
    // log-log, and S is the tail current at the nominal band. The legs pass
    // through the ramp filter when ramp is high and switch at once when low.
    // When ramp rises the tail steps by the fitted ramp_rise at the legs of
    // that moment, and the step decays with the ramp filter's RAMP_TAU.
    // D is the fixed-code drift against the corner's own temperature, a
    // quadratic in the offset from it, and 1 at that temperature. shift is a
    // relative change of the frequency that a testbench sets, for a slow
    // drift of the ring from any cause, and is 0 otherwise.

    function automatic real tail_current(input real legs, input real v, input real drawn,
                                         input real rise);
        return band_gain(band) * (TAIL_REFERENCE + leg_delta(legs) + fine_delta(v) + prop_delta(drawn)
                                  + rise);
    endfunction

    function automatic real ring_frequency(input real current);
        real x, clipped, slope, value;
        clipped = current < RING_CURRENT_MIN ? RING_CURRENT_MIN
                : current > RING_CURRENT_MAX ? RING_CURRENT_MAX : current;
        x = $ln(clipped / 1e-3);
        value = RING_C0 + x * (RING_C1 + x * (RING_C2 + x * RING_C3));
        slope = RING_C1 + x * (2.0 * RING_C2 + x * 3.0 * RING_C3);
        value = value + slope * ($ln((current > 1e-9 ? current : 1e-9) / 1e-3) - x);
        return $exp(value) * 1e9;
    endfunction

    function automatic real drift(input real celsius);
        real offset;
        offset = celsius - CORNER_TEMPERATURE;
        return 1.0 + offset * (RING_DRIFT_LINEAR + offset * RING_DRIFT_SQUARE);
    endfunction

    function automatic int leg_count(input logic [30:0] code);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 31; bit_index++)
            count += code[bit_index];
        return count;
    endfunction

    // -------------------------------------------------------------------------
    // Phase
    // -------------------------------------------------------------------------
    // phase counts ring cycles since the ring last started; I tap edges sit
    // at whole cycles. The divider's output rises at the fourth tap edge
    // after its reset is released and toggles every four edges after that.
    // release_delay moves that first edge later, so that a testbench can
    // start the loop from any phase error.

    localparam real RAMP_STEP  = 10e-9;
    localparam real LONG_WAIT  = 1e-6;
    localparam real RISE_FLOOR = 1e-9;

    real  phase, last_time, start_time, next_toggle, legs;
    real  rise_step, rise_time, rise_offset;
    logic running, start_pending, divider_free, divided;
    event changed;

    initial begin
        phase = 0.0;
        last_time = 0.0;
        start_time = 0.0;
        next_toggle = 0.0;
        running = 1'b0;
        start_pending = 1'b0;
        divider_free = 1'b0;
        legs_effective = 16.0;
        rise_step = 0.0;
        rise_time = 0.0;
        rise_offset = 0.0;
        frequency = 0.0;
        divided = 1'b0;
        fb = 1'b0;
    end

    task automatic advance();
        real now, span;
        logic started;
        now = $realtime * 1e-12;
        span = now - last_time;
        if (running && span > 0.0)
            phase = phase + frequency * span;
        if (ramp && span > 0.0)
            legs_effective = legs + (legs_effective - legs) * $exp(-span / RAMP_TAU);
        else if (!ramp)
            legs_effective = legs;
        rise_offset = ramp ? rise_step * $exp(-(now - rise_time) / RAMP_TAU) : 0.0;
        last_time = now;

        if (!(osc_en && bias_ready)) begin
            running = 1'b0;
            start_pending = 1'b0;
        end
        started = start_pending && now >= start_time;
        if (started) begin
            running = 1'b1;
            start_pending = 1'b0;
        end
        frequency = running ? ring_frequency(tail_current(legs_effective, vctrl, pull, rise_offset))
                              * drift(temperature) * (1.0 + shift) : 0.0;

        // A negative restart time, a ring whose first cycles run ahead of
        // its settled frequency, starts at once with its phase moved on.
        if (started) begin
            phase = RESTART < 0.0 ? -RESTART * frequency : 0.0;
            next_toggle = 4.0 + release_delay * frequency;
        end
    endtask

    // Start after the restart time
    always @(posedge osc_en or posedge bias_ready) begin
        if (osc_en && bias_ready && !running) begin
            start_pending = 1'b1;
            start_time = $realtime * 1e-12 + (RESTART > 0.0 ? RESTART : 0.0);
            if (RESTART > 0.0)
                #(RESTART * 1e12);
            ->changed;
        end
    end

    always @(negedge osc_en or negedge bias_ready or band or negedge ramp or vctrl or pull
             or temperature or shift)
        ->changed;

    // Ramp rise
    always @(posedge ramp) begin
        rise_step = ramp_rise(legs);
        rise_time = $realtime * 1e-12;
        ->changed;
    end

    // The leg count is kept, since it is read at every step.
    initial legs = 16.0;
    always @(therm) begin
        legs = leg_count(therm);
        ->changed;
    end

    // Divider
    always @(divider_rst) begin
        if (divider_rst) begin
            divider_free = 1'b0;
            divided = 1'b0;
            fb <= #(DIVIDER_DELAY * 1e12) 1'b0;
        end else begin
            advance();
            divider_free = 1'b1;
            next_toggle = $floor(phase) + 4.0 + release_delay * frequency;
        end
        ->changed;
    end

    always begin
        real wait_time;
        wait_time = LONG_WAIT;
        if (running && divider_free && frequency > 0.0)
            wait_time = (next_toggle - phase) / frequency;
        if (ramp && (legs_effective - legs > 1e-3 || legs - legs_effective > 1e-3
                     || rise_offset > RISE_FLOOR || rise_offset < -RISE_FLOOR)
                && wait_time > RAMP_STEP)
            wait_time = RAMP_STEP;
        if (wait_time < 1e-15)
            wait_time = 1e-15;
        fork
            #(wait_time * 1e12);
            @(changed);
        join_any
        disable fork;
        advance();
        if (running && divider_free && phase >= next_toggle - 1e-9) begin
            divided = !divided;
            fb <= #(DIVIDER_DELAY * 1e12) divided;
            next_toggle = next_toggle + 4.0;
        end
    end

endmodule
