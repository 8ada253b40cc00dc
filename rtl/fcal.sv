// fcal: frequency calibration of the Liaison carrier against a reference clock
//
// A rising CAL turns the carrier and the macro's prescaler on and searches the trim code by
// successive approximation: for each bit from 3 down to 0 it sets the bit, lets the bank settle for
// one window of 2^WINDOW REFCLK periods, counts DIV (the carrier over 8) for one more window and
// keeps the bit while the count is above TARGET. A last count at the neighbouring code picks the
// nearer of the two, DONE rises and TRIM holds the code. PD_IN and RESET_N clear CAL_EN, BUSY and the
// DATA force at once, with a synchronous release, and so does a saturated DIV counter, which is how a
// calibration ends whose reference has stopped during a count window.

`timescale 1ns / 1ps

module fcal (
    input  logic        refclk,
    input  logic        reset_n,
    input  logic        cal,
    input  logic [17:0] target,
    input  logic [2:0]  window,
    input  logic        div,
    input  logic [3:0]  trim_in,
    input  logic        data_in,
    input  logic        pd_in,
    output logic [3:0]  trim,
    output logic        data,
    output logic        pd,
    output logic        cal_en,
    output logic        busy,
    output logic        done,
    output logic        error
);

    localparam logic [17:0] COUNT_FULL = '1;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, CLOSE} state_t;

    state_t      state;
    logic        active;
    logic        gate;
    logic        last_step;
    logic [1:0]  bit_index;
    logic [3:0]  trial;
    logic [3:0]  result;
    logic [7:0]  timer;
    logic [17:0] last_count;

    logic        calibrated;
    logic [3:0]  code;
    logic        search_error;
    logic        timeout_error;

    logic [17:0] div_count;
    logic        saturated;

    // reset and abort, asserted at once and released on REFCLK
    logic       abort;
    logic       running;
    logic [1:0] reset_chain;
    logic [1:0] run_chain;
    logic       reset_released;
    logic       run_allowed;

    assign abort = !reset_n || pd_in;

    always_ff @(posedge refclk or negedge reset_n)
        if (!reset_n) reset_chain <= '0;
        else          reset_chain <= {reset_chain[0], 1'b1};

    always_ff @(posedge refclk or posedge abort)
        if (abort) run_chain <= '0;
        else       run_chain <= {run_chain[0], 1'b1};

    assign reset_released = reset_chain[1];
    assign run_allowed    = run_chain[1];

    // CAL edge
    // The history starts high, so a CAL still high after an abort or reset starts nothing.
    logic [2:0] cal_history;
    logic       start;

    always_ff @(posedge refclk or negedge run_allowed)
        if (!run_allowed) cal_history <= '1;
        else              cal_history <= {cal_history[1:0], cal};

    assign start = (state == IDLE) && cal_history[1] && !cal_history[2];

    // window length
    logic [7:0] timer_last;
    logic       timer_end;

    assign timer_last = (8'd1 << window) - 8'd1;
    assign timer_end  = (timer == timer_last);

    // decision at the end of each count
    // The result's count is above TARGET and its neighbour's is not, so the result is the nearer
    // code when the two counts add up to no more than twice TARGET. The last count of the bit
    // search is always one of the two, so only that one is kept.
    logic        evaluate;
    logic        keep;
    logic        finish;
    logic [3:0]  final_code;
    logic        final_error;
    logic [18:0] pair_sum;

    assign evaluate = (state == CLOSE) && (timer == 8'd1);
    assign keep     = (div_count > target);
    assign pair_sum = {1'b0, last_count} + {1'b0, div_count};

    always_comb begin
        finish      = 1'b0;
        final_code  = result;
        final_error = 1'b0;
        if (evaluate && !last_step && bit_index == 2'd0 && keep && trial == 4'b1111) begin
            // carrier still above target at the last code
            finish      = 1'b1;
            final_code  = 4'b1111;
            final_error = 1'b1;
        end else if (evaluate && last_step) begin
            finish = 1'b1;
            if (result == 4'b0000 && div_count < target) begin
                // carrier below target at the first code
                final_code  = 4'b0000;
                final_error = 1'b1;
            end else if (pair_sum > {target, 1'b0}) begin
                final_code = result + 4'd1;
            end
        end
    end

    // search
    always_ff @(posedge refclk or negedge run_allowed) begin
        if (!run_allowed) begin
            state      <= IDLE;
            active     <= 1'b0;
            gate       <= 1'b0;
            last_step  <= 1'b0;
            bit_index  <= 2'd3;
            trial      <= 4'b1000;
            result     <= 4'b0000;
            timer      <= '0;
            last_count <= '0;
        end else if (timeout_error && state != IDLE) begin
            state  <= IDLE;
            active <= 1'b0;
            gate   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        active    <= 1'b1;
                        last_step <= 1'b0;
                        bit_index <= 2'd3;
                        trial     <= 4'b1000;
                        result    <= 4'b0000;
                        timer     <= '0;
                        state     <= SETTLE;
                    end
                end

                SETTLE: begin
                    timer <= timer_end ? '0 : timer + 8'd1;
                    if (timer_end) begin
                        gate  <= 1'b1;
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    timer <= timer_end ? '0 : timer + 8'd1;
                    if (timer_end) begin
                        gate  <= 1'b0;
                        state <= CLOSE;
                    end
                end

                // The DIV side stops within three DIV periods of the gate's fall, so after two
                // REFCLK periods (at most 8 MHz) its count is still and is read here directly.
                CLOSE: begin
                    timer <= timer + 8'd1;
                    if (evaluate) begin
                        timer <= '0;
                        state <= SETTLE;
                        if (finish) begin
                            active <= 1'b0;
                            state  <= IDLE;
                        end else if (!last_step) begin
                            last_count <= div_count;
                            if (keep) result <= trial;

                            // next bit, or a last count at the code above the result
                            if (bit_index != 2'd0) begin
                                bit_index <= bit_index - 2'd1;
                                trial     <= (keep ? trial : result) | (4'b0001 << (bit_index - 2'd1));
                            end else begin
                                last_step <= 1'b1;
                                trial     <= keep ? trial + 4'd1 : result;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // kept code and status, cleared only by RESET_N
    // The code loads on the edge that ends the search, so TRIM goes from the trial to the
    // kept code without passing through TRIM_IN.
    always_ff @(posedge refclk or negedge reset_released) begin
        if (!reset_released) begin
            calibrated   <= 1'b0;
            code         <= 4'b0000;
            done         <= 1'b0;
            search_error <= 1'b0;
        end else if (start) begin
            done         <= 1'b0;
            search_error <= 1'b0;
        end else if (finish && !timeout_error) begin
            calibrated   <= 1'b1;
            code         <= final_code;
            done         <= 1'b1;
            search_error <= final_error;
        end
    end

    // Set at once by a saturated count, because REFCLK may be the clock that stopped. The flag
    // takes CAL_EN down, which resets the DIV side and ends the set pulse, so the loop settles
    // with the flag held and the count cleared. It clears on REFCLK, so ERROR masks it in reset.
    always_ff @(posedge refclk or posedge saturated)
        if (saturated)                     timeout_error <= 1'b1;
        else if (!reset_released || start) timeout_error <= 1'b0;

    assign running = active && !timeout_error;

    // DIV domain, held in reset while CAL_EN is low
    logic [1:0] div_chain;
    logic       div_run;
    logic [1:0] gate_sync;
    logic       gate_seen;

    always_ff @(posedge div or negedge running)
        if (!running) div_chain <= '0;
        else         div_chain <= {div_chain[0], 1'b1};

    assign div_run = div_chain[1];

    always_ff @(posedge div or negedge div_run) begin
        if (!div_run) begin
            gate_sync <= '0;
            gate_seen <= 1'b0;
            div_count <= '0;
            saturated <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_seen <= gate_sync[1];
            if (gate_sync[1]) begin
                if (!gate_seen)               div_count <= 18'd1;
                else if (div_count != COUNT_FULL) div_count <= div_count + 18'd1;
            end
            if (gate_sync[1] && div_count == COUNT_FULL) saturated <= 1'b1;
        end
    end

    // outputs
    assign cal_en = running;
    assign busy   = running;
    assign data   = running ? 1'b1 : data_in;
    assign pd     = pd_in;
    assign error  = search_error || (timeout_error && reset_released);
    assign trim   = running ? trial : (calibrated ? code : trim_in);

endmodule
