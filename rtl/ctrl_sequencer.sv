// =============================================================================
// ctrl_sequencer.sv   Band search, gain trim, lock detect and watchdog
// =============================================================================

module ctrl_sequencer (
    input  logic        clk_ref,
    input  logic        rst_ref_n,

    input  logic        restart,
    input  logic        enable,
    input  logic        override_enable,
    input  logic [5:0]  override_band,
    input  logic [7:0]  gain_target,

    input  logic        window_done,
    input  logic [11:0] window_count,
    output logic        window_run,
    output logic [9:0]  window_last,

    output logic [5:0]  band,
    output logic [5:0]  icp,
    output logic        div_rst,
    output logic        preset,
    output logic [1:0]  psel,
    output logic        cp_en,
    output logic        lock,
    output logic        cal_fail
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam int          SEARCH_WINDOW        = 64;
    localparam int          LOCK_WINDOW          = 64;
    localparam int          GAIN_CYCLES          = 384;
    localparam logic [11:0] TARGET_COUNT         = 12'd64;
    localparam logic [11:0] LOCK_COUNT           = 12'd64;
    localparam int          BRACKET_CYCLES       = 128;
    localparam logic [11:0] BRACKET_COUNT        = 12'd128;
    localparam logic [11:0] GAIN_COUNT_HIGH_MAX  = 12'd383;
    localparam logic [11:0] GAIN_COUNT_LOW_MIN   = 12'd385;
    localparam logic [4:0]  DIVIDER_RESET_LAST   = 5'd7;
    localparam logic [4:0]  SETTLED              = 5'd16;
    localparam logic [5:0]  START_BAND           = 6'd32;
    localparam logic [5:0]  START_ICP            = 6'd32;
    localparam logic [1:0]  MAX_RESTARTS         = 2'd3;

    localparam logic [1:0]  PRESET_LOW           = 2'd0;
    localparam logic [1:0]  PRESET_MIDDLE        = 2'd1;
    localparam logic [1:0]  PRESET_HIGH          = 2'd2;

    typedef enum logic [3:0] {
        DIVIDER_RESET,
        IDLE,
        SEARCH,
        BRACKET_LOW,
        BRACKET_HIGH,
        GAIN_MIDDLE,
        GAIN_LOW,
        GAIN_HIGH,
        PUMP_CODE,
        TRACK,
        LOCKED,
        FAILED
    } state_t;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    state_t      state, state_next;
    logic [4:0]  settle, settle_next;
    logic [5:0]  band_next;
    logic [5:0]  search_bit, search_bit_next;
    logic [11:0] held, held_next;
    logic [11:0] count_low, count_low_next;
    logic [11:0] count_high, count_high_next;
    logic [1:0]  restarts, restarts_next;
    logic [1:0]  good_windows, good_windows_next;
    logic [3:0]  track_windows, track_windows_next;
    logic [5:0]  icp_next;
    logic        lock_next;
    logic        cal_fail_next;
    logic        failure;

    logic        slope_start;
    logic        slope_done;
    logic [26:0] slope_numerator;
    logic [26:0] slope_denominator;
    logic        divide_start;
    logic        divide_done;
    logic [26:0] quotient;
    logic [5:0]  searched_band;
    logic        last_search_step;
    logic [5:0]  quotient_code;
    logic        quotient_high;

    function automatic logic [11:0] bracket_distance(input logic [11:0] count);
        return (count > BRACKET_COUNT) ? count - BRACKET_COUNT : BRACKET_COUNT - count;
    endfunction

    // ------------------------------------------------------------------------
    // Window control
    // ------------------------------------------------------------------------

    always_comb begin
        case (state)
            SEARCH, BRACKET_LOW, BRACKET_HIGH, GAIN_MIDDLE, GAIN_LOW, GAIN_HIGH, TRACK, LOCKED:
                window_run = settle == SETTLED;
            default:
                window_run = 1'b0;
        endcase
    end

    always_comb begin
        case (state)
            BRACKET_LOW,
            BRACKET_HIGH:  window_last = 10'(BRACKET_CYCLES - 1);
            GAIN_MIDDLE,
            GAIN_LOW,
            GAIN_HIGH:     window_last = 10'(GAIN_CYCLES - 1);
            TRACK, LOCKED: window_last = 10'(LOCK_WINDOW - 1);
            default:       window_last = 10'(SEARCH_WINDOW - 1);
        endcase
    end

    // ------------------------------------------------------------------------
    // Pump code, icp = round(12 gain_target delta / (delta^2 - 4 curvature offset))
    // ------------------------------------------------------------------------

    // The counts l, m and h at the low, middle and high preset (count_low,
    // held and count_high) give delta = l - h, the curvature l - 2m + h and
    // the offset m - 384. The parabola through them has the slope
    // delta - 4 curvature offset / delta at the lock point.
    ctrl_slope slope (
        .clk_ref      (clk_ref),
        .rst_ref_n    (rst_ref_n),
        .start        (slope_start),
        .count_low    (count_low),
        .count_middle (held),
        .count_high   (count_high),
        .gain_target  (gain_target),
        .done         (slope_done),
        .numerator    (slope_numerator),
        .denominator  (slope_denominator)
    );

    // Numerator 24 gain_target delta plus the denominator, over twice the
    // denominator, rounds half up. With l above and h under the target the
    // denominator exceeds delta^2 / 2, so it needs no check of its own.
    ctrl_divider #(
        .NUMERATOR_WIDTH   (27),
        .DENOMINATOR_WIDTH (28)
    ) divider (
        .clk_ref     (clk_ref),
        .rst_ref_n   (rst_ref_n),
        .start       (divide_start),
        .numerator   (slope_numerator),
        .denominator ({slope_denominator, 1'b0}),
        .done        (divide_done),
        .quotient    (quotient)
    );

    assign last_search_step = search_bit[0];
    assign quotient_code    = quotient[5:0];
    assign quotient_high    = quotient > 27'd63;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    always_comb begin
        state_next         = state;
        settle_next        = (settle == SETTLED) ? settle : settle + 5'd1;
        band_next          = band;
        search_bit_next    = search_bit;
        held_next          = held;
        count_low_next     = count_low;
        count_high_next    = count_high;
        restarts_next      = restarts;
        good_windows_next  = good_windows;
        track_windows_next = track_windows;
        icp_next           = icp;
        lock_next          = lock;
        cal_fail_next      = cal_fail;
        failure            = 1'b0;
        slope_start        = 1'b0;
        divide_start       = 1'b0;
        searched_band      = band;

        case (state)
            DIVIDER_RESET: begin
                if (settle == DIVIDER_RESET_LAST) begin
                    settle_next = '0;
                    if (!enable) begin
                        state_next = IDLE;
                    end else if (override_enable) begin
                        band_next  = override_band;
                        state_next = GAIN_MIDDLE;
                    end else begin
                        state_next = SEARCH;
                    end
                end
            end

            // Binary search, a count above the target means the band is too fast
            SEARCH: begin
                if (window_done) begin
                    if (window_count > TARGET_COUNT)
                        searched_band = band & ~search_bit;
                    settle_next = '0;
                    if (last_search_step) begin
                        band_next  = (searched_band == 6'd63) ? 6'd62 : searched_band;
                        state_next = BRACKET_LOW;
                    end else begin
                        band_next       = searched_band | (search_bit >> 1);
                        search_bit_next = search_bit >> 1;
                    end
                end
            end

            // The pair is counted over twice the search window, where one count
            // is 0.8%, so that a band 0.2% off is told from one 2.7% off. A tie
            // keeps the higher band.
            BRACKET_LOW: begin
                if (window_done) begin
                    held_next   = window_count;
                    band_next   = band + 6'd1;
                    settle_next = '0;
                    state_next  = BRACKET_HIGH;
                end
            end

            BRACKET_HIGH: begin
                if (window_done) begin
                    if ((band == 6'd63 && window_count < BRACKET_COUNT) ||
                        (band == 6'd1 && held > BRACKET_COUNT)) begin
                        failure = 1'b1;
                    end else begin
                        if (bracket_distance(window_count) > bracket_distance(held))
                            band_next = band - 6'd1;
                        settle_next = '0;
                        state_next  = GAIN_MIDDLE;
                    end
                end
            end

            // Gain counts at the middle, the low and the high preset
            GAIN_MIDDLE: begin
                if (window_done) begin
                    held_next   = window_count;
                    settle_next = '0;
                    state_next  = GAIN_LOW;
                end
            end

            GAIN_LOW: begin
                if (window_done) begin
                    count_low_next = window_count;
                    settle_next    = '0;
                    state_next     = GAIN_HIGH;
                end
            end

            GAIN_HIGH: begin
                if (window_done) begin
                    if (window_count <= GAIN_COUNT_HIGH_MAX && count_low >= GAIN_COUNT_LOW_MIN) begin
                        count_high_next = window_count;
                        slope_start     = 1'b1;
                        state_next      = PUMP_CODE;
                    end else begin
                        failure = 1'b1;
                    end
                end
            end

            PUMP_CODE: begin
                divide_start = slope_done;
                if (divide_done) begin
                    if (quotient == 27'd0)
                        icp_next = 6'd1;
                    else if (quotient_high)
                        icp_next = 6'd63;
                    else
                        icp_next = quotient_code;
                    settle_next        = SETTLED;
                    good_windows_next  = '0;
                    track_windows_next = '0;
                    state_next         = TRACK;
                end
            end

            // Lock after four windows in a row at the lock count, watchdog at 16
            TRACK: begin
                if (window_done) begin
                    track_windows_next = track_windows + 4'd1;
                    if (window_count == LOCK_COUNT && good_windows == 2'd3 && !cal_fail) begin
                        lock_next     = 1'b1;
                        restarts_next = '0;
                        state_next    = LOCKED;
                    end else begin
                        if (window_count == LOCK_COUNT)
                            good_windows_next = good_windows + 2'd1;
                        else
                            good_windows_next = '0;
                        if (track_windows == 4'd15)
                            failure = 1'b1;
                    end
                end
            end

            // Loss of lock restarts the sequence without counting as a failure
            LOCKED: begin
                if (window_done && window_count != LOCK_COUNT) begin
                    lock_next       = 1'b0;
                    settle_next     = '0;
                    band_next       = START_BAND;
                    search_bit_next = START_BAND;
                    state_next      = DIVIDER_RESET;
                end
            end

            IDLE, FAILED: ;

            default: state_next = DIVIDER_RESET;
        endcase

        // Failed attempt, restart or give up after the third restart
        if (failure) begin
            if (restarts == MAX_RESTARTS) begin
                cal_fail_next = 1'b1;
                state_next    = FAILED;
            end else begin
                restarts_next   = restarts + 2'd1;
                settle_next     = '0;
                band_next       = START_BAND;
                search_bit_next = START_BAND;
                state_next      = DIVIDER_RESET;
            end
        end

        // Register write
        if (restart) begin
            lock_next       = 1'b0;
            cal_fail_next   = 1'b0;
            restarts_next   = '0;
            settle_next     = '0;
            band_next       = START_BAND;
            search_bit_next = START_BAND;
            state_next      = DIVIDER_RESET;
        end
    end

    // ------------------------------------------------------------------------
    // State and registered outputs
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state         <= DIVIDER_RESET;
            settle        <= '0;
            band          <= START_BAND;
            search_bit    <= START_BAND;
            held          <= '0;
            count_low     <= '0;
            count_high    <= '0;
            restarts      <= '0;
            good_windows  <= '0;
            track_windows <= '0;
            icp           <= START_ICP;
            lock          <= 1'b0;
            cal_fail      <= 1'b0;
            div_rst       <= 1'b1;
            preset        <= 1'b1;
            psel          <= PRESET_MIDDLE;
            cp_en         <= 1'b0;
        end else begin
            state         <= state_next;
            settle        <= settle_next;
            band          <= band_next;
            search_bit    <= search_bit_next;
            held          <= held_next;
            count_low     <= count_low_next;
            count_high    <= count_high_next;
            restarts      <= restarts_next;
            good_windows  <= good_windows_next;
            track_windows <= track_windows_next;
            icp           <= icp_next;
            lock          <= lock_next;
            cal_fail      <= cal_fail_next;
            div_rst       <= state_next == DIVIDER_RESET;
            preset        <= !(state_next == TRACK || state_next == LOCKED);
            cp_en         <= state_next == TRACK || state_next == LOCKED;
            case (state_next)
                GAIN_LOW:  psel <= PRESET_LOW;
                GAIN_HIGH: psel <= PRESET_HIGH;
                default:   psel <= PRESET_MIDDLE;
            endcase
        end
    end

endmodule
