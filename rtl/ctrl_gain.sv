// -----------------------------------------------------------------------------
// ctrl_gain.sv: pump code from the measured leg step
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module ctrl_gain (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    input  logic [8:0]  fref_mhz,
    input  logic [9:0]  leg_nominal,

    output logic        done,
    output logic [2:0]  code,
    output logic        fail
);

    // -------------------------------------------------------------------------
    // Thresholds
    // -------------------------------------------------------------------------
    // The count difference times fref is 512 times the leg step in MHz, and
    // leg_nominal is the leg step that suits code 2, in units of 0.1 MHz. A
    // boundary is leg_nominal * round(3276.8 * ratio), against 64 times the
    // product. Ratios 1 to 7 sit at the geometric midpoints of the scale
    // table, 0.5 * 4^(code/7). Ratio 0 is where code 0 leaves the loop gain
    // 15% high, and ratio 8 where code 7 leaves it 15% low.

    function automatic logic [12:0] boundary(input logic [3:0] index);
        case (index)
            4'd0:    boundary = 13'd5600;
            4'd1:    boundary = 13'd4410;
            4'd2:    boundary = 13'd3618;
            4'd3:    boundary = 13'd2968;
            4'd4:    boundary = 13'd2435;
            4'd5:    boundary = 13'd1997;
            4'd6:    boundary = 13'd1638;
            4'd7:    boundary = 13'd1344;
            default: boundary = 13'd1035;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // One comparison a cycle
    // -------------------------------------------------------------------------
    // A zero or negative difference gives a zero product, which falls below
    // every boundary: code 7 with fail set.

    localparam logic [3:0] LAST = 4'd8;

    logic [11:0] difference;
    logic [26:0] measured;
    logic [22:0] threshold;
    logic [3:0]  index;
    logic        busy;

    assign difference = count_high > count_low ? count_high - count_low : 12'd0;
    assign threshold  = 23'(leg_nominal) * 23'(boundary(index));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            measured <= '0;
            index    <= '0;
            busy     <= 1'b0;
            done     <= 1'b0;
            code     <= '0;
            fail     <= 1'b0;
        end else if (start) begin
            measured <= {21'(difference) * 21'(fref_mhz), 6'b0};
            index    <= '0;
            busy     <= 1'b1;
            done     <= 1'b0;
            code     <= '0;
            fail     <= 1'b0;
        end else if (busy) begin
            if (index == 4'd0 && measured > 27'(threshold))
                fail <= 1'b1;
            else if (index == LAST && measured < 27'(threshold))
                fail <= 1'b1;
            else if (index != 4'd0 && index != LAST && measured < 27'(threshold))
                code <= code + 3'd1;

            index <= index + 4'd1;
            busy  <= index != LAST;
            done  <= index == LAST;
        end else begin
            done <= 1'b0;
        end
    end

endmodule
