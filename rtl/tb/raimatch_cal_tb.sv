// =============================================================================
// raimatch_cal_tb.sv    self-checking testbench of the trim search
// =============================================================================

`timescale 1ns / 1ps

module raimatch_cal_tb;

    logic       clk = 1'b0;
    logic       pd;
    logic       speed = 1'b0;
    logic       cmp;
    logic [6:0] code;
    logic       hold, strobe, swap, ready;

    raimatch_cal dut (.*);

    chain_model chain (.*);

    // 20 us at 10 MHz
    localparam int READY_LIMIT_CYCLES = 200;
    localparam int TIMEOUT_CYCLES     = 600;

    // Checks after a PD or SPEED edge wait this long.  The routed netlist's
    // unit-delay models need more than the RTL.
    real response_ns = 1.0;

    integer failures = 0;
    integer searches = 0;
    integer ready_cycles = 0;
    integer offset_seed = 5;

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // A stopped clock rests low, so stopping it makes no rising edge.
    real period_ns = 20.0;
    bit  clock_on  = 1'b1;

    always begin
        #(period_ns / 2.0);
        clk = clock_on ? ~clk : 1'b0;
    end

    task automatic stop_clock();
        @(negedge clk);
        clock_on = 1'b0;
    endtask

    task automatic start_clock();
        clock_on = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic fail(input string what);
        failures = failures + 1;
        $display("fail at %0t: %s", $realtime, what);
    endtask

    task automatic check_reset_state(input string where);
        if (code !== 7'd64 || hold !== 1'b1 || strobe !== 1'b0 || swap !== 1'b0 || ready !== 1'b0)
            fail($sformatf("%s: outputs code %0d hold %b strobe %b swap %b ready %b, not the reset values",
                           where, code, hold, strobe, swap, ready));
    endtask

    // Every output must stay put once READY has risen, until SPEED or PD moves.
    bit quiet = 1'b0;

    always @(code or hold or strobe or swap)
        if (quiet)
            fail($sformatf("output toggled after READY: code %0d hold %b strobe %b swap %b",
                           code, hold, strobe, swap));

    task automatic check_code(input string where, input real tolerance);
        real ideal, error;
        int  mode;
        mode  = speed ? 1 : 0;
        ideal = chain.ideal_code(mode);
        error = $itor(code) - ideal;
        if (error < 0.0)
            error = -error;
        if (error > tolerance)
            fail($sformatf("%s: code %0d, ideal %0.2f, offset %0.3f mV, comparator %0.2f mV, speed %b",
                           where, code, ideal, chain.offset_mv[mode], chain.comparator_mv, speed));
        if (hold !== 1'b0 || strobe !== 1'b0 || swap !== 1'b0)
            fail($sformatf("%s: hold %b strobe %b swap %b at READY", where, hold, strobe, swap));
    endtask

    // Waits for READY and returns the cycles taken from the start time.
    task automatic wait_ready(input realtime start, output int cycles);
        realtime limit;
        limit = start + TIMEOUT_CYCLES * period_ns;
        while (ready !== 1'b1 && $realtime < limit)
            #1;
        if (ready !== 1'b1) begin
            fail("READY never rose");
            cycles = TIMEOUT_CYCLES;
        end else begin
            cycles = int'(($realtime - start) / period_ns + 0.999);
        end
        searches = searches + 1;
    endtask

    // Full wake from power-down, with its check of the loaded code.
    task automatic wake(input real period, input real tolerance, input string where,
                        output int cycles);
        realtime start;
        quiet = 1'b0;
        pd = 1'b1;
        period_ns = period;
        start_clock();
        repeat (3) @(posedge clk);
        #(period_ns / 3.0);
        check_reset_state({where, ", PD high"});
        pd = 1'b0;
        start = $realtime;
        wait_ready(start, cycles);
        check_code(where, tolerance);
        quiet = 1'b1;
        repeat (20) @(posedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real periods [0:2] = '{100.0, 37.0, 20.0};

    initial begin
        int     cycles;
        real    offset;
        int     n;

        $timeformat(-9, 1, " ns", 0);
        void'($value$plusargs("response_ns=%f", response_ns));

        // READY time at 10 MHz, both modes
        chain.offset_mv[0] = 5.0;
        chain.offset_mv[1] = -7.0;
        for (int mode = 0; mode < 2; mode++) begin
            speed = mode[0];
            wake(100.0, 1.0, "ready time", cycles);
            if (cycles > ready_cycles)
                ready_cycles = cycles;
        end
        if (ready_cycles > READY_LIMIT_CYCLES)
            fail($sformatf("READY after %0d cycles at 10 MHz", ready_cycles));

        // offsets over the whole range and beyond, ideal comparator
        n = 0;
        for (offset = -40.0; offset <= 40.0; offset = offset + 0.37) begin
            speed = n[0];
            chain.offset_mv[speed] = offset;
            wake(periods[n % 3], 1.0, "offset sweep", cycles);
            n++;
        end

        // comparator offset of either sign, chopped away
        for (int mode = 0; mode < 2; mode++) begin
            speed = mode[0];
            for (real comparator = -10.0; comparator <= 10.0; comparator = comparator + 5.0) begin
                real margin_mv;
                chain.comparator_mv = comparator;
                margin_mv = (comparator < 0.0 ? -comparator : comparator) / chain.gain[mode];
                for (offset = -37.5 + margin_mv; offset <= 37.5 - margin_mv; offset = offset + 1.3) begin
                    chain.offset_mv[mode] = offset;
                    wake(periods[n % 3], 1.0, "comparator offset", cycles);
                    n++;
                end
            end
        end

        // decisions that flip at random within a quarter step of the threshold
        chain.seed = 20240611;
        chain.flip_steps = 0.25;
        chain.comparator_mv = 3.0;
        for (int trial = 0; trial < 200; trial++) begin
            speed = trial[0];
            chain.offset_mv[speed] = -36.0 + 72.0 * ($random(offset_seed) & 1023) / 1023.0;
            wake(periods[trial % 3], 1.25, "random flips", cycles);
        end
        $display("random decisions: %0d", chain.random_decisions);
        if (chain.random_decisions < 100)
            fail($sformatf("only %0d decisions fell inside the random band", chain.random_decisions));
        chain.flip_steps = 0.0;
        chain.comparator_mv = 0.0;

        speed_cases();
        power_down_cases();
        stopped_clock_cases();

        if (chain.early_strobes != 0)
            fail($sformatf("%0d strobes less than %0.0f ns after a code or swap change",
                           chain.early_strobes, chain.settle_ns));
        if (chain.strobes_without_hold != 0)
            fail($sformatf("%0d strobes with HOLD low", chain.strobes_without_hold));

        $display("searches run: %0d", searches);
        $display("ready_cycles = %0d", ready_cycles);
        $display("logic_failures = %0d", failures);
        $finish;
    end

    // SPEED moving during a search and after READY with CLK running
    task automatic speed_cases();
        int cycles;
        int at_cycles [0:4] = '{1, 40, 120, 150, 181};
        chain.offset_mv[0] = 12.0;
        chain.offset_mv[1] = -21.0;

        foreach (at_cycles[i]) begin
            realtime start;
            quiet = 1'b0;
            speed = 1'b0;
            pd = 1'b1;
            period_ns = periods[i % 3];
            start_clock();
            repeat (3) @(posedge clk);
            pd = 1'b0;
            repeat (at_cycles[i]) @(posedge clk);
            #(period_ns / 4.0);
            if (ready !== 1'b0)
                fail("READY high before the search ended");
            speed = 1'b1;
            start = $realtime;
            #(response_ns);
            if (ready !== 1'b0)
                fail("READY high after a SPEED change in the search");
            wait_ready(start, cycles);
            check_code("SPEED change in the search", 1.0);
            quiet = 1'b1;
            repeat (10) @(posedge clk);

            // after READY, clock running
            quiet = 1'b0;
            #(period_ns / 3.0);
            speed = 1'b0;
            start = $realtime;
            #(response_ns);
            if (ready !== 1'b0)
                fail("READY still high 1 ns after a SPEED change");
            if (hold !== 1'b0)
                fail("HOLD rose before any clock edge");
            wait_ready(start, cycles);
            check_code("SPEED change after READY", 1.0);
            quiet = 1'b1;
            repeat (10) @(posedge clk);
        end
    endtask

    // PD raised at points through the search, clock running
    task automatic power_down_cases();
        int cycles, fresh;
        int at_cycles [0:5] = '{0, 2, 50, 99, 140, 179};
        chain.offset_mv[0] = -17.0;
        chain.offset_mv[1] = 26.0;
        speed = 1'b1;
        wake(20.0, 1.0, "PD reference", fresh);

        foreach (at_cycles[i]) begin
            quiet = 1'b0;
            pd = 1'b1;
            repeat (3) @(posedge clk);
            pd = 1'b0;
            repeat (at_cycles[i]) @(posedge clk);
            #3;
            pd = 1'b1;
            #(response_ns);
            check_reset_state("PD in the search");
            repeat (20) @(posedge clk);
            check_reset_state("PD held with CLK running");
            wake(20.0, 1.0, "wake after PD in the search", cycles);
            if (cycles != fresh)
                fail($sformatf("READY after %0d cycles against %0d from a clean wake", cycles, fresh));
        end
    endtask

    // CLK stopped after READY: SPEED drops READY with no edge, PD resets
    task automatic stopped_clock_cases();
        int         cycles;
        realtime    start;
        logic [6:0] trimmed_code;
        chain.offset_mv[0] = 31.0;
        chain.offset_mv[1] = -3.3;
        speed = 1'b0;
        wake(100.0, 1.0, "before stopping CLK", cycles);
        stop_clock();
        trimmed_code = code;
        #2000;
        if (ready !== 1'b1)
            fail("READY fell when CLK stopped");

        quiet = 1'b0;
        speed = 1'b1;
        #(response_ns);
        if (ready !== 1'b0)
            fail("READY still high after a SPEED change with CLK stopped");
        #5000;
        if (code !== trimmed_code || ready !== 1'b0 || hold !== 1'b0 || strobe !== 1'b0 || swap !== 1'b0)
            fail("outputs moved with CLK stopped");

        // back to the trimmed mode
        speed = 1'b0;
        #(response_ns);
        if (ready !== 1'b1)
            fail("READY low in the trimmed mode with CLK stopped");

        // new mode, then CLK runs again
        speed = 1'b1;
        #1000;
        start = $realtime;
        start_clock();
        wait_ready(start, cycles);
        check_code("search after CLK restarts", 1.0);
        if (cycles > READY_LIMIT_CYCLES)
            fail($sformatf("READY after %0d cycles once CLK restarts", cycles));
        quiet = 1'b1;
        repeat (10) @(posedge clk);

        // PD with CLK stopped
        stop_clock();
        quiet = 1'b0;
        pd = 1'b1;
        #(response_ns);
        check_reset_state("PD with CLK stopped");
        #1000;
        check_reset_state("PD held with CLK stopped");
    endtask

endmodule
