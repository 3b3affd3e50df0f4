// -----------------------------------------------------------------------------
// comparator.sv: clocked window comparator
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module comparator #(
    parameter real OFFSET = 0.0,
    parameter real DELAY  = 0.0
) (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    output logic out
);

    // Decision on each rising clock edge, out DELAY later
    initial out = 1'b0;

    always @(posedge clk) begin
        logic decision;
        decision = inp - inn > OFFSET;
        out <= #(DELAY * 1e12) decision;
    end

endmodule
