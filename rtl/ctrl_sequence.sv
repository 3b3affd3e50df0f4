// -----------------------------------------------------------------------------
// ctrl_sequence.sv: start, band search, calibration and standby
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module ctrl_sequence #(
    parameter int BAND_RESET,
    parameter int PUMP_RESET,
    parameter int FREF_RESET,
    parameter int START_RESET,
    parameter int FILTER_RESET
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        standby,
    input  logic        lost,
    input  logic        above,
    input  logic        below,

    input  logic [8:0]  fref_mhz,
    input  logic [15:0] start_ns,
    input  logic [15:0] filter_ns,
    input  logic        bringup_enable,
    input  logic        bringup_skip,
    input  logic [3:0]  bringup_band,
    input  logic [4:0]  bringup_legs,
    input  logic [2:0]  bringup_pump,

    input  logic [11:0] count,
    output logic        count_start,

    output logic        gain_start,
    input  logic        gain_done,
    input  logic [2:0]  gain_code,
    input  logic        gain_fail,

    output logic [3:0]  band,
    output logic [2:0]  pump,
    output logic        therm_load,
    output logic [4:0]  therm_legs,
    output logic        holdoff_start,
    output logic        lock_forget,
    output logic        cal_fail_set,

    output logic        osc_en,
    output logic        bias_en,
    output logic        fast,
    output logic        park,
    output logic        pfd_hold,
    output logic        track_run,

    output logic [3:0]  state_code,
    output logic [2:0]  step_code,
    output logic [11:0] last_count,
    output logic [11:0] count_low,
    output logic [11:0] count_high
);

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------

    typedef enum logic [3:0] {
        OFF          = 4'd0,
        START        = 4'd1,
        MEASURE      = 4'd2,
        GAIN         = 4'd3,
        TRACK_RESET  = 4'd4,
        TRACK        = 4'd5,
        PARK         = 4'd6,
        STANDBY_GATE = 4'd7,
        STANDBY      = 4'd8,
        RESTART      = 4'd9
    } state_t;

    typedef enum logic [1:0] {
        SETTLE = 2'd0,
        COUNT  = 2'd1,
        CHECK  = 2'd2
    } phase_t;

    typedef enum logic [1:0] {
        RESUME_START  = 2'd0,
        RESUME_SEARCH = 2'd1,
        RESUME_CAL    = 2'd2,
        RESUME_TRACK  = 2'd3
    } resume_t;

    // Measurement steps: 0 to 3 search band bits 3 to 0, 4 and 5 count bands
    // b and b+1, 6 and 7 count thermometer codes 8 and 24.
    localparam logic [2:0] STEP_FINAL_LOW  = 3'd4;
    localparam logic [2:0] STEP_FINAL_HIGH = 3'd5;
    localparam logic [2:0] STEP_CAL_LOW    = 3'd6;
    localparam logic [2:0] STEP_CAL_HIGH   = 3'd7;

    localparam logic [11:0] SEARCH_TARGET = 12'd64;
    localparam logic [11:0] FINAL_TARGET  = 12'd256;
    localparam logic [4:0]  LEGS_MID      = 5'd16;
    localparam logic [4:0]  LEGS_LOW      = 5'd8;
    localparam logic [4:0]  LEGS_HIGH     = 5'd24;

    state_t  state, state_next;
    phase_t  phase, phase_next;
    resume_t resume, resume_next;
    logic [2:0] step, step_next;

    // -------------------------------------------------------------------------
    // Timer
    // -------------------------------------------------------------------------
    // Every cycle adds 1000 and a wait ends when the sum reaches the time in
    // ns times fref in MHz, so a time becomes reference cycles without a
    // divider. A count window of N cycles is a limit of N * 1000.

    logic [25:0] elapsed, elapsed_next, limit, start_limit, filter_limit, product;
    logic        timer_done, timer_clear, product_filter;

    // One multiplier serves the start and filter waits on alternate cycles,
    // so a new register value reaches its limit within two cycles.
    assign product = 26'(product_filter ? filter_ns : start_ns) * 26'(fref_mhz);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            product_filter <= 1'b0;
            start_limit    <= 26'(START_RESET * FREF_RESET);
            filter_limit   <= 26'(FILTER_RESET * FREF_RESET);
        end else begin
            product_filter <= !product_filter;
            if (product_filter)
                filter_limit <= product;
            else
                start_limit <= product;
        end
    end

    always_comb begin
        case (state)
            START:        limit = start_limit;
            MEASURE:      case (phase)
                              SETTLE:  limit = 26'd50 * 26'(fref_mhz);
                              COUNT:   limit = step < STEP_FINAL_LOW ? 26'd64000 : 26'd256000;
                              default: limit = 26'd2000;
                          endcase
            RESTART:      limit = 26'd20 * 26'(fref_mhz);
            PARK:         limit = 26'd128000;
            default:      limit = 26'd2000;
        endcase
    end

    assign elapsed_next = elapsed + 26'd1000;
    assign timer_done   = elapsed_next >= limit;

    // -------------------------------------------------------------------------
    // Filter bypass
    // -------------------------------------------------------------------------
    // fast rises with the bias at the first edge after reset and falls when
    // the filter wait ends. Its timer runs on through standby, where the bias
    // and the filter stay on, and nothing but a reset raises fast again.

    logic [25:0] filter_elapsed;
    logic        filter_done, fast_next;

    assign filter_done = filter_elapsed + 26'd1000 >= filter_limit;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            filter_elapsed <= '0;
        else if (fast)
            filter_elapsed <= filter_elapsed + 26'd1000;
    end

    // -------------------------------------------------------------------------
    // Standby request
    // -------------------------------------------------------------------------

    logic standby_meta, standby_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            standby_meta <= 1'b0;
            standby_sync <= 1'b0;
        end else begin
            standby_meta <= standby;
            standby_sync <= standby_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    logic [3:0]  band_next, search_bit;
    logic [2:0]  pump_next;
    logic [11:0] last_count_next, count_low_next, count_high_next;
    logic [11:0] best_count, best_count_next, distance_low, distance_high;
    logic        step_begin, bringup;
    logic [2:0]  step_index;

    assign search_bit    = 4'b1000 >> step;
    assign distance_low  = best_count > FINAL_TARGET ? best_count - FINAL_TARGET
                                                     : FINAL_TARGET - best_count;
    assign distance_high = last_count > FINAL_TARGET ? last_count - FINAL_TARGET
                                                     : FINAL_TARGET - last_count;

    always_comb begin
        state_next      = state;
        phase_next      = phase;
        step_next       = step;
        resume_next     = resume;
        band_next       = band;
        pump_next       = pump;
        last_count_next = last_count;
        count_low_next  = count_low;
        count_high_next = count_high;
        best_count_next = best_count;
        timer_clear     = 1'b0;
        step_begin      = 1'b0;
        step_index      = 3'd0;
        bringup         = 1'b0;
        therm_load      = 1'b0;
        therm_legs      = LEGS_MID;
        count_start     = 1'b0;
        gain_start      = 1'b0;
        holdoff_start   = 1'b0;
        cal_fail_set    = 1'b0;

        case (state)
            OFF: begin
                timer_clear = 1'b1;
                if (bringup_enable && bringup_skip)
                    bringup = 1'b1;
                else
                    state_next = START;
            end

            // The search starts a cycle after fast falls, so the bypass is
            // released before the first settling wait begins.
            START: begin
                if (bringup_enable && (bringup_skip || (timer_done && !fast)))
                    bringup = 1'b1;
                else if (timer_done && !fast) begin
                    step_begin = 1'b1;
                    step_index = 3'd0;
                end
            end

            // The result of a window is taken two cycles after it closes, so a
            // loss of reference inside the window always reaches lost first
            // and the step is run again.
            MEASURE: begin
                if (lost) begin
                    step_begin = 1'b1;
                    step_index = step < STEP_CAL_LOW ? 3'd0 : STEP_CAL_LOW;
                end else if (timer_done) begin
                    timer_clear = 1'b1;
                    case (phase)
                        SETTLE: begin
                            phase_next  = COUNT;
                            count_start = 1'b1;
                        end
                        COUNT: begin
                            phase_next      = CHECK;
                            last_count_next = count;
                            if (step == STEP_CAL_LOW)
                                count_low_next = count;
                            if (step == STEP_CAL_HIGH)
                                count_high_next = count;
                        end
                        default: begin
                            step_begin = 1'b1;
                            case (step)
                                STEP_FINAL_LOW: begin
                                    best_count_next = last_count;
                                    step_index      = band == 4'hf ? STEP_CAL_LOW
                                                                   : STEP_FINAL_HIGH;
                                end
                                STEP_FINAL_HIGH: begin
                                    if (distance_high >= distance_low)
                                        band_next = band - 4'd1;
                                    step_index = STEP_CAL_LOW;
                                end
                                STEP_CAL_LOW:
                                    step_index = STEP_CAL_HIGH;
                                STEP_CAL_HIGH: begin
                                    step_begin = 1'b0;
                                    state_next = GAIN;
                                    gain_start = 1'b1;
                                end
                                default: begin
                                    if (last_count > SEARCH_TARGET)
                                        band_next = band & ~search_bit;
                                    step_index = step + 3'd1;
                                end
                            endcase
                        end
                    endcase
                end
            end

            GAIN: begin
                timer_clear = 1'b1;
                if (lost) begin
                    step_begin = 1'b1;
                    step_index = STEP_CAL_LOW;
                end else if (gain_done) begin
                    pump_next    = gain_code;
                    cal_fail_set = gain_fail;
                    state_next   = TRACK_RESET;
                    therm_load   = 1'b1;
                end
            end

            TRACK_RESET: begin
                timer_clear = 1'b1;
                state_next  = TRACK;
            end

            TRACK: begin
                timer_clear = 1'b1;
                if (lost) begin
                    state_next    = TRACK_RESET;
                    holdoff_start = 1'b1;
                end
            end

            PARK: begin
                if ((!above && !below) || timer_done) begin
                    state_next    = TRACK;
                    holdoff_start = 1'b1;
                end
            end

            STANDBY_GATE: begin
                if (timer_done)
                    state_next = STANDBY;
            end

            STANDBY: begin
                timer_clear = 1'b1;
                if (!standby_sync)
                    state_next = RESTART;
            end

            default: begin
                if (standby_sync)
                    state_next = STANDBY;
                else if (timer_done) begin
                    timer_clear = 1'b1;
                    case (resume)
                        RESUME_START:  state_next = START;
                        RESUME_SEARCH: begin
                            step_begin = 1'b1;
                            step_index = 3'd0;
                        end
                        RESUME_CAL: begin
                            step_begin = 1'b1;
                            step_index = STEP_CAL_LOW;
                        end
                        default: begin
                            if (above || below)
                                state_next = PARK;
                            else begin
                                state_next    = TRACK;
                                holdoff_start = 1'b1;
                            end
                        end
                    endcase
                end
            end
        endcase

        // Bring-up codes, straight into tracking
        if (bringup) begin
            state_next = TRACK;
            band_next  = bringup_band;
            pump_next  = bringup_pump;
            therm_load = 1'b1;
            therm_legs = bringup_legs;
        end

        // Start of a measurement step with its codes
        if (step_begin) begin
            state_next  = MEASURE;
            phase_next  = SETTLE;
            step_next   = step_index;
            timer_clear = 1'b1;
            therm_load  = 1'b1;
            case (step_index)
                3'd0:            band_next = 4'b1000;
                STEP_FINAL_LOW:  ;
                STEP_FINAL_HIGH: band_next = band + 4'd1;
                STEP_CAL_LOW:    therm_legs = LEGS_LOW;
                STEP_CAL_HIGH:   therm_legs = LEGS_HIGH;
                default:         band_next = band_next | (4'b1000 >> step_index);
            endcase
        end

        // Standby entry, outputs first
        if (standby_sync && (state == START || state == MEASURE || state == GAIN
                             || state == TRACK_RESET || state == TRACK || state == PARK)) begin
            state_next    = STANDBY_GATE;
            timer_clear   = 1'b1;
            therm_load    = 1'b0;
            holdoff_start = 1'b0;
            count_start   = 1'b0;
            gain_start    = 1'b0;
            band_next     = band;
            pump_next     = pump;
            cal_fail_set  = 1'b0;
            case (state)
                START:   resume_next = RESUME_START;
                MEASURE: resume_next = resume_t'(step < STEP_CAL_LOW ? RESUME_SEARCH
                                                                     : RESUME_CAL);
                GAIN:    resume_next = RESUME_CAL;
                default: resume_next = RESUME_TRACK;
            endcase
        end
    end

    // Lock and its history are cleared from standby entry until tracking
    // resumes, so the outputs open again only at a new Locked.
    assign lock_forget = state_next == STANDBY_GATE || state_next == STANDBY
                         || state_next == RESTART || state_next == PARK;

    // -------------------------------------------------------------------------
    // Outputs for the next state
    // -------------------------------------------------------------------------
    // Every analog enable comes straight from a flop.

    logic osc_en_next, bias_en_next, park_next, pfd_hold_next, track_run_next;
    logic resume_track;

    assign resume_track = resume_next == RESUME_TRACK;

    always_comb begin
        osc_en_next    = 1'b1;
        bias_en_next   = 1'b1;
        park_next      = 1'b1;
        pfd_hold_next  = 1'b1;
        track_run_next = 1'b0;
        case (state_next)
            OFF: begin
                osc_en_next  = 1'b0;
                bias_en_next = 1'b0;
            end
            MEASURE, GAIN:
                pfd_hold_next = 1'b0;
            TRACK: begin
                park_next      = 1'b0;
                pfd_hold_next  = 1'b0;
                track_run_next = 1'b1;
            end
            // Outputs gate on entry, and the pumps and PFD stop a cycle later,
            // half a reference period before the ring.
            STANDBY_GATE: begin
                park_next      = park;
                pfd_hold_next  = state == STANDBY_GATE || pfd_hold;
                track_run_next = state != STANDBY_GATE && track_run;
            end
            STANDBY: begin
                osc_en_next = 1'b0;
                park_next   = !resume_track;
            end
            RESTART:
                park_next = !resume_track;
            default: ;
        endcase
    end

    // A bring-up that skips the waits drops fast with them.
    always_comb begin
        if (state == OFF)
            fast_next = state_next == START && filter_limit != '0;
        else
            fast_next = fast && !filter_done && state_next != TRACK;
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            phase      <= SETTLE;
            step       <= '0;
            resume     <= RESUME_START;
            elapsed    <= '0;
            band       <= 4'(BAND_RESET);
            pump       <= 3'(PUMP_RESET);
            last_count <= '0;
            count_low  <= '0;
            count_high <= '0;
            best_count <= '0;
            osc_en     <= 1'b0;
            bias_en    <= 1'b0;
            fast       <= 1'b0;
            park       <= 1'b1;
            pfd_hold   <= 1'b1;
            track_run  <= 1'b0;
        end else begin
            state      <= state_next;
            phase      <= phase_next;
            step       <= step_next;
            resume     <= resume_next;
            elapsed    <= timer_clear ? '0 : elapsed_next;
            band       <= band_next;
            pump       <= pump_next;
            last_count <= last_count_next;
            count_low  <= count_low_next;
            count_high <= count_high_next;
            best_count <= best_count_next;
            osc_en     <= osc_en_next;
            bias_en    <= bias_en_next;
            fast       <= fast_next;
            park       <= park_next;
            pfd_hold   <= pfd_hold_next;
            track_run  <= track_run_next;
        end
    end

    assign state_code = state;
    assign step_code  = step;

endmodule
