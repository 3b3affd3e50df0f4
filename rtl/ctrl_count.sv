// -----------------------------------------------------------------------------
// ctrl_count.sv: feedback edge counter with Gray crossing
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module ctrl_count #(
    parameter int WIDTH = 12
) (
    input  logic             clk_ref,
    input  logic             clk_fb,
    input  logic             rst_n,

    input  logic             start,
    output logic [WIDTH-1:0] count
);

    // -------------------------------------------------------------------------
    // Feedback domain
    // -------------------------------------------------------------------------
    // The Gray copy is a register of its own, so exactly one bit changes at
    // each feedback edge and the reference side never samples a torn value.

    logic [WIDTH-1:0] fb_binary, fb_binary_next, fb_gray;

    assign fb_binary_next = fb_binary + 1'b1;

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // -------------------------------------------------------------------------
    // Reference domain
    // -------------------------------------------------------------------------

    logic [WIDTH-1:0] gray_meta, gray_sync, binary, edges, edges_start;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        gray_to_binary = gray;
        for (int i = WIDTH - 2; i >= 0; i--)
            gray_to_binary[i] = gray_to_binary[i+1] ^ gray[i];
    endfunction

    assign binary = gray_to_binary(gray_sync);

    // Window count
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            edges       <= '0;
            edges_start <= '0;
        end else begin
            edges <= binary;
            if (start)
                edges_start <= edges;
        end
    end

    assign count = edges - edges_start;

endmodule
