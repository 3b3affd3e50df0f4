// -----------------------------------------------------------------------------
// ctrl_lock.sv: lock detection from the PFD window
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module ctrl_lock (
    input  logic clk,
    input  logic rst_n,

    input  logic enable,
    input  logic forget,
    input  logic load,
    input  logic inside_window,
    input  logic outside,

    output logic locked,
    output logic lock_seen,
    output logic codes_locked
);

    localparam int LOCK_CYCLES = 32;

    logic [4:0] inside_count;
    logic       counting, lock_now;

    // Locked rises on the 32nd consecutive cycle inside the window. Until
    // the codes that the search, calibration or a bring-up write loaded have
    // had a Locked, a cycle counts only while both comparators also report
    // vctrl between the thresholds, since legs may still be due: the outputs
    // then open and the legs start to ramp with the integral path clear of
    // the rails. Standby keeps the codes and codes_locked, so after its exit
    // the window alone counts, and a comparator that the phase pull-in trips
    // does not hold Locked back.
    assign counting = enable && !forget && inside_window
                      && (codes_locked || !outside);
    assign lock_now = counting && inside_count == 5'(LOCK_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inside_count <= '0;
            locked       <= 1'b0;
            lock_seen    <= 1'b0;
            codes_locked <= 1'b0;
        end else begin
            if (counting && !lock_now)
                inside_count <= inside_count + 5'd1;
            else if (!counting)
                inside_count <= '0;

            locked       <= lock_now;
            lock_seen    <= !forget && (lock_seen || lock_now);
            codes_locked <= !load && (codes_locked || lock_now);
        end
    end

endmodule
