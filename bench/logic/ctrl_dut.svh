// -----------------------------------------------------------------------------
// ctrl_dut.svh: controller under test and its signals
// -----------------------------------------------------------------------------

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

    pll_ctrl dut (.*);
