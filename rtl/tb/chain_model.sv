// =============================================================================
// chain_model.sv    behavioural trim chain and comparator
// =============================================================================

`timescale 1ns / 1ps

module chain_model (
    input  logic [6:0] code,
    input  logic       speed,
    input  logic       pd,
    input  logic       strobe,
    input  logic       swap,
    input  logic       hold,
    output logic       cmp
);

    // chain, per mode (index is SPEED)
    real    gain [0:1];
    real    offset_mv [0:1];
    real    step_mv;

    // comparator
    real    comparator_mv;
    real    flip_steps;
    integer seed;
    integer random_decisions;

    // settling that the search must leave ahead of each STROBE
    real    settle_ns;
    real    last_change_ns;
    integer early_strobes;
    integer strobes_without_hold;

    initial begin
        gain[0]              = 4.6;
        gain[1]              = 3.9;
        offset_mv[0]         = 0.0;
        offset_mv[1]         = 0.0;
        step_mv              = 0.6;
        comparator_mv        = 0.0;
        flip_steps           = 0.0;
        seed                 = 1;
        random_decisions     = 0;
        settle_ns            = 50.0;
        last_change_ns       = 0.0;
        early_strobes        = 0;
        strobes_without_hold = 0;
        cmp                  = 1'bx;
    end

    function automatic real output_mv();
        int mode;
        mode = (speed === 1'b1) ? 1 : 0;
        return gain[mode] * (offset_mv[mode] + step_mv * ($itor(code) - 63.5));
    endfunction

    // code where the chain's output crosses zero, within the DAC's range
    function automatic real ideal_code(input int mode);
        real x;
        x = 63.5 - offset_mv[mode] / step_mv;
        if (x < 0.0)   x = 0.0;
        if (x > 127.0) x = 127.0;
        return x;
    endfunction

    always @(code or swap or speed)
        last_change_ns = $realtime;

    // comparator off in power-down
    always @(posedge pd)
        cmp <= 1'bx;

    // StrongARM decision with the SR latch holding it until the next strobe
    always @(posedge strobe) begin
        real seen, margin, band;
        if ($realtime - last_change_ns < settle_ns)
            early_strobes = early_strobes + 1;
        if (hold !== 1'b1)
            strobes_without_hold = strobes_without_hold + 1;
        seen   = (swap === 1'b1) ? -output_mv() : output_mv();
        margin = seen - comparator_mv;
        band   = flip_steps * step_mv * gain[(speed === 1'b1) ? 1 : 0];
        #2;
        if (margin > -band && margin < band) begin
            cmp <= $random(seed) & 1;
            random_decisions = random_decisions + 1;
        end else
            cmp <= margin > 0.0;
    end

endmodule
