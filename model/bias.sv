// -----------------------------------------------------------------------------
// bias.sv: bias reference start-up
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module bias
    import model_params::*;
(
    input  logic bias_en,
    output logic ready
);

    // The bias starts BIAS_START after its enable and stops at once.
    initial ready = 1'b0;

    always @(bias_en) begin
        if (!bias_en)
            ready = 1'b0;
        else begin
            #(BIAS_START * 1e12);
            ready = bias_en;
        end
    end

endmodule
