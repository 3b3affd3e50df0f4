// -----------------------------------------------------------------------------
// ctrl_registers.sv: controller register block
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module ctrl_registers #(
    parameter int BAND_RESET,
    parameter int THERM_RESET,
    parameter int PUMP_RESET,
    parameter int FREF_RESET,
    parameter int HOLDOFF_RESET,
    parameter int START_RESET,
    parameter int FILTER_RESET,
    parameter int LEG_RESET
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    input  logic        locked,
    input  logic        cal_fail,
    input  logic        lock_seen,
    input  logic        lost,
    input  logic [3:0]  state_code,
    input  logic [2:0]  step_code,
    input  logic [7:0]  step_count,
    input  logic [4:0]  therm_count,
    input  logic [3:0]  band,
    input  logic [2:0]  pump,
    input  logic [11:0] last_count,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,

    output logic        bringup_enable,
    output logic        bringup_skip,
    output logic [3:0]  bringup_band,
    output logic [4:0]  bringup_legs,
    output logic [2:0]  bringup_pump,
    output logic [8:0]  fref_mhz,
    output logic [15:0] holdoff_ns,
    output logic [15:0] start_ns,
    output logic [15:0] filter_ns,
    output logic [9:0]  leg_nominal,
    output logic        cal_fail_clear
);

    // -------------------------------------------------------------------------
    // Address map
    // -------------------------------------------------------------------------

    localparam logic [3:0] ADDRESS_BAND     = 4'h0;
    localparam logic [3:0] ADDRESS_THERM    = 4'h1;
    localparam logic [3:0] ADDRESS_PUMP     = 4'h2;
    localparam logic [3:0] ADDRESS_FREF     = 4'h3;
    localparam logic [3:0] ADDRESS_HOLDOFF  = 4'h4;
    localparam logic [3:0] ADDRESS_STATUS   = 4'h5;
    localparam logic [3:0] ADDRESS_CODES    = 4'h6;
    localparam logic [3:0] ADDRESS_BRINGUP  = 4'h7;
    localparam logic [3:0] ADDRESS_START    = 4'h8;
    localparam logic [3:0] ADDRESS_LEG      = 4'h9;
    localparam logic [3:0] ADDRESS_SEQUENCE = 4'ha;
    localparam logic [3:0] ADDRESS_COUNT    = 4'hb;
    localparam logic [3:0] ADDRESS_LOW      = 4'hc;
    localparam logic [3:0] ADDRESS_HIGH     = 4'hd;
    localparam logic [3:0] ADDRESS_FILTER   = 4'he;

    localparam int STATE_STANDBY = 8;
    localparam int STATE_TRACK   = 5;

    // -------------------------------------------------------------------------
    // Bring-up codes
    // -------------------------------------------------------------------------
    // The sequencer sees a write in the cycle it is made, so a bring-up
    // written during reset is taken at the first reference edge.

    logic       enable_q, skip_q;
    logic [3:0] band_q;
    logic [4:0] legs_q;
    logic [2:0] pump_q;

    logic write_band, write_legs, write_pump, write_bringup;

    assign write_band    = reg_write && reg_address == ADDRESS_BAND;
    assign write_legs    = reg_write && reg_address == ADDRESS_THERM;
    assign write_pump    = reg_write && reg_address == ADDRESS_PUMP;
    assign write_bringup = reg_write && reg_address == ADDRESS_BRINGUP;

    assign bringup_enable = write_bringup ? reg_write_data[15] : enable_q;
    assign bringup_skip   = write_bringup ? reg_write_data[14] : skip_q;
    assign bringup_band   = write_bringup ? reg_write_data[3:0]
                          : write_band    ? reg_write_data[3:0] : band_q;
    assign bringup_legs   = write_bringup ? reg_write_data[8:4]
                          : write_legs    ? reg_write_data[4:0] : legs_q;
    assign bringup_pump   = write_bringup ? reg_write_data[11:9]
                          : write_pump    ? reg_write_data[2:0] : pump_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_q <= 1'b0;
            skip_q   <= 1'b0;
            band_q   <= 4'(BAND_RESET);
            legs_q   <= 5'(THERM_RESET);
            pump_q   <= 3'(PUMP_RESET);
        end else begin
            enable_q <= bringup_enable;
            skip_q   <= bringup_skip;
            band_q   <= bringup_band;
            legs_q   <= bringup_legs;
            pump_q   <= bringup_pump;
        end
    end

    // -------------------------------------------------------------------------
    // Other writable registers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fref_mhz    <= 9'(FREF_RESET);
            holdoff_ns  <= 16'(HOLDOFF_RESET);
            start_ns    <= 16'(START_RESET);
            filter_ns   <= 16'(FILTER_RESET);
            leg_nominal <= 10'(LEG_RESET);
        end else if (reg_write) begin
            case (reg_address)
                ADDRESS_FREF:    fref_mhz    <= reg_write_data[8:0];
                ADDRESS_HOLDOFF: holdoff_ns  <= reg_write_data;
                ADDRESS_START:   start_ns    <= reg_write_data;
                ADDRESS_FILTER:  filter_ns   <= reg_write_data;
                ADDRESS_LEG:     leg_nominal <= reg_write_data[9:0];
                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Sticky flags
    // -------------------------------------------------------------------------
    // Writing a one to status bit 1 clears the calibration failure, and to
    // bit 4 the loss of reference.

    logic status_write, lost_seen;

    assign status_write   = reg_write && reg_address == ADDRESS_STATUS;
    assign cal_fail_clear = status_write && reg_write_data[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lost_seen <= 1'b0;
        else if (lost)
            lost_seen <= 1'b1;
        else if (status_write && reg_write_data[4])
            lost_seen <= 1'b0;
    end

    // -------------------------------------------------------------------------
    // Registered read
    // -------------------------------------------------------------------------

    logic tracking, standby_active;

    assign tracking       = state_code == 4'(STATE_TRACK);
    assign standby_active = state_code == 4'(STATE_STANDBY);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_read_data <= '0;
        else
            case (reg_address)
                ADDRESS_BAND:     reg_read_data <= {12'b0, band_q};
                ADDRESS_THERM:    reg_read_data <= {11'b0, legs_q};
                ADDRESS_PUMP:     reg_read_data <= {13'b0, pump_q};
                ADDRESS_FREF:     reg_read_data <= {7'b0, fref_mhz};
                ADDRESS_HOLDOFF:  reg_read_data <= holdoff_ns;
                ADDRESS_STATUS:   reg_read_data <= {step_count, 2'b0, standby_active,
                                                    lost_seen, tracking, lock_seen,
                                                    cal_fail, locked};
                ADDRESS_CODES:    reg_read_data <= {1'b0, pump, band, 3'b0, therm_count};
                ADDRESS_BRINGUP:  reg_read_data <= {enable_q, skip_q, 2'b0, pump_q,
                                                    legs_q, band_q};
                ADDRESS_START:    reg_read_data <= start_ns;
                ADDRESS_LEG:      reg_read_data <= {6'b0, leg_nominal};
                ADDRESS_SEQUENCE: reg_read_data <= {9'b0, step_code, state_code};
                ADDRESS_COUNT:    reg_read_data <= {4'b0, last_count};
                ADDRESS_LOW:      reg_read_data <= {4'b0, count_low};
                ADDRESS_HIGH:     reg_read_data <= {4'b0, count_high};
                ADDRESS_FILTER:   reg_read_data <= filter_ns;
                default:          reg_read_data <= '0;
            endcase
    end

endmodule
