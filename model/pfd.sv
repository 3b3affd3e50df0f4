// -----------------------------------------------------------------------------
// pfd.sv: phase-frequency detector with lock window
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module pfd
    import model_params::*;
(
    input  logic ref_clk,
    input  logic fb,
    input  logic rst,
    output logic up,
    output logic dn,
    output logic window
);

    real ref_time, fb_time;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        window = 1'b0;
    end

    // Flops
    // An edge that finds its own flop still set means the other input missed
    // a cycle, so the pair is outside the window.
    always @(posedge ref_clk) begin
        if (!rst) begin
            if (up)
                window = 1'b0;
            up = 1'b1;
            ref_time = $realtime * 1e-12;
        end
    end

    always @(posedge fb) begin
        if (!rst) begin
            if (dn)
                window = 1'b0;
            dn = 1'b1;
            fb_time = $realtime * 1e-12;
        end
    end

    // Delayed reset and window
    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            window = fb_time - ref_time >= -WINDOW_LEAD && fb_time - ref_time <= WINDOW_LAG;
            #(PFD_RESET * 1e12);
            up = 1'b0;
            dn = 1'b0;
        end
    end

    always @(posedge rst) begin
        up = 1'b0;
        dn = 1'b0;
        window = 1'b0;
    end

endmodule
