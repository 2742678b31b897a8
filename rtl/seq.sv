// Start-up and calibration sequencer.
// After reset it waits for the bias, holds the loop (PFD reset, indicator cleared,
// VCTRL and C1 at VHOLD), runs the band search and releases the loop. A loop that
// neither locks nor settles inside the window gets one retry with the neighbouring
// band before cal_fail is raised. Loss of lock, an M write and an override write all
// lead back to the hold and a new search, and the band only changes while held.

module seq #(
    parameter int BIAS_CYCLES    = 50,
    parameter int SETTLE_CYCLES  = 10,
    parameter int TIMEOUT_CYCLES = 1000
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       override_enable,
    input  logic [4:0] override_band,
    input  logic [4:0] band,
    input  logic       lo,
    input  logic       lock_good,
    input  logic       settled_outside,
    input  logic       lock_lost,
    input  logic       search_done,
    output logic       search_start,
    output logic       search_active,
    output logic       band_load,
    output logic [4:0] band_value,
    output logic       run,
    output logic       hold,
    output logic       clr,
    output logic       lock,
    output logic       cal_fail,
    output logic [7:0] relock_count
);

    typedef enum logic [2:0] {
        BIAS,
        SETTLE,
        SEARCH,
        WAIT,
        LOCKED,
        FAIL
    } state_t;

    localparam int LONGEST     = TIMEOUT_CYCLES > BIAS_CYCLES ? TIMEOUT_CYCLES : BIAS_CYCLES;
    localparam int COUNT_WIDTH = $clog2(LONGEST);

    state_t state, state_next;
    logic [COUNT_WIDTH-1:0] count;
    logic search_after_settle, retried;
    logic fresh, retry, verdict, at_top, at_bottom, step_down, counting;

    // state transitions
    assign verdict   = settled_outside || count == COUNT_WIDTH'(TIMEOUT_CYCLES - 1);
    assign step_down = lo;
    assign at_top    = band == 5'd31;
    assign at_bottom = band == 5'd0;

    always_comb begin
        state_next = state;
        fresh      = 1'b0;
        retry      = 1'b0;

        case (state)
            BIAS:
                if (count == COUNT_WIDTH'(BIAS_CYCLES - 1)) begin
                    state_next = SETTLE;
                    fresh      = 1'b1;
                end
            SETTLE:
                if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                    if (search_after_settle)
                        state_next = SEARCH;
                    else
                        state_next = WAIT;
                end
            SEARCH:
                if (search_done) state_next = WAIT;
            WAIT:
                if (lock_good) begin
                    state_next = LOCKED;
                end else if (verdict) begin
                    if (override_enable || retried || (step_down ? at_bottom : at_top)) begin
                        state_next = FAIL;
                    end else begin
                        state_next = SETTLE;
                        retry      = 1'b1;
                    end
                end
            LOCKED:
                if (lock_lost) begin
                    state_next = SETTLE;
                    fresh      = 1'b1;
                end
            default: ;
        endcase

        if (restart && state != BIAS) begin
            state_next = SETTLE;
            fresh      = 1'b1;
            retry      = 1'b0;
        end
    end

    assign counting = state == BIAS || state == SETTLE || state == WAIT;

    // band commands to the search
    assign search_start  = state == SETTLE && state_next == SEARCH;
    assign search_active = state_next == SEARCH;
    assign run           = state_next == WAIT || state_next == LOCKED || state_next == FAIL;
    assign band_load     = (fresh && override_enable) || retry;

    always_comb begin
        if (retry)
            band_value = step_down ? band - 1'b1 : band + 1'b1;
        else
            band_value = override_band;
    end

    // state, counter and outputs
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state               <= BIAS;
            count               <= '0;
            search_after_settle <= 1'b1;
            retried             <= 1'b0;
            hold                <= 1'b1;
            clr                 <= 1'b1;
            lock                <= 1'b0;
            cal_fail            <= 1'b0;
            relock_count        <= '0;
        end else begin
            state <= state_next;
            if (state_next != state || fresh)
                count <= '0;
            else if (counting)
                count <= count + 1'b1;

            if (fresh) begin
                search_after_settle <= !override_enable;
                retried             <= 1'b0;
            end else if (retry) begin
                search_after_settle <= 1'b0;
                retried             <= 1'b1;
            end

            if (state == LOCKED && lock_lost && !restart && relock_count != 8'hff)
                relock_count <= relock_count + 1'b1;

            hold     <= state_next == BIAS || state_next == SETTLE || state_next == SEARCH;
            clr      <= state_next == BIAS || state_next == SETTLE || state_next == SEARCH;
            lock     <= state_next == LOCKED;
            cal_fail <= state_next == FAIL;
        end
    end

endmodule
