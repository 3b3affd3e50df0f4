// -----------------------------------------------------------------------------
// ctrl_locked_tb.sv: co-simulation wrapper started in Locked
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module ctrl_locked_tb #(
    parameter bit LOCKED = 1'b1
);

    logic        clk_ref, clk_fb, rst_n, above, below, inside_window;
    logic [3:0]  band;
    logic [30:0] therm;
    logic [2:0]  pump;
    logic        ramp, locked, out_en, pfd_rst, pump_en, park, cal_fail, osc_en, bias_en;
    logic        fast, ref_en, ref_lost;

    ctrl_cosim #(
        .BAND_PRESET  (7),
        .THERM_PRESET (20),
        .PUMP_PRESET  (4),
        .START_LOCKED (LOCKED)
    ) wrapper (.*);

    // reference from 200 ps, feedback from 2.7 ns, both at 400 MHz
    initial begin
        clk_ref = 1'b0;
        #200;
        forever begin
            clk_ref = 1'b1;
            #1250;
            clk_ref = 1'b0;
            #1250;
        end
    end

    initial begin
        clk_fb = 1'b0;
        #2700;
        forever begin
            clk_fb = 1'b1;
            #1250;
            clk_fb = 1'b0;
            #1250;
        end
    end

    // vctrl leaves the window upwards at 20 ns, inside the hold-off
    initial begin
        rst_n = 1'b0;
        above = 1'b0;
        below = 1'b0;
        inside_window = 1'b1;
        #70 rst_n = 1'b1;
        #19930 above = 1'b1;
    end

    initial begin
        #100;
        $display("result start ramp %b out_en %b pump_en %b park %b", ramp, out_en, pump_en, park);
        #4900;
        $display("result locked ramp %b out_en %b pump_en %b locked %b pfd_rst %b osc_en %b",
                 ramp, out_en, pump_en, locked, pfd_rst, osc_en);
        $display("result codes band %0d legs %0d pump %0d", band, $countones(therm), pump);
        #95000;
        $display("result held ramp %b out_en %b pump_en %b locked %b legs %0d", ramp, out_en,
                 pump_en, locked, $countones(therm));
        $finish;
    end

endmodule
