// -----------------------------------------------------------------------------
// cp_prop.sv: proportional charge pump
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module cp_prop
    import model_params::*;
(
    input  logic       up,
    input  logic       dn,
    input  logic       en,
    input  logic [2:0] pump,
    output real        pull
);

    // Current drawn out of iprop, which raises the ring current
    always @(up or dn or en or pump) begin
        real drawn, pushed;
        drawn  = up ? prop_up(pump) : 0.0;
        pushed = dn ? prop_down(pump) : 0.0;
        pull = en ? drawn - pushed : 0.0;
    end

    initial pull = 0.0;

endmodule
