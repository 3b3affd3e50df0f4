// -----------------------------------------------------------------------------
// ctrl_cosim.sv: controller wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

// d_cosim takes the ports in this order, inputs first, every vector MSB first
module ctrl_cosim #(
    parameter int BAND_PRESET  = 8,
    parameter int THERM_PRESET = 16,
    parameter int PUMP_PRESET  = 3,
    parameter int FREF_MHZ     = 400,
    parameter int FILTER_NS    = 0,
    parameter bit SKIP_START   = 1'b1,
    parameter bit START_LOCKED = 1'b0
) (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        above,
    input  logic        below,
    input  logic        inside_window,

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

    // d_cosim sets every input to 0 before the first process waits, so a
    // reset held low from time zero is never seen as an edge. The reset is
    // therefore pulsed at 1 ps and follows rst_n from 2 ps on.
    logic reset_n;

    initial begin
        reset_n = 1'b1;
        #1 reset_n = 1'b0;
        #1 reset_n = rst_n;
        forever @(rst_n) reset_n = rst_n;
    end

    // -------------------------------------------------------------------------
    // Bring-up write
    // -------------------------------------------------------------------------
    // The write is held from reset to the first reference edge, where the
    // controller takes it in the same cycle and starts tracking from the
    // presets, as the loop bench expects.

    localparam logic [15:0] BRINGUP = {1'b1, SKIP_START, 2'b00, 3'(PUMP_PRESET),
                                       5'(THERM_PRESET), 4'(BAND_PRESET)};

    logic        written;
    logic [15:0] reg_read_data;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            written <= 1'b0;
        else
            written <= 1'b1;
    end

    // -------------------------------------------------------------------------
    // Start in Locked
    // -------------------------------------------------------------------------
    // The ten-cycle run starts from the locked state: lock seen (ramp high,
    // outputs open) and park low from time zero, the pumps enabled and idle
    // under the PFD reset until the divider runs, and after the bring-up
    // edge, which loads the codes and clears the hold-off, the lock count
    // full and a hold-off just begun. Each forced variable keeps its value
    // after the release until the controller assigns it again. park must
    // stay low, because in reset it ties vctrl to vmid.

    initial if (START_LOCKED) begin
        force controller.sequence_control.park = 1'b0;
        force controller.lock.lock_seen = 1'b1;
        force controller.pump_allow = 1'b1;
        force controller.reference_loss.pump_on = 1'b1;
        force controller.reference_loss.blocked = 1'b0;

        @(posedge clk_ref);
        #1;
        force controller.lock.inside_count = 5'd31;
        force controller.lock.locked = 1'b1;
        force controller.track.holding = 1'b1;
        force controller.track.elapsed = '0;
        #1;
        release controller.sequence_control.park;
        release controller.lock.lock_seen;
        release controller.lock.inside_count;
        release controller.lock.locked;
        release controller.track.holding;
        release controller.track.elapsed;

        @(posedge clk_fb);
        #1;
        release controller.pump_allow;
        release controller.reference_loss.pump_on;
        release controller.reference_loss.blocked;
    end

    // The presets are also the reset codes, so the codes hold still from
    // time zero and the bench sees no code step at the first edge. The loop
    // bench starts the tail's filter from its DC solution, so the filter wait
    // is 0 unless the build sets it.
    pll_ctrl #(
        .BAND_RESET     (BAND_PRESET),
        .THERM_RESET    (THERM_PRESET),
        .PUMP_RESET     (PUMP_PRESET),
        .FREF_RESET     (FREF_MHZ),
        .FILTER_RESET   (FILTER_NS)
    ) controller (
        .clk_ref        (clk_ref),
        .clk_fb         (clk_fb),
        .rst_n          (reset_n),
        .standby        (1'b0),
        .above          (above),
        .below          (below),
        .inside_window  (inside_window),
        .reg_write      (!written),
        .reg_address    (4'h7),
        .reg_write_data (BRINGUP),
        .reg_read_data  (reg_read_data),
        .band           (band),
        .therm          (therm),
        .pump           (pump),
        .ramp           (ramp),
        .locked         (locked),
        .out_en         (out_en),
        .pfd_rst        (pfd_rst),
        .pump_en        (pump_en),
        .park           (park),
        .cal_fail       (cal_fail),
        .osc_en         (osc_en),
        .bias_en        (bias_en),
        .fast           (fast),
        .ref_en         (ref_en),
        .ref_lost       (ref_lost)
    );

endmodule
