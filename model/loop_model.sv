// -----------------------------------------------------------------------------
// loop_model.sv: loop of block models around the controller
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module loop_model
    import model_params::*;
#(
    parameter real HOLDOFF_LOCKED = 6000e-9
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        standby,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    input  real         release_delay,

    output logic        fb,
    output logic        locked,
    output logic        out_en,
    output logic        cal_fail,
    output logic        ref_lost,
    output logic [3:0]  band,
    output logic [30:0] therm,
    output logic [2:0]  pump,
    output real         vctrl,
    output real         frequency,
    output int          errors
);

    logic up, dn, window, above, below;
    logic ramp, pfd_rst, pump_en, park, osc_en, bias_en, bias_ready;
    real  int_current, pull, legs_effective;
    real  vhigh, vlow;

    // The ring alone follows the temperature and a relative frequency shift,
    // which a testbench sets here.
    real  temperature, shift;

    initial begin
        vhigh = VHIGH;
        vlow = VLOW;
        temperature = CORNER_TEMPERATURE;
        shift = 0.0;
    end

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    pll_ctrl controller (
        .clk_ref        (clk_ref),
        .clk_fb         (fb),
        .rst_n          (rst_n),
        .standby        (standby),
        .above          (above),
        .below          (below),
        .inside_window  (window),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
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
        .ref_lost       (ref_lost),
        .fast           (),
        .ref_en         ()
    );

    // -------------------------------------------------------------------------
    // Analog blocks
    // -------------------------------------------------------------------------

    bias bias_reference (
        .bias_en        (bias_en),
        .ready          (bias_ready)
    );

    ring oscillator (
        .osc_en         (osc_en),
        .bias_ready     (bias_ready),
        .band           (band),
        .therm          (therm),
        .ramp           (ramp),
        .vctrl          (vctrl),
        .pull           (pull),
        .temperature    (temperature),
        .shift          (shift),
        .divider_rst    (pfd_rst),
        .release_delay  (release_delay),
        .fb             (fb),
        .frequency      (frequency),
        .legs_effective (legs_effective)
    );

    pfd detector (
        .ref_clk        (clk_ref),
        .fb             (fb),
        .rst            (pfd_rst),
        .up             (up),
        .dn             (dn),
        .window         (window)
    );

    cp_int integral_pump (
        .up             (up),
        .dn             (dn),
        .en             (pump_en),
        .pump           (pump),
        .vctrl          (vctrl),
        .current        (int_current)
    );

    cp_prop proportional_pump (
        .up             (up),
        .dn             (dn),
        .en             (pump_en),
        .pump           (pump),
        .pull           (pull)
    );

    loop_filter #(
        .START          (VMID)
    ) filter (
        .current        (int_current),
        .park           (park),
        .vctrl          (vctrl)
    );

    comparator #(
        .OFFSET         (OFFSET_HIGH),
        .DELAY          (COMPARATOR_DELAY)
    ) compare_high (
        .inp            (vctrl),
        .inn            (vhigh),
        .clk            (clk_ref),
        .out            (above)
    );

    comparator #(
        .OFFSET         (OFFSET_LOW),
        .DELAY          (COMPARATOR_DELAY)
    ) compare_low (
        .inp            (vlow),
        .inn            (vctrl),
        .clk            (clk_ref),
        .out            (below)
    );

    // -------------------------------------------------------------------------
    // Assertions
    // -------------------------------------------------------------------------
    // Each failed rule adds one to errors, which the testbench reads.

    initial errors = 0;

    function automatic int leg_count(input logic [30:0] code);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 31; bit_index++)
            count += code[bit_index];
        return count;
    endfunction

    // Thermometer shape and one leg per decision while tracking
    int last_legs;
    initial last_legs = -1;

    always @(therm) begin
        int legs;
        legs = leg_count(therm);
        assert (therm == 31'((64'd1 << legs) - 1))
            else begin errors++; $display("assertion: thermometer %b is not ones from bit 0", therm); end
        if (pump_en && last_legs >= 0)
            assert (legs - last_legs <= 1 && last_legs - legs <= 1)
                else begin errors++; $display("assertion: legs stepped from %0d to %0d", last_legs, legs); end
        last_legs = legs;
    end

    // Hold-off between tracking steps
    int   cycles_since_step;
    real  last_step_time;
    logic tracking_step_seen;
    initial begin
        cycles_since_step = 0;
        last_step_time = 0.0;
        tracking_step_seen = 1'b0;
    end

    always @(posedge clk_ref) cycles_since_step++;

    always @(therm) begin
        if (pump_en && tracking_step_seen) begin
            if (!ramp)
                assert (cycles_since_step >= 128)
                    else begin errors++; $display("assertion: step %0d cycles after the last", cycles_since_step); end
            else
                assert ($realtime * 1e-12 - last_step_time >= 0.99 * HOLDOFF_LOCKED)
                    else begin errors++; $display("assertion: step %0.0f ns after the last",
                                                  ($realtime * 1e-12 - last_step_time) * 1e9); end
        end
        tracking_step_seen = pump_en;
        cycles_since_step = 0;
        last_step_time = $realtime * 1e-12;
    end

    // Band fixed while tracking
    logic [3:0] tracking_band;
    always @(posedge pump_en) tracking_band = band;
    // The reset clears band and pump_en in the same time step, so a band
    // change with rst_n low is not a change while tracking.
    always @(band)
        if (pump_en && rst_n)
            assert (band == tracking_band)
                else begin errors++; $display("assertion: band changed to %0d while tracking", band); end

    // Outputs gated until the first Locked after reset or standby
    logic lock_after_start;
    initial lock_after_start = 1'b0;
    always @(negedge rst_n or posedge standby) lock_after_start = 1'b0;
    always @(posedge locked) lock_after_start = 1'b1;
    // Locked and the output enable come from the same clock edge, so the
    // check waits 1 ps for both to settle.
    always @(posedge out_en) begin
        #1;
        assert (lock_after_start || locked)
            else begin errors++; $display("assertion: outputs opened before Locked at %0.3f ns (locked %b)", $realtime * 1e-3, locked); end
    end

    // Pumps off under loss of reference
    always @(posedge ref_lost or posedge pump_en) begin
        #1;
        assert (!(ref_lost && pump_en))
            else begin errors++; $display("assertion: pumps on with the reference lost"); end
    end

    // vctrl within the supply
    always @(vctrl)
        assert (vctrl > -1e-3 && vctrl < VDD + 1e-3)
            else begin errors++; $display("assertion: vctrl at %0.3f V", vctrl); end

endmodule
