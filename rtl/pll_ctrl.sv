// -----------------------------------------------------------------------------
// pll_ctrl.sv: PLL controller top
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module pll_ctrl #(
    parameter int BAND_RESET    = 8,
    parameter int THERM_RESET   = 16,
    parameter int PUMP_RESET    = 3,
    parameter int FREF_RESET    = 400,
    parameter int HOLDOFF_RESET = 6000,
    parameter int START_RESET   = 1000,
    parameter int FILTER_RESET  = 6000,
    parameter int LEG_RESET     = 246
) (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        standby,

    input  logic        above,
    input  logic        below,
    input  logic        inside_window,

    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    output logic [3:0]  band,
    output logic [30:0] therm,
    output logic [2:0]  pump,
    output logic        ramp,
    output logic        locked,
    output logic        out_en,
    output logic        pfd_rst,
    output logic        pump_en,
    output logic        park,
    output logic        cal_fail,
    output logic        osc_en,
    output logic        bias_en,
    output logic        fast,
    output logic        ref_en,
    output logic        ref_lost
);

    logic        bringup_enable, bringup_skip;
    logic [3:0]  bringup_band;
    logic [4:0]  bringup_legs;
    logic [2:0]  bringup_pump;
    logic [8:0]  fref_mhz;
    logic [15:0] holdoff_ns, start_ns, filter_ns;
    logic [9:0]  leg_nominal;
    logic        cal_fail_clear, cal_fail_set;

    logic [11:0] count, last_count, count_low, count_high;
    logic        count_start;
    logic        gain_start, gain_done, gain_fail;
    logic [2:0]  gain_code;

    logic        therm_load, holdoff_start, lock_forget;
    logic [4:0]  therm_legs, therm_count;
    logic [7:0]  step_count;
    logic        pfd_hold, track_run, lost;
    logic        locked_count, lock_seen, codes_locked, outside;
    logic [3:0]  state_code;
    logic [2:0]  step_code;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    ctrl_sequence #(
        .BAND_RESET     (BAND_RESET),
        .PUMP_RESET     (PUMP_RESET),
        .FREF_RESET     (FREF_RESET),
        .START_RESET    (START_RESET),
        .FILTER_RESET   (FILTER_RESET)
    ) sequence_control (
        .clk            (clk_ref),
        .rst_n          (rst_n),
        .standby        (standby),
        .lost           (lost),
        .above          (above),
        .below          (below),
        .fref_mhz       (fref_mhz),
        .start_ns       (start_ns),
        .filter_ns      (filter_ns),
        .bringup_enable (bringup_enable),
        .bringup_skip   (bringup_skip),
        .bringup_band   (bringup_band),
        .bringup_legs   (bringup_legs),
        .bringup_pump   (bringup_pump),
        .count          (count),
        .count_start    (count_start),
        .gain_start     (gain_start),
        .gain_done      (gain_done),
        .gain_code      (gain_code),
        .gain_fail      (gain_fail),
        .band           (band),
        .pump           (pump),
        .therm_load     (therm_load),
        .therm_legs     (therm_legs),
        .holdoff_start  (holdoff_start),
        .lock_forget    (lock_forget),
        .cal_fail_set   (cal_fail_set),
        .osc_en         (osc_en),
        .bias_en        (bias_en),
        .fast           (fast),
        .park           (park),
        .pfd_hold       (pfd_hold),
        .track_run      (track_run),
        .state_code     (state_code),
        .step_code      (step_code),
        .last_count     (last_count),
        .count_low      (count_low),
        .count_high     (count_high)
    );

    // The tail's local reference and its filter run whenever the bias does,
    // in standby and under loss of reference too.
    assign ref_en = bias_en;

    // -------------------------------------------------------------------------
    // PFD, divider and pump release
    // -------------------------------------------------------------------------
    // The release is taken on the falling reference edge, so the first rising
    // edge that the PFD sees comes half a period after its reset has gone and
    // cannot race it.

    logic divider_run, pump_allow;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            divider_run <= 1'b0;
            pump_allow  <= 1'b0;
        end else begin
            divider_run <= !pfd_hold;
            pump_allow  <= track_run;
        end
    end

    assign pfd_rst = !divider_run;

    // -------------------------------------------------------------------------
    // Feedback clock
    // -------------------------------------------------------------------------

    ctrl_count #(
        .WIDTH          (12)
    ) feedback_count (
        .clk_ref        (clk_ref),
        .clk_fb         (clk_fb),
        .rst_n          (rst_n),
        .start          (count_start),
        .count          (count)
    );

    ctrl_refloss reference_loss (
        .clk_ref        (clk_ref),
        .clk_fb         (clk_fb),
        .rst_n          (rst_n),
        .detect         (divider_run),
        .pump_allow     (pump_allow),
        .ref_lost       (ref_lost),
        .lost_sync      (lost),
        .pump_en        (pump_en)
    );

    // -------------------------------------------------------------------------
    // Gain calibration
    // -------------------------------------------------------------------------

    ctrl_gain gain (
        .clk            (clk_ref),
        .rst_n          (rst_n),
        .start          (gain_start),
        .count_low      (count_low),
        .count_high     (count_high),
        .fref_mhz       (fref_mhz),
        .leg_nominal    (leg_nominal),
        .done           (gain_done),
        .code           (gain_code),
        .fail           (gain_fail)
    );

    // -------------------------------------------------------------------------
    // Tracking and lock
    // -------------------------------------------------------------------------

    ctrl_track #(
        .THERM_RESET    (THERM_RESET)
    ) track (
        .clk            (clk_ref),
        .rst_n          (rst_n),
        .load           (therm_load),
        .hold           (holdoff_start),
        .enable         (pump_allow),
        .freeze         (lock_forget),
        .above          (above),
        .below          (below),
        .lock_seen      (lock_seen),
        .codes_locked   (codes_locked),
        .load_legs      (therm_legs),
        .fref_mhz       (fref_mhz),
        .holdoff_ns     (holdoff_ns),
        .cal_fail_set   (cal_fail_set),
        .cal_fail_clear (cal_fail_clear),
        .therm          (therm),
        .therm_count    (therm_count),
        .step_count     (step_count),
        .cal_fail       (cal_fail),
        .outside        (outside)
    );

    ctrl_lock lock (
        .clk            (clk_ref),
        .rst_n          (rst_n),
        .enable         (pump_allow),
        .forget         (lock_forget),
        .load           (therm_load),
        .inside_window  (inside_window),
        .outside        (outside),
        .locked         (locked_count),
        .lock_seen      (lock_seen),
        .codes_locked   (codes_locked)
    );

    // Locked needs the pumps on, so a loss of reference clears it at once,
    // without a reference edge.
    assign locked = locked_count && pump_en;

    // Outputs stay gated from reset or standby until the next Locked, which
    // comes well after the ring has settled, and ramped leg steps start at
    // the same edge.
    assign out_en = lock_seen;
    assign ramp   = lock_seen;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    ctrl_registers #(
        .BAND_RESET     (BAND_RESET),
        .THERM_RESET    (THERM_RESET),
        .PUMP_RESET     (PUMP_RESET),
        .FREF_RESET     (FREF_RESET),
        .HOLDOFF_RESET  (HOLDOFF_RESET),
        .START_RESET    (START_RESET),
        .FILTER_RESET   (FILTER_RESET),
        .LEG_RESET      (LEG_RESET)
    ) registers (
        .clk            (clk_ref),
        .rst_n          (rst_n),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .locked         (locked),
        .cal_fail       (cal_fail),
        .lock_seen      (lock_seen),
        .lost           (lost),
        .state_code     (state_code),
        .step_code      (step_code),
        .step_count     (step_count),
        .therm_count    (therm_count),
        .band           (band),
        .pump           (pump),
        .last_count     (last_count),
        .count_low      (count_low),
        .count_high     (count_high),
        .bringup_enable (bringup_enable),
        .bringup_skip   (bringup_skip),
        .bringup_band   (bringup_band),
        .bringup_legs   (bringup_legs),
        .bringup_pump   (bringup_pump),
        .fref_mhz       (fref_mhz),
        .holdoff_ns     (holdoff_ns),
        .start_ns       (start_ns),
        .filter_ns      (filter_ns),
        .leg_nominal    (leg_nominal),
        .cal_fail_clear (cal_fail_clear)
    );

endmodule
