// -----------------------------------------------------------------------------
// loop_filter.sv: loop capacitor, its leakage and the park switch
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module loop_filter
    import model_params::*;
#(
    parameter real START = 0.0
) (
    input  real  current,
    input  logic park,
    output real  vctrl
);

    // C_I dv/dt = current + leak(v) + park (vmid - v) / R_park
    // Each step is taken with the current and park of its start. Steps are
    // chosen so that v moves by at most STEP_VOLTS between updates,
    // and a change of the pump current or of park ends a step at once.
    localparam real STEP_VOLTS = 1e-3;
    localparam real QUIET_STEP = 50e-9;

    real  last_time, applied;
    logic parked;
    event changed;

    initial begin
        vctrl = START;
        last_time = 0.0;
        applied = 0.0;
        parked = 1'b0;
    end

    function automatic real step_length(input real drive);
        real length;
        length = QUIET_STEP;
        if (drive != 0.0)
            length = STEP_VOLTS * C_I / (drive < 0.0 ? -drive : drive);
        if (parked)
            length = 0.5 * PARK_RESISTANCE * C_I;
        return length < QUIET_STEP ? length : QUIET_STEP;
    endfunction

    task automatic integrate(input real span);
        real drive, settle;
        drive = applied + leak(vctrl);
        if (parked) begin
            settle = $exp(-span / (PARK_RESISTANCE * C_I));
            vctrl = VMID + drive * PARK_RESISTANCE
                  + (vctrl - VMID - drive * PARK_RESISTANCE) * settle;
        end else
            vctrl = vctrl + drive * span / C_I;
    endtask

    task automatic advance();
        real now;
        now = $realtime * 1e-12;
        if (now > last_time)
            integrate(now - last_time);
        last_time = now;
        applied = current;
        parked = park;
    endtask

    always @(current or park) ->changed;

    always begin
        real wait_time;
        wait_time = step_length(applied + leak(vctrl));
        fork
            #(wait_time * 1e12);
            @(changed);
        join_any
        disable fork;
        advance();
    end

    // Long holds
    // A standby of a millisecond is jumped in one call, in steps of 1 us,
    // with the pumps off and park open.
    task automatic hold_for(input real span);
        real done;
        advance();
        done = 0.0;
        while (done < span) begin
            integrate(span - done < 1e-6 ? span - done : 1e-6);
            done = done + 1e-6;
        end
    endtask

endmodule
