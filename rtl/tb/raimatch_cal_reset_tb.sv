// =============================================================================
// raimatch_cal_reset_tb.sv    unknown-output test around power-down
// =============================================================================

`timescale 1ns / 1ps

module raimatch_cal_reset_tb;

    // Every input starts unknown, as at power-up.  cmp stays unknown until
    // the first strobe, because the comparator is off in power-down.
    logic       clk = 1'bx;
    logic       pd = 1'bx;
    logic       speed = 1'bx;
    logic       cmp;
    logic [6:0] code;
    logic       hold, strobe, swap, ready;

    raimatch_cal dut (.*);

    chain_model chain (.*);

    // time from PD rising to the first check, longer for the routed netlist
    real response_ns = 0.5;

    integer unknowns = 0;
    bit     checking = 1'b0;
    bit     clock_on = 1'b0;

    always begin
        #10;
        if (clock_on)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    // A reduction XOR is unknown when any bit is.  Icarus gives a false 1 for
    // $isunknown of a concatenation, so it is not used here.
    task automatic sample();
        if (checking && (^{code, hold, strobe, swap, ready}) === 1'bx) begin
            unknowns = unknowns + 1;
            if (unknowns <= 10)
                $display("unknown at %0t: code %b hold %b strobe %b swap %b ready %b pd %b",
                         $realtime, code, hold, strobe, swap, ready, pd);
        end
    endtask

    always #1 sample();
    always @(code or hold or strobe or swap or ready) #0 sample();

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 1, " ns", 0);
        void'($value$plusargs("response_ns=%f", response_ns));
        chain.offset_mv[0] = 9.0;
        chain.offset_mv[1] = -14.0;

        // PD rises before the clock or SPEED is known
        #3  pd = 1'b1;
        #(response_ns) checking = 1'b1;
        #5  clk = 1'b0;
        clock_on = 1'b1;
        #400 speed = 1'b0;
        repeat (6) #170 speed = ~speed;
        #500;

        // wake, search and READY
        pd = 1'b0;
        wait (ready === 1'b1);
        #2000;

        // PD in the middle of the second search
        speed = 1'b1;
        #1000 pd = 1'b1;
        #300 pd = 1'b0;
        #2500 pd = 1'b1;
        #700;

        // PD with the clock stopped
        pd = 1'b0;
        wait (ready === 1'b1);
        #200 clock_on = 1'b0;
        #100 clk = 1'b0;
        #500 pd = 1'b1;
        #500 speed = 1'bx;
        #500 speed = 1'b0;
        #500;

        $display("logic_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
