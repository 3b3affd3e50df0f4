// -----------------------------------------------------------------------------
// ctrl_lock.sv: lock detection from the PFD window
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module ctrl_lock (
    input  logic clk,
    input  logic rst_n,

    input  logic enable,
    input  logic forget,
    input  logic inside_window,
    input  logic outside,

    output logic locked,
    output logic lock_seen
);

    localparam int LOCK_CYCLES = 32;

    logic [4:0] inside_count;
    logic       counting, lock_now;

    // Locked rises on the 32nd consecutive cycle inside the window. Until
    // the first Locked a cycle counts only while both comparators also
    // report vctrl between the thresholds, so the outputs open and the legs
    // start to ramp with the integral path clear of the rails.
    assign counting = enable && !forget && inside_window
                      && (lock_seen || !outside);
    assign lock_now = counting && inside_count == 5'(LOCK_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inside_count <= '0;
            locked       <= 1'b0;
            lock_seen    <= 1'b0;
        end else begin
            if (counting && !lock_now)
                inside_count <= inside_count + 5'd1;
            else if (!counting)
                inside_count <= '0;

            locked    <= lock_now;
            lock_seen <= !forget && (lock_seen || lock_now);
        end
    end

endmodule
