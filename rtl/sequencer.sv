// Start-up, band calibration and lock supervision of the PLL, in the reference domain.
// After reset it settles the bias for 64 cycles, then finds the oscillator band by a binary search on
// the feedback count of 64-cycle windows, checks the chosen band over 128 cycles and closes the loop.
// slow rises as the loop closes, so the loop acquires in the state it holds once released. Two clean
// 64-cycle windows declare lock and release the outputs. While released it watches for loss of lock
// and steps the band when the window comparator sees the control voltage near a rail; locked is low
// and drift_step high for a hold-off after each step, while the band cell ramps.
module sequencer (
    input  logic       clock,
    input  logic       reset_n,

    // feedback edges in the last reference cycle
    input  logic [4:0] delta,
    input  logic       hi,
    input  logic       lo,

    // registers
    input  logic [1:0] ratio,
    input  logic       band_hold,
    input  logic [3:0] band_value,
    input  logic       changed,
    input  logic       clear,

    // analog controls
    output logic [3:0] band,
    output logic [1:0] select,
    output logic       preset,
    output logic       fbsync,
    output logic       release_outputs,
    output logic       slow,
    output logic       power_down,
    output logic       fast,

    // status
    output logic       locked,
    output logic       loss_of_lock,
    output logic       calibration_failure,
    output logic       drift_reversal,
    output logic       drift_step
);

    localparam int SETTLE_CYCLES = 64;
    // With slow low a band cell settles in about a nanosecond, and delta trails fb by two cycles,
    // so eight cycles cover a code change with room; every cycle saved shortens the cold start.
    localparam int WAIT_CYCLES = 8;
    // A held band skips the search, so its preset alone must slew C1 from wherever vctl was
    // (62 pF by 0.35 V at 400 uA takes 54 ns at slow).
    localparam int HELD_PRESET_CYCLES = 16;
    localparam int ALIGN_CYCLES = 2;
    localparam int SEARCH_CYCLES = 64;
    localparam int CHECK_CYCLES = 128;
    localparam int LOCK_CYCLES = 64;
    localparam int ACQUIRE_LIMIT = 2048;
    // Four time constants of the band cell's gate at its slowest corner (14.5 us at slow_cold), so a
    // stepped cell's current has settled before locked returns or the next step comes.
    localparam int HOLD_OFF = 15000;
    localparam int SINCE_WIDTH = $clog2(2 * HOLD_OFF + 1);
    localparam int HELD_WIDTH = $clog2(HOLD_OFF);

    typedef enum logic [3:0] {
        SETTLE,
        SEARCH_WAIT,
        SEARCH_COUNT,
        CHECK_WAIT,
        CHECK_COUNT,
        ALIGN,
        ACQUIRE,
        RELEASED,
        FAILED
    } state_t;

    state_t state;

    logic [7:0]  timer;
    logic [8:0]  count;
    logic [3:0]  trial;
    logic [7:0]  slow_count;
    logic [11:0] acquire_timer;
    logic        retried;
    logic        clean_window;
    logic        window_bad;
    logic [SINCE_WIDTH-1:0] since_step;
    logic        last_step_up;
    logic        last_step_valid;
    logic [HELD_WIDTH-1:0] end_held;

    // window arithmetic
    logic [8:0] total;
    logic       slip;
    logic       window_end_search;
    logic       window_end_check;
    logic       window_end_lock;
    logic       window_clean;
    logic       too_fast;
    logic [3:0] kept;
    logic       check_high;
    logic       check_low;
    logic [3:0] half_step;

    assign total = count + 9'(delta);
    assign slip = delta != 5'd1;
    assign window_end_search = timer == 8'(SEARCH_CYCLES - 1);
    assign window_end_check = timer == 8'(CHECK_CYCLES - 1);
    assign window_end_lock = timer == 8'(LOCK_CYCLES - 1);
    assign window_clean = total == 9'(LOCK_CYCLES) && !(window_bad || slip || hi || lo);

    // A count below that of a lower code means the divider has dropped out, so it is read as too fast.
    assign too_fast = total > 9'(SEARCH_CYCLES) || total < 9'(slow_count);
    assign kept = too_fast ? band & ~trial : band;

    // Half a 0.25 GHz band step in counts of a 128-cycle window: 64/N, rounded down
    assign half_step = ratio[1] ? 4'd3 : 4'd4;
    assign check_high = total > 9'(CHECK_CYCLES) + 9'(half_step);
    assign check_low = total + 9'(half_step) < 9'(CHECK_CYCLES);

    // drift requests
    logic at_end;
    logic step_due;
    logic step_up;
    logic reversed;

    assign at_end = (hi && band == 4'd15) || (lo && band == 4'd0);
    assign step_up = hi;
    assign step_due = !band_hold && since_step >= SINCE_WIDTH'(HOLD_OFF)
                      && ((hi && band != 4'd15) || (lo && band != 4'd0));
    assign reversed = last_step_valid && last_step_up != step_up && since_step < SINCE_WIDTH'(2 * HOLD_OFF);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= SETTLE;
            timer <= '0;
            count <= '0;
            trial <= 4'b1000;
            band <= 4'd8;
            slow_count <= '0;
            acquire_timer <= '0;
            retried <= 1'b0;
            clean_window <= 1'b0;
            window_bad <= 1'b0;
            since_step <= '0;
            last_step_up <= 1'b0;
            last_step_valid <= 1'b0;
            end_held <= '0;
            select <= 2'b01;
            preset <= 1'b1;
            fbsync <= 1'b0;
            release_outputs <= 1'b0;
            slow <= 1'b0;
            power_down <= 1'b1;
            fast <= 1'b1;
            locked <= 1'b0;
            loss_of_lock <= 1'b0;
            calibration_failure <= 1'b0;
            drift_reversal <= 1'b0;
            drift_step <= 1'b0;
        end else begin
            power_down <= 1'b0;
            fbsync <= 1'b0;
            select <= ratio == 2'b11 ? 2'b10 : ratio;
            if (clear) begin
                loss_of_lock <= 1'b0;
                drift_reversal <= 1'b0;
            end

            case (state)
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == 8'(SETTLE_CYCLES - 1))
                        restart();
                end

                SEARCH_WAIT: begin
                    timer <= timer + 1'b1;
                    if (band_hold) begin
                        if (timer == 8'(HELD_PRESET_CYCLES - 1))
                            enable();
                    end else if (timer == 8'(WAIT_CYCLES - 1)) begin
                        timer <= '0;
                        count <= '0;
                        state <= SEARCH_COUNT;
                    end
                end

                SEARCH_COUNT: begin
                    timer <= timer + 1'b1;
                    count <= total;
                    if (window_end_search) begin
                        timer <= '0;
                        count <= '0;
                        if (!too_fast)
                            slow_count <= total[7:0];
                        if (trial == 4'b0001) begin
                            band <= kept;
                            state <= CHECK_WAIT;
                        end else begin
                            band <= kept | (trial >> 1);
                            trial <= trial >> 1;
                            state <= SEARCH_WAIT;
                        end
                    end
                end

                CHECK_WAIT: begin
                    timer <= timer + 1'b1;
                    if (timer == 8'(WAIT_CYCLES - 1)) begin
                        timer <= '0;
                        count <= '0;
                        state <= CHECK_COUNT;
                    end
                end

                CHECK_COUNT: begin
                    timer <= timer + 1'b1;
                    count <= total;
                    if (window_end_check) begin
                        if ((check_high && band == 4'd0) || (check_low && band == 4'd15)) begin
                            fail();
                        end else begin
                            if (check_high)
                                band <= band - 1'b1;
                            else if (check_low)
                                band <= band + 1'b1;
                            enable();
                        end
                    end
                end

                // Hold fbsync for two cycles, because the TSPC needs eight clk cycles in reset and a
                // reference cycle holds only seven at ratio 14. The TSPC and the PFD leave reset together.
                ALIGN: begin
                    timer <= timer + 1'b1;
                    if (timer == 8'(ALIGN_CYCLES - 1)) begin
                        timer <= '0;
                        count <= '0;
                        fbsync <= 1'b0;
                        preset <= 1'b0;
                        slow <= 1'b1;
                        state <= ACQUIRE;
                    end else begin
                        fbsync <= 1'b1;
                    end
                end

                ACQUIRE: begin
                    timer <= timer + 1'b1;
                    count <= total;
                    acquire_timer <= acquire_timer + 1'b1;
                    window_bad <= window_bad || slip || hi || lo;
                    if (window_end_lock) begin
                        timer <= '0;
                        count <= '0;
                        window_bad <= 1'b0;
                        clean_window <= window_clean;
                    end
                    if (window_end_lock && clean_window && window_clean) begin
                        state <= RELEASED;
                        release_outputs <= 1'b1;
                        locked <= 1'b1;
                        retried <= 1'b0;
                        since_step <= '0;
                        last_step_valid <= 1'b0;
                        end_held <= '0;
                    end else if (acquire_timer == 12'(ACQUIRE_LIMIT - 1)) begin
                        if (retried) begin
                            fail();
                        end else begin
                            retried <= 1'b1;
                            restart();
                        end
                    end
                end

                RELEASED: begin
                    timer <= timer + 1'b1;
                    count <= total;
                    end_held <= at_end ? end_held + 1'b1 : '0;
                    if (since_step < SINCE_WIDTH'(2 * HOLD_OFF))
                        since_step <= since_step + 1'b1;

                    if (slip || (window_end_lock && total != 9'(LOCK_CYCLES))
                        || end_held == HELD_WIDTH'(HOLD_OFF - 1)) begin
                        loss_of_lock <= 1'b1;
                        locked <= 1'b0;
                        release_outputs <= 1'b0;
                        restart();
                    end else begin
                        if (window_end_lock) begin
                            timer <= '0;
                            count <= '0;
                        end
                        // the band cell has ramped, so the loop is back inside the lock criterion
                        if (drift_step && since_step >= SINCE_WIDTH'(HOLD_OFF)) begin
                            drift_step <= 1'b0;
                            locked <= 1'b1;
                        end
                        if (step_due) begin
                            if (reversed) begin
                                drift_reversal <= 1'b1;
                            end else begin
                                band <= step_up ? band + 1'b1 : band - 1'b1;
                                since_step <= '0;
                                last_step_up <= step_up;
                                last_step_valid <= 1'b1;
                                locked <= 1'b0;
                                drift_step <= 1'b1;
                            end
                        end
                    end
                end

                FAILED: begin
                end

                default: begin
                    fail();
                end
            endcase

            // A change of ratio or held band starts a new calibration
            if (changed && state != SETTLE) begin
                calibration_failure <= 1'b0;
                locked <= 1'b0;
                release_outputs <= 1'b0;
                retried <= 1'b0;
                restart();
            end

            if (band_hold)
                band <= band_value;
        end
    end

    // back to the search, vctl preset and the PFD in reset, the band cells following their code at once
    task automatic restart();
        state <= SEARCH_WAIT;
        timer <= '0;
        count <= '0;
        trial <= 4'b1000;
        band <= 4'd8;
        slow_count <= '0;
        acquire_timer <= '0;
        clean_window <= 1'b0;
        window_bad <= 1'b0;
        preset <= 1'b1;
        slow <= 1'b0;
        drift_step <= 1'b0;
        fast <= 1'b0;
    endtask

    // TSPC held in reset, then released on the edge where preset falls
    task automatic enable();
        state <= ALIGN;
        timer <= '0;
        count <= '0;
        acquire_timer <= '0;
        clean_window <= 1'b0;
        window_bad <= 1'b0;
        fbsync <= 1'b1;
    endtask

    task automatic fail();
        state <= FAILED;
        calibration_failure <= 1'b1;
        locked <= 1'b0;
        release_outputs <= 1'b0;
        slow <= 1'b0;
        drift_step <= 1'b0;
        preset <= 1'b1;
    endtask

endmodule
