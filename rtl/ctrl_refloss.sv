// -----------------------------------------------------------------------------
// ctrl_refloss.sv: loss of reference and pump enable
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module ctrl_refloss (
    input  logic clk_ref,
    input  logic clk_fb,
    input  logic rst_n,

    input  logic detect,
    input  logic pump_allow,

    output logic ref_lost,
    output logic lost_sync,
    output logic pump_en
);

    // Feedback edges without a reference change before the flag. Tracking
    // runs within a few percent of the reference, so two quiet edges in a
    // row mean a missing reference edge. The search can run the feedback up
    // to about 3.6 times faster, so it waits for eight.
    localparam logic [3:0] TRACK_LIMIT  = 4'd2;
    localparam logic [3:0] SEARCH_LIMIT = 4'd8;

    // -------------------------------------------------------------------------
    // Reference toggle
    // -------------------------------------------------------------------------

    logic ref_toggle;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= !ref_toggle;
    end

    // -------------------------------------------------------------------------
    // Toggle seen from the feedback clock
    // -------------------------------------------------------------------------
    // The toggle is sampled on the falling feedback edge, which in lock sits
    // half a period away from the reference edge, and first used on the
    // rising edge. The half-period resolution time is at least 0.55 ns.
    // The detector is cleared while the divider is held, since the feedback
    // clock then stops.

    logic detect_n;
    logic sample_fall, sample, armed;
    logic [3:0] quiet, limit;
    logic pump_on;

    // The samples restart from zero after each release, so the short limit
    // waits for a first change of the toggle.
    assign detect_n = rst_n && detect;
    assign limit    = pump_on && armed ? TRACK_LIMIT : SEARCH_LIMIT;

    always_ff @(negedge clk_fb or negedge detect_n) begin
        if (!detect_n)
            sample_fall <= 1'b0;
        else
            sample_fall <= ref_toggle;
    end

    // Quiet edge count and flag
    always_ff @(posedge clk_fb or negedge detect_n) begin
        if (!detect_n) begin
            sample   <= 1'b0;
            quiet    <= '0;
            ref_lost <= 1'b0;
            armed    <= 1'b0;
        end else begin
            sample <= sample_fall;
            if (sample_fall != sample) begin
                quiet    <= '0;
                ref_lost <= 1'b0;
                armed    <= 1'b1;
            end else begin
                if (quiet != 4'hf)
                    quiet <= quiet + 4'd1;
                ref_lost <= ref_lost || quiet + 4'd1 >= limit;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Pump enable
    // -------------------------------------------------------------------------
    // pump_allow comes from the reference domain with the divider released on
    // the same edge, so no feedback edge arrives near its rise. The flag
    // clears the pumps asynchronously, and blocked keeps them off after the
    // reference returns until the sequencer has released PFD and divider again.

    logic blocked, run_n;

    assign run_n = pump_allow && !ref_lost;

    always_ff @(posedge clk_fb or negedge pump_allow) begin
        if (!pump_allow)
            blocked <= 1'b0;
        else if (ref_lost)
            blocked <= 1'b1;
    end

    always_ff @(posedge clk_fb or negedge run_n) begin
        if (!run_n)
            pump_on <= 1'b0;
        else
            pump_on <= !blocked;
    end

    assign pump_en = pump_on;

    // -------------------------------------------------------------------------
    // Flag in the reference domain
    // -------------------------------------------------------------------------
    // The flag stays high for at least one feedback cycle after the first
    // returning reference edge, so the first flop always catches it.

    logic lost_meta;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lost_meta <= 1'b0;
            lost_sync <= 1'b0;
        end else begin
            lost_meta <= ref_lost;
            lost_sync <= lost_meta;
        end
    end

endmodule
