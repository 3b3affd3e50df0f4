// -----------------------------------------------------------------------------
// plan_params.svh: loop model parameters typed from the plan
// -----------------------------------------------------------------------------
// These are plan values, not simulated. The logic bench has no device corner,
// so the slow and fast sets only scale the typical set to the spread that the
// plan names (frequencies 0.75 and 1.3 times, gains about 0.65 times at slow
// near 4 GHz). WEAK_LEGS shrinks the leg step below what gain calibration
// can correct.

`timescale 1ps/1fs

package model_params;

    // -------------------------------------------------------------------------
    // Parameter set
    // -------------------------------------------------------------------------

`ifdef SLOW
    localparam string SET_NAME        = "slow";
    localparam real   FREQUENCY_SCALE = 0.75;
    localparam real   LEG_SCALE       = 0.80;
    localparam real   GAIN_SCALE      = 0.80;
`elsif FAST
    localparam string SET_NAME        = "fast";
    localparam real   FREQUENCY_SCALE = 1.30;
    localparam real   LEG_SCALE       = 1.10;
    localparam real   GAIN_SCALE      = 1.10;
`elsif WEAK_LEGS
    localparam string SET_NAME        = "weak_legs";
    localparam real   FREQUENCY_SCALE = 1.00;
    localparam real   LEG_SCALE       = 0.10;
    localparam real   GAIN_SCALE      = 1.00;
`else
    localparam string SET_NAME        = "typical";
    localparam real   FREQUENCY_SCALE = 1.00;
    localparam real   LEG_SCALE       = 1.00;
    localparam real   GAIN_SCALE      = 1.00;
`endif

    // -------------------------------------------------------------------------
    // Scalars
    // -------------------------------------------------------------------------

    localparam real VDD              = 0.70;
    localparam real C_I              = 2.0e-12;
    localparam real VHIGH            = 0.70 * VDD;
    localparam real VLOW             = 0.25 * VDD;
    localparam real VMID             = 0.5 * (VHIGH + VLOW);
    localparam real PARK_RESISTANCE  = 20.0e3;
    localparam real OFFSET_HIGH      = 0.0;
    localparam real OFFSET_LOW       = 0.0;
    localparam real COMPARATOR_DELAY = 300.0e-12;
    localparam real PFD_RESET        = 45.0e-12;
    localparam real WINDOW_LEAD      = 100.0e-12;
    localparam real WINDOW_LAG       = 100.0e-12;
    localparam real DIVIDER_DELAY    = 70.0e-12;
    localparam real RESTART          = 5.0e-9;
    localparam real BIAS_START       = 150.0e-9;
    localparam real RAMP_TAU         = 1.5e-6;

    // No fixed-code drift in the plan set
    localparam real CORNER_TEMPERATURE = 25.0;
    localparam real RING_DRIFT_LINEAR  = 0.0;
    localparam real RING_DRIFT_SQUARE  = 0.0;

    // -------------------------------------------------------------------------
    // Ring and tail
    // -------------------------------------------------------------------------
    // The cubic and the band gains are fitted by hand to the plan's budget at
    // mid-scale and vmid: band b at 1.75 + 0.23 b GHz, and a leg step that
    // rises from 20 MHz at 2 GHz to 25 MHz at 4 GHz. The fine gain is 6.5
    // legs per volt (K_VV 130 to 160 MHz/V over 2 to 4 GHz). The mirror gain
    // of 4 on a 50 uA proportional pump gives 12.8 leg steps of kick at code
    // 2, which is 320 MHz where the leg step is 25 MHz, the controller's
    // nominal leg.

    localparam real RING_C0          = -1.154086 + $ln(FREQUENCY_SCALE);
    localparam real RING_C1          = 2.736972;
    localparam real RING_C2          = -0.990533;
    localparam real RING_C3          = 0.161099;
    localparam real RING_CURRENT_MIN = 1.9e-3;
    localparam real RING_CURRENT_MAX = 9.0e-3;

    localparam real TAIL_REFERENCE   = 2.0e-3;
    localparam real LEG_CURRENT      = 15.625e-6 * LEG_SCALE;
    localparam real FINE_GAIN        = 6.5 * 15.625e-6 * GAIN_SCALE;
    localparam real MIRROR_GAIN      = 4.0 * GAIN_SCALE;

    function automatic real band_gain(input logic [3:0] band);
        case (band)
            4'd0:    return 1.173170;
            4'd1:    return 1.285774;
            4'd2:    return 1.403802;
            4'd3:    return 1.528169;
            4'd4:    return 1.659723;
            4'd5:    return 1.799249;
            4'd6:    return 1.947451;
            4'd7:    return 2.104925;
            4'd8:    return 2.272122;
            4'd9:    return 2.449304;
            4'd10:   return 2.636503;
            4'd11:   return 2.833493;
            4'd12:   return 3.039777;
            4'd13:   return 3.254593;
            4'd14:   return 3.476957;
            default: return 3.705716;
        endcase
    endfunction

    function automatic real leg_delta(input real legs);
        return (legs - 16.0) * LEG_CURRENT;
    endfunction

    function automatic real fine_delta(input real v);
        return (v - VMID) * FINE_GAIN;
    endfunction

    function automatic real prop_delta(input real drawn);
        return drawn * MIRROR_GAIN;
    endfunction

    // The plan names no tail step when ramp rises.
    function automatic real ramp_rise(input real legs);
        return 0.0;
    endfunction

    // -------------------------------------------------------------------------
    // Pumps
    // -------------------------------------------------------------------------
    // Both pumps scale by 0.5 * 4^(code/7) against code 2 (I_I 40 uA, I_P
    // 50 uA). The integral pump is 4% mismatched and loses its current over
    // the last 100 mV to either rail.

    localparam real INTEGRAL_CODE2     = 40.0e-6;
    localparam real PROPORTIONAL_CODE2 = 50.0e-6;
    localparam real RAIL_MARGIN        = 0.1;

    function automatic real pump_scale(input logic [2:0] code);
        return 4.0 ** ((real'(code) - 2.0) / 7.0);
    endfunction

    function automatic real headroom(input real v);
        return v <= 0.0 ? 0.0 : v >= RAIL_MARGIN ? 1.0 : v / RAIL_MARGIN;
    endfunction

    function automatic real int_up(input logic [2:0] code, input real v);
        return 1.02 * INTEGRAL_CODE2 * pump_scale(code) * headroom(VDD - v);
    endfunction

    function automatic real int_down(input logic [2:0] code, input real v);
        return 0.98 * INTEGRAL_CODE2 * pump_scale(code) * headroom(v);
    endfunction

    function automatic real prop_up(input logic [2:0] code);
        return PROPORTIONAL_CODE2 * pump_scale(code);
    endfunction

    function automatic real prop_down(input logic [2:0] code);
        return PROPORTIONAL_CODE2 * pump_scale(code);
    endfunction

    // The plan puts no charge on vctrl from a compare at zero skew
    function automatic real overlap_charge(input logic [2:0] code);
        return 0.0;
    endfunction

    // Standby leakage of 2 nA at vmid, towards ground
    function automatic real leak(input real v);
        return -2.0e-9 * v / VMID;
    endfunction

endpackage
