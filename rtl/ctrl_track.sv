// -----------------------------------------------------------------------------
// ctrl_track.sv: thermometer tracking with hold-off
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module ctrl_track #(
    parameter int THERM_RESET
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        load,
    input  logic        hold,
    input  logic        enable,
    input  logic        freeze,
    input  logic        above,
    input  logic        below,
    input  logic        lock_seen,
    input  logic        codes_locked,

    input  logic [4:0]  load_legs,
    input  logic [8:0]  fref_mhz,
    input  logic [15:0] holdoff_ns,
    input  logic        cal_fail_set,
    input  logic        cal_fail_clear,

    output logic [30:0] therm,
    output logic [4:0]  therm_count,
    output logic [7:0]  step_count,
    output logic        cal_fail,
    output logic        outside
);

    localparam int          PRELOCK_HOLDOFF = 128;
    localparam logic [30:0] THERM_ALL       = '1;

    // -------------------------------------------------------------------------
    // Comparator decisions
    // -------------------------------------------------------------------------

    logic above_q, below_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            above_q <= 1'b0;
            below_q <= 1'b0;
        end else begin
            above_q <= above;
            below_q <= below;
        end
    end

    logic step_up, step_down;

    assign step_up   = above_q && !below_q;
    assign step_down = below_q && !above_q;
    assign outside   = above_q || below_q;

    // -------------------------------------------------------------------------
    // Hold-off timer
    // -------------------------------------------------------------------------
    // Before the first lock the timer counts reference cycles. After it, every
    // cycle adds 1000 and the hold-off ends when the sum reaches the hold-off
    // in ns times the reference frequency in MHz, which needs no divider. The
    // product is registered to keep the multiplier out of the decision path.
    // A hold-off that the sequencer starts (standby exit, loss of reference)
    // while the codes have had a Locked is the locked one (long_hold), so the
    // comparators are ignored while the phase is pulled in again; the steps
    // after it, until a new Locked, come at the pre-lock spacing.

    logic        holding, long_hold, locked_timing;
    logic [25:0] elapsed, elapsed_next, holdoff_product, holdoff_limit;
    logic        holdoff_over, decide;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            holdoff_product <= '0;
        else
            holdoff_product <= 26'(holdoff_ns) * 26'(fref_mhz);
    end

    assign locked_timing = lock_seen || long_hold;
    assign holdoff_limit = locked_timing ? holdoff_product : 26'(PRELOCK_HOLDOFF);
    assign elapsed_next  = elapsed + (locked_timing ? 26'd1000 : 26'd1);
    assign holdoff_over  = elapsed_next >= holdoff_limit;

    // Standby entry clears lock_seen, which would end a locked hold-off at
    // once, so decisions stop at the gate edge while the pumps still run.
    assign decide = enable && !freeze && (step_up || step_down)
                    && (!holding || holdoff_over);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holding   <= 1'b0;
            long_hold <= 1'b0;
            elapsed   <= '0;
        end else if (hold) begin
            holding   <= 1'b1;
            long_hold <= codes_locked;
            elapsed   <= '0;
        end else if (load) begin
            holding   <= 1'b0;
            long_hold <= 1'b0;
            elapsed   <= '0;
        end else if (decide) begin
            holding   <= 1'b1;
            long_hold <= 1'b0;
            elapsed   <= '0;
        end else if (holding) begin
            holding   <= !holdoff_over;
            long_hold <= long_hold && !holdoff_over;
            elapsed   <= elapsed_next;
        end
    end

    // -------------------------------------------------------------------------
    // Thermometer code
    // -------------------------------------------------------------------------
    // The code is a shift register, so exactly one leg changes on a step and
    // the legs never see a decoding glitch.

    logic at_top, at_bottom;

    assign at_top    = therm[30];
    assign at_bottom = !therm[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm       <= ~(THERM_ALL << THERM_RESET);
            therm_count <= 5'(THERM_RESET);
        end else if (load) begin
            therm       <= ~(THERM_ALL << load_legs);
            therm_count <= load_legs;
        end else if (decide && step_up && !at_top) begin
            therm       <= {therm[29:0], 1'b1};
            therm_count <= therm_count + 5'd1;
        end else if (decide && step_down && !at_bottom) begin
            therm       <= {1'b0, therm[30:1]};
            therm_count <= therm_count - 5'd1;
        end
    end

    // -------------------------------------------------------------------------
    // Step count and end of range
    // -------------------------------------------------------------------------

    logic blocked;

    assign blocked = step_up ? at_top : at_bottom;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_count <= '0;
            cal_fail   <= 1'b0;
        end else begin
            if (decide && !blocked && step_count != 8'hff)
                step_count <= step_count + 8'd1;

            if ((decide && blocked) || cal_fail_set)
                cal_fail <= 1'b1;
            else if (cal_fail_clear)
                cal_fail <= 1'b0;
        end
    end

endmodule
