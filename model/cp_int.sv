// -----------------------------------------------------------------------------
// cp_int.sv: integral charge pump
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module cp_int
    import model_params::*;
(
    input  logic       up,
    input  logic       dn,
    input  logic       en,
    input  logic [2:0] pump,
    input  real        vctrl,
    output real        current
);

    // Current into vctrl
    // Up and dn currents are tables against vctrl for each code, so the
    // mismatch between them is that of the cell. The standby leakage of every
    // device on vctrl belongs to loop_filter.
    // The charge that a compare at zero skew leaves on vctrl in the
    // transistor detector (edges, switches and comparator clocking) is
    // spread over the reset pulse, while up and dn overlap. The loop then
    // settles at the phase error that cancels it.
    always @(up or dn or en or pump or vctrl) begin
        real source, sink, overlap;
        source  = up ? int_up(pump, vctrl) : 0.0;
        sink    = dn ? int_down(pump, vctrl) : 0.0;
        overlap = up && dn ? overlap_charge(pump) / PFD_RESET : 0.0;
        current = en ? source - sink + overlap : 0.0;
    end

    initial current = 0.0;

endmodule
