// -----------------------------------------------------------------------------
// reset_tb.sv: unknown-output check after reset
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

    localparam int PERIOD_PS = 2500;

    // -------------------------------------------------------------------------
    // Controller with idle inputs
    // -------------------------------------------------------------------------

    `include "ctrl_dut.svh"

    // -------------------------------------------------------------------------
    // Unknown bits, port by port
    // -------------------------------------------------------------------------

    int unknown_outputs = 0;

    task automatic count_unknown(input string phase, input string name,
                                 input logic [31:0] value, input int width);
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN %s %s[%0d] = %b", phase, name, i, value[i]);
            end
    endtask

    task automatic check_outputs(input string phase);
        count_unknown(phase, "reg_read_data", 32'(reg_read_data), 16);
        count_unknown(phase, "band",          32'(band),          4);
        count_unknown(phase, "therm",         32'(therm),         31);
        count_unknown(phase, "pump",          32'(pump),          3);
        count_unknown(phase, "ramp",          32'(ramp),          1);
        count_unknown(phase, "locked",        32'(locked),        1);
        count_unknown(phase, "out_en",        32'(out_en),        1);
        count_unknown(phase, "pfd_rst",       32'(pfd_rst),       1);
        count_unknown(phase, "pump_en",       32'(pump_en),       1);
        count_unknown(phase, "park",          32'(park),          1);
        count_unknown(phase, "cal_fail",      32'(cal_fail),      1);
        count_unknown(phase, "osc_en",        32'(osc_en),        1);
        count_unknown(phase, "bias_en",       32'(bias_en),       1);
        count_unknown(phase, "fast",          32'(fast),          1);
        count_unknown(phase, "ref_en",        32'(ref_en),        1);
        count_unknown(phase, "ref_lost",      32'(ref_lost),      1);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // Both clocks stay still through reset, so every output must take its
    // value from the asynchronous reset alone. The feedback clock then runs
    // as fast as the reference, as it does once the divider is released.

    initial begin
        #(PERIOD_PS) rst_n = 1'b0;
        #(PERIOD_PS) check_outputs("in_reset");

        rst_n = 1'b1;
        repeat (8) begin
            #(PERIOD_PS / 2) {clk_ref, clk_fb} = 2'b11;
            #(PERIOD_PS / 2) {clk_ref, clk_fb} = 2'b00;
        end
        check_outputs("after_reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
