// =============================================================================
// pd_power_tb.sv    routed netlist held in power-down at 50 MHz
// =============================================================================

`timescale 1ns / 1ps

module pd_power_tb;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic       speed = 1'b0;
    logic       cmp = 1'b0;
    logic [6:0] code;
    logic       hold, strobe, swap, ready;

    raimatch_cal dut (.*);

    always #10 clk = ~clk;

    // settle into reset first, then record 100 cycles with PD high
    initial begin
        #5 pd = 1'b1;
        #200;
        $dumpfile("pd_power.vcd");
        $dumpvars(0, dut);
        #2000;
        $finish;
    end

endmodule
