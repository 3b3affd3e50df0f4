// -----------------------------------------------------------------------------
// steps_tb.sv: controller sequence recorded for the steps bench
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module steps_tb #(
    parameter int BAND_RESET = 8,
    parameter int BAND_BRINGUP = 7
);

    localparam int PERIOD_PS = 2000;
    localparam int FREF_MHZ  = 500;
    localparam int FB_LAG_PS = 300;

    localparam logic [3:0] ADDRESS_FREF    = 4'h3;
    localparam logic [3:0] ADDRESS_BRINGUP = 4'h7;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic        clk_ref        = 1'b0;
    logic        clk_fb         = 1'b0;
    logic        rst_n          = 1'b1;
    logic        standby        = 1'b0;
    logic        above          = 1'b0;
    logic        below          = 1'b0;
    logic        inside_window  = 1'b0;
    logic        reg_write      = 1'b0;
    logic [3:0]  reg_address    = 4'h0;
    logic [15:0] reg_write_data = 16'h0000;
    logic [15:0] reg_read_data;
    logic [3:0]  band;
    logic [30:0] therm;
    logic [2:0]  pump;
    logic        ramp, locked, out_en, pfd_rst, pump_en, park, cal_fail, osc_en;
    logic        bias_en, fast, ref_en, ref_lost;

    // The steps deck holds the bias and the tail's filter at their DC
    // values, with fast low, so the filter wait is left out here.
    pll_ctrl #(
        .BAND_RESET   (BAND_RESET),
        .FILTER_RESET (0)
    ) dut (.*);

    always #(PERIOD_PS / 2) clk_ref = !clk_ref;

    // Feedback in lock: the reference edges a little late, while the ring
    // runs and the divider is released
    always @(clk_ref) begin
        #(FB_LAG_PS);
        clk_fb = clk_ref && osc_en === 1'b1 && pfd_rst === 1'b0;
    end

    // -------------------------------------------------------------------------
    // Recording
    // -------------------------------------------------------------------------

    integer record;
    string  record_name;

    initial begin
        if (!$value$plusargs("record=%s", record_name)) begin
            $display("error: no +record=FILE");
            $fatal(1);
        end
        record = $fopen(record_name, "w");
        $fdisplay(record, "time_ps osc_en out_en band therm ramp pfd_rst locked");
    end

    // Strobed, so that a row shows the values settled at the end of its time step
    always @(osc_en or out_en or band or therm or ramp or pfd_rst or locked)
        $fstrobe(record, "%0d %b %b %0d %08h %b %b %b", $time, osc_en, out_en, band,
                  therm, ramp, pfd_rst, locked);

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(negedge clk_ref);
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        @(negedge clk_ref);
        reg_write      = 1'b0;
    endtask

    task automatic pulse_above;
        @(negedge clk_ref);
        above = 1'b1;
        @(negedge clk_ref);
        above = 1'b0;
    endtask

    task automatic pulse_below;
        @(negedge clk_ref);
        below = 1'b1;
        @(negedge clk_ref);
        below = 1'b0;
    endtask

    // A sequence that waits for an output that never comes must not run on
    // with the clock for ever.
    initial begin
        #(20_000_000);
        $display("error: the sequence did not finish within 20 us");
        $fatal(1);
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // The bring-up write is held through reset, so the controller takes it at
    // its first edge and loads the bring-up band at the end of the start wait.
    // The run with the other reset band stops after that band step.

    // The reset falls at 1 ps, so that its edge sets every output.
    initial begin
        #1 rst_n = 1'b0;
        reg_address    = ADDRESS_BRINGUP;
        reg_write_data = {1'b1, 1'b0, 2'b00, 3'd2, 5'd16, 4'(BAND_BRINGUP)};
        reg_write      = 1'b1;
        cycles(4);
        rst_n = 1'b1;
        cycles(1);
        reg_write = 1'b0;
        write_register(ADDRESS_FREF, 16'(FREF_MHZ));

        // band step at the end of the start wait
        wait (band == 4'(BAND_BRINGUP));
        wait (pfd_rst == 1'b0);
        cycles(50);
        if (BAND_RESET != 8) begin
            $fclose(record);
            $finish;
        end

        // legs at once, before the first Locked
        pulse_above();
        cycles(200);
        pulse_below();
        cycles(200);

        // Locked opens the outputs and the leg ramp
        inside_window = 1'b1;
        wait (out_en == 1'b1);
        cycles(100);

        // long standby
        standby = 1'b1;
        wait (osc_en == 1'b0);
        cycles(500);
        standby = 1'b0;
        wait (out_en == 1'b1);

        // a ramped leg after the exit hold-off, then the shortest standby
        wait (dut.track.holding == 1'b0);
        cycles(100);
        pulse_above();
        cycles(2);
        @(negedge clk_ref);
        standby = 1'b1;
        @(negedge clk_ref);
        standby = 1'b0;
        wait (osc_en == 1'b0);
        wait (osc_en == 1'b1);
        wait (out_en == 1'b1);
        cycles(20);
        $fclose(record);
        $finish;
    end

endmodule
