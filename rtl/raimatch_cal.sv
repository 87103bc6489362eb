// =============================================================================
// raimatch_cal.sv    offset trim search and hold for raimatch
// =============================================================================

`timescale 1ns / 1ps

module raimatch_cal (
    input  logic       clk,
    input  logic       pd,
    input  logic       speed,
    input  logic       cmp,
    output logic [6:0] code,
    output logic       hold,
    output logic       strobe,
    output logic       swap,
    output logic       ready
);

    // Bias settling after PD falls: 96 cycles is 1.92 us at 50 MHz, against
    // 1.44 us at the slowest corner.  Each step settles for 4 cycles.
    localparam int         SETTLE_CYCLES = 96;
    localparam int         STEP_CYCLES   = 4;
    localparam logic [6:0] MID_CODE      = 7'd64;

    typedef enum logic [2:0] {
        SETTLE,
        TRIAL,
        EVALUATE,
        DECIDE,
        TRIMMED
    } state_t;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    logic awake;
    logic gated_clk;

    assign awake = ~pd;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (awake),
        .GCLK (gated_clk)
    );

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    // PD is released asynchronously, so the search waits for run, two edges
    // later.  Every other flop holds its reset value until then.
    logic run_meta, run;
    logic speed_meta, speed_sync;

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            run_meta   <= 1'b0;
            run        <= 1'b0;
            speed_meta <= 1'b0;
            speed_sync <= 1'b0;
        end else begin
            run_meta   <= 1'b1;
            run        <= run_meta;
            speed_meta <= speed;
            speed_sync <= speed_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    state_t     state;
    logic [6:0] count;
    logic [2:0] bit_index;
    logic [6:0] first_code;
    logic       speed_latched;
    logic       trimmed;

    logic       too_high;
    logic [6:0] decided_code;
    logic [7:0] code_sum;

    assign too_high = cmp ^ swap;

    always_comb begin
        decided_code = code;
        if (too_high)
            decided_code[bit_index] = 1'b0;
    end

    // Each search ends on the last code below its threshold, half a step low
    // on average, so the sum gains one before it is halved.
    assign code_sum = {1'b0, first_code} + {1'b0, decided_code} + 8'd1;

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            state         <= SETTLE;
            count         <= 7'(SETTLE_CYCLES - 1);
            bit_index     <= 3'd6;
            first_code    <= MID_CODE;
            speed_latched <= 1'b0;
            trimmed       <= 1'b0;
            code          <= MID_CODE;
            hold          <= 1'b1;
            strobe        <= 1'b0;
            swap          <= 1'b0;
        end else if (run) begin
            if (speed_sync != speed_latched) begin
                // new mode: restart from the settle count
                state         <= SETTLE;
                count         <= 7'(SETTLE_CYCLES - 1);
                speed_latched <= speed_sync;
                trimmed       <= 1'b0;
                hold          <= 1'b1;
                strobe        <= 1'b0;
                swap          <= 1'b0;
            end else begin
                case (state)
                    SETTLE: begin
                        if (count == 7'd0) begin
                            state     <= TRIAL;
                            count     <= 7'(STEP_CYCLES - 1);
                            bit_index <= 3'd6;
                            code      <= MID_CODE;
                        end else begin
                            count <= count - 7'd1;
                        end
                    end

                    TRIAL: begin
                        if (count == 7'd0) begin
                            state  <= EVALUATE;
                            strobe <= 1'b1;
                        end else begin
                            count <= count - 7'd1;
                        end
                    end

                    // cmp is taken one cycle after STROBE falls, from the
                    // comparator's SR latch
                    EVALUATE: begin
                        state  <= DECIDE;
                        strobe <= 1'b0;
                    end

                    DECIDE: begin
                        count <= 7'(STEP_CYCLES - 1);
                        if (bit_index != 3'd0) begin
                            state     <= TRIAL;
                            bit_index <= bit_index - 3'd1;
                            code      <= decided_code | (7'd1 << (bit_index - 3'd1));
                        end else if (!swap) begin
                            state      <= TRIAL;
                            bit_index  <= 3'd6;
                            first_code <= decided_code;
                            code       <= MID_CODE;
                            swap       <= 1'b1;
                        end else begin
                            state   <= TRIMMED;
                            code    <= code_sum[7:1];
                            hold    <= 1'b0;
                            swap    <= 1'b0;
                            trimmed <= 1'b1;
                        end
                    end

                    TRIMMED: ;

                    default: state <= SETTLE;
                endcase
            end
        end
    end

    // READY drops at once on a SPEED change, even with CLK stopped
    assign ready = trimmed & (speed == speed_latched);

endmodule
