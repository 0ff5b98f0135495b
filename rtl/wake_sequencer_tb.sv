// Self-checking bench of the wake-up sequencer

`timescale 1ns / 1ps

module wake_sequencer_tb;

    localparam real T = 31.25;              // ns, 32 MHz
    localparam int LATENCY_EDGES = 3;       // rising edges from a wake edge to the pd edge
    localparam int CHECK_FLOOR = 20000;     // fewer checks than this is a failure
    localparam real WATCHDOG = 2.0e6;       // ns of simulated time
    localparam real SETTLE = 0.01;          // ns after an edge before the outputs are read
    localparam int RANDOM_SEGMENTS = 600;
    localparam int SEED = 20240613;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'b0;
    logic [3:0] count = 4'd0;
    wire pd, fc;

    wake_sequencer dut (.clk(clk), .rst_n(rst_n), .wake(wake), .count(count), .pd(pd),
                        .fc(fc));

    always #(T / 2) clk = ~clk;

    // ---- bookkeeping ------------------------------------------------------------------------

    int failures = 0;
    int checks = 0;
    bit reported = 1'b0;
    bit started = 1'b0;     // set once the first reset is asserted
    string scenario = "start";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns (%s): %s", $realtime, scenario, what);
        end
    endtask

    function automatic void report();
        if (reported) return;
        if (checks < CHECK_FLOOR) begin
            failures++;
            $display("FAIL: only %0d checks made, fewer than the floor of %0d", checks,
                     CHECK_FLOOR);
        end
        reported = 1'b1;
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
    endfunction

    initial begin
        #(WATCHDOG);
        check(1'b0, $sformatf("watchdog: the bench did not finish in %0.0f ns", WATCHDOG));
        report();
        $finish;
    end

    final report();

    // ---- reference model --------------------------------------------------------------------

    // The model keeps the length of the run of high wake samples rather than a down-counter,
    // so it shares no structure with the design.

    logic older = 1'b0, old = 1'b0;     // wake sampled two edges and one edge before
    int run = 0;                        // high samples in a row, ending with older
    logic exp_pd = 1'b1, exp_fc = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            older = 1'b0;
            old = 1'b0;
            run = 0;
            exp_pd = 1'b1;
            exp_fc = 1'b0;
        end else begin
            run = older ? run + 1 : 0;
            exp_pd = !older;
            exp_fc = run >= 1 && run <= int'(count);
            older = old;
            old = wake;
        end
    end

    always @(negedge clk) begin
        if (started) begin
            check(pd === exp_pd, $sformatf("pd is %b, the reference model gives %b", pd, exp_pd));
            check(fc === exp_fc, $sformatf("fc is %b, the reference model gives %b", fc, exp_fc));
        end
    end

    // ---- event monitors ---------------------------------------------------------------------

    realtime t_edge = -1.0;             // last rising clock edge
    realtime t_pd_fall = -1.0, t_pd_rise = -1.0, t_fc_rise = -1.0;
    realtime t_reset = -1.0;            // last assertion of reset
    int load_count = 0;                 // count at the last fall of pd
    int pd_falls = 0, pd_rises = 0, fc_pulses = 0;
    int last_fc_cycles = -1;            // length of the last finished pulse of fc, in cycles

    always @(posedge clk) t_edge = $realtime;

    always @(posedge pd) if (started) begin
        t_pd_rise = $realtime;
        pd_rises++;
    end

    always @(negedge pd) if (started) begin
        t_pd_fall = $realtime;
        load_count = count;
        pd_falls++;
        #(SETTLE);
        if (load_count == 0)
            check(fc === 1'b0, "fc rises at a fall of pd with count 0");
        else
            check(fc === 1'b1, $sformatf("fc does not rise with the fall of pd, count %0d",
                                         load_count));
    end

    always @(posedge fc) if (started) begin
        t_fc_rise = $realtime;
        fc_pulses++;
        #(SETTLE);
        check(t_fc_rise == t_pd_fall, "fc rises without a fall of pd at the same instant");
    end

    always @(negedge fc) if (started && t_fc_rise >= 0.0) begin
        realtime t_end;
        real cycles;
        int whole;
        t_end = $realtime;
        cycles = (t_end - t_fc_rise) / T;
        whole = int'(cycles);
        #(SETTLE);
        // a reset may cut the pulse between edges; otherwise it ends at an edge
        if (t_end != t_reset)
            check(cycles > whole - 1e-6 && cycles < whole + 1e-6,
                  $sformatf("fc lasted %0.4f cycles, not a whole number", cycles));
        if (t_pd_rise == t_end)
            check(cycles > 0.0 && cycles < load_count + 1e-6,
                  $sformatf("fc cut by a rise of pd after %0.4f cycles, count %0d", cycles,
                            load_count));
        else
            check(whole == load_count,
                  $sformatf("fc lasted %0.4f cycles, count %0d", cycles, load_count));
        last_fc_cycles = whole;
    end

    always @(pd or fc) if (started) begin
        #(SETTLE);
        check(!(pd === 1'b1 && fc === 1'b1), "fc is high while pd is high");
    end

    // ---- stimulus helpers -------------------------------------------------------------------

    // wake changes at least 0.5 ns away from a rising edge (the glitches cross one by 1.5 ns
    // each side), so the bench and the sequencer take the same samples.

    // Wait for the next rising edge, then offset ns (kept off the edges).
    task automatic after_edge(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic edges(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Set count while powered down, wake low for three edges at least.
    task automatic set_count(input int value);
        check(pd === 1'b1 && fc === 1'b0 && wake === 1'b0 && !older && !old,
              "count changed while the sequencer is not powered down");
        count = value[3:0];
    endtask

    // Raise wake now, between edges, and check that pd falls at the third rising edge after
    // it and not before, with fc rising then unless count is 0.
    task automatic wake_up();
        int falls;
        falls = pd_falls;
        wake = 1'b1;
        edges(LATENCY_EDGES - 1);
        #(SETTLE);
        check(pd === 1'b1 && pd_falls == falls, "pd falls before the third edge after wake rose");
        @(posedge clk);
        #(SETTLE);
        check(pd === 1'b0 && pd_falls == falls + 1 && t_pd_fall == t_edge,
              "pd does not fall at the third rising edge after wake rose");
        check(fc === (count != 4'd0), $sformatf("fc is %b just after pd fell, count %0d", fc,
                                                count));
    endtask

    // Lower wake now, between edges, and check that pd rises at the third rising edge after it.
    task automatic power_down();
        int rises;
        rises = pd_rises;
        wake = 1'b0;
        edges(LATENCY_EDGES - 1);
        #(SETTLE);
        check(pd === 1'b0 && pd_rises == rises, "pd rises before the third edge after wake fell");
        @(posedge clk);
        #(SETTLE);
        check(pd === 1'b1 && fc === 1'b0 && pd_rises == rises + 1 && t_pd_rise == t_edge,
              "pd does not rise, with fc low, at the third rising edge after wake fell");
    endtask

    // Full fast charge after the last fall of pd: fc has run and stopped after count cycles.
    task automatic expect_full_charge(input int c, input int pulses_before, input string what);
        check(pd === 1'b0, $sformatf("%s: pd is %b, not low", what, pd));
        check(fc === 1'b0, $sformatf("%s: fc is %b after the fast charge", what, fc));
        if (c == 0) begin
            check(fc_pulses == pulses_before, $sformatf("%s: fc pulse with count 0", what));
        end else begin
            check(fc_pulses == pulses_before + 1,
                  $sformatf("%s: %0d pulses of fc, not one", what, fc_pulses - pulses_before));
            check(last_fc_cycles == c,
                  $sformatf("%s: fast charge of %0d cycles, count %0d", what, last_fc_cycles,
                            c));
        end
    endtask

    // Assert reset at ns after an edge, hold it for edges and release it ns after the last.
    task automatic reset_pulse(input real at, input int hold, input real release_at);
        after_edge(at);
        rst_n = 1'b0;
        t_reset = $realtime;
        #(SETTLE);
        check(pd === 1'b1 && fc === 1'b0, "pd and fc do not go to reset values at once");
        edges(hold);
        #(release_at);
        rst_n = 1'b1;
    endtask

    // ---- scenarios --------------------------------------------------------------------------

    real phases[4] = '{10.0, 1.0, 29.5, 20.0};   // wake edges, ns after a rising clock edge
    int starts[6];
    int c, k, d, pulses, rises, falls, seed, level, length, span;
    real offset;
    realtime t0;

    initial begin
        // first reset from unknown, released before the first rising edge, so that only the
        // asynchronous path can reset the flip-flops
        #2.0;
        rst_n = 1'b0;
        started = 1'b1;
        #(SETTLE);
        check(pd === 1'b1 && fc === 1'b0, "pd and fc are not at reset values in reset");
        #10.0;
        rst_n = 1'b1;
        edges(3);

        // every count, wake edges at four phases of the clock, twice over
        scenario = "count sweep";
        for (int pass = 0; pass < 2; pass++) begin
            for (c = 0; c < 16; c++) begin
                after_edge(5.0);
                set_count(c);
                after_edge(phases[(c + pass) % 4]);
                pulses = fc_pulses;
                wake_up();
                edges(c + 3 + 4 * pass);
                expect_full_charge(c, pulses, $sformatf("count %0d", c));
                after_edge(phases[(c + pass + 1) % 4]);
                power_down();
                edges(3);
            end
        end

        // design review R3: count 15, wake high from 0 (5 ns after a rising edge), low from
        // 240 to 300 ns. The dropout spans the rising edges at 245 and 276.25 ns, so pd rises
        // at 307.5 ns and falls again at 370 ns, and the fast charge from there must last the
        // full 15 cycles, to 838.75 ns.
        scenario = "R3 dropout";
        after_edge(5.0);
        set_count(15);
        after_edge(5.0);
        t0 = $realtime;
        rises = pd_rises;
        wake = 1'b1;
        #240.0;
        wake = 1'b0;
        #60.0;
        wake = 1'b1;
        pulses = fc_pulses;
        edges(LATENCY_EDGES + 15 + 2);
        check(pd_rises == rises + 1, $sformatf("R3: pd rose %0d times in the dropout, not once",
                                               pd_rises - rises));
        check(t_pd_rise - t0 == 307.5 && t_pd_fall - t0 == 370.0,
              $sformatf("R3: pd rose at %0.3f ns and fell at %0.3f ns, not at 307.5 and 370",
                        t_pd_rise - t0, t_pd_fall - t0));
        expect_full_charge(15, pulses, "R3: fast charge after the dropout");
        after_edge(10.0);
        power_down();
        edges(3);

        // dropouts of wake one and two cycles long, before, in and after the fast charge
        scenario = "dropouts";
        foreach (phases[p]) begin
            for (c = 1; c < 16; c += (c < 3 ? 1 : 4)) begin
                // cycles from the fall of pd to the dropout: at the start, in and after the
                // fast charge
                starts = '{0, 1, c / 2, c - 1, c, c + 2};
                foreach (starts[j]) begin
                    k = starts[j];
                    for (d = 1; d <= 2; d++) begin
                        after_edge(5.0);
                        set_count(c);
                        after_edge(phases[p]);
                        wake_up();
                        edges(k);
                        #(phases[(p + 1) % 4]);
                        rises = pd_rises;
                        falls = pd_falls;
                        wake = 1'b0;
                        edges(d);
                        #(phases[(p + 2) % 4]);
                        wake = 1'b1;
                        pulses = fc_pulses;
                        edges(LATENCY_EDGES + 2);
                        #(SETTLE);
                        check(pd_rises == rises + 1 && pd_falls == falls + 1,
                              $sformatf("%0d-cycle dropout: pd rose %0d and fell %0d times",
                                        d, pd_rises - rises, pd_falls - falls));
                        check(t_pd_fall - t_pd_rise == d * T,
                              $sformatf("%0d-cycle dropout: pd high for %0.3f ns", d,
                                        t_pd_fall - t_pd_rise));
                        edges(c + 1);
                        expect_full_charge(c, pulses,
                                           $sformatf("count %0d, %0d-cycle dropout at %0d",
                                                     c, d, k));
                        after_edge(phases[(p + 3) % 4]);
                        power_down();
                        edges(3);
                    end
                end
            end
        end

        // glitches of 3 ns
        scenario = "glitches";
        for (c = 0; c < 16; c += 5) begin
            // wake low across a rising edge in the fast charge: taken or not, the fast charge
            // that follows has the full count
            after_edge(5.0);
            set_count(c);
            after_edge(10.0);
            wake_up();
            edges(1);
            #(T - 1.5);
            rises = pd_rises;
            pulses = fc_pulses;
            wake = 1'b0;
            #3.0;
            wake = 1'b1;
            edges(c + 6);
            #(SETTLE);
            check(pd === 1'b0 && fc === 1'b0, "glitch low across an edge: not settled awake");
            if (pd_rises != rises) begin
                check(pd_rises == rises + 1, "glitch low across an edge: pd rose more than once");
                check(c == 0 || last_fc_cycles == c,
                      "glitch low across an edge: no full fast charge after it");
            end
            after_edge(10.0);
            power_down();
            edges(3);

            // wake low for 3 ns that crosses no edge: ignored
            after_edge(10.0);
            wake_up();
            pulses = fc_pulses;
            rises = pd_rises;
            after_edge(T - 3.5);
            wake = 1'b0;
            #3.0;
            wake = 1'b1;
            edges(c + 4);
            #(SETTLE);
            check(pd_rises == rises, "glitch low between edges: pd rose");
            expect_full_charge(c, pulses - (c != 0), "glitch low between edges");
            after_edge(10.0);
            power_down();
            edges(3);

            // wake high across a rising edge while powered down: taken or not, fc only with a
            // fall of pd, and back to power-down
            after_edge(T - 1.5);
            falls = pd_falls;
            wake = 1'b1;
            #3.0;
            wake = 1'b0;
            edges(6);
            #(SETTLE);
            check(pd === 1'b1 && fc === 1'b0, "glitch high across an edge: not back in power-down");
            check(pd_falls <= falls + 1, "glitch high across an edge: pd fell more than once");

            // wake high for 3 ns that crosses no edge: ignored
            after_edge(10.0);
            falls = pd_falls;
            pulses = fc_pulses;
            wake = 1'b1;
            #3.0;
            wake = 1'b0;
            edges(6);
            #(SETTLE);
            check(pd_falls == falls && fc_pulses == pulses, "glitch high between edges: woke");
        end

        // reset in the middle of a fast charge, with wake held high, then a clean restart
        scenario = "reset in fast charge";
        for (c = 1; c < 16; c += 3) begin
            after_edge(5.0);
            set_count(c);
            after_edge(10.0);
            wake_up();
            edges(c / 2);
            rises = pd_rises;
            reset_pulse(7.0, 2, 12.0 + c);
            check(pd_rises == rises + 1 && t_pd_rise == t_reset,
                  "reset: pd did not rise at the instant of the reset");
            // released with wake high: pd falls at the third edge after the release
            falls = pd_falls;
            pulses = fc_pulses;
            edges(LATENCY_EDGES - 1);
            #(SETTLE);
            check(pd === 1'b1 && pd_falls == falls, "reset: pd falls before the third edge");
            @(posedge clk);
            #(SETTLE);
            check(pd === 1'b0 && pd_falls == falls + 1 && t_pd_fall == t_edge,
                  "reset: pd does not fall at the third rising edge after the release");
            edges(c + 2);
            expect_full_charge(c, pulses, $sformatf("reset: count %0d after the release", c));
            after_edge(10.0);
            power_down();
            edges(3);
        end
        // reset while powered down, and in a dropout, released with wake low
        after_edge(5.0);
        set_count(9);
        reset_pulse(20.0, 1, 3.0);
        edges(3);
        after_edge(10.0);
        wake_up();
        edges(2);
        after_edge(10.0);
        wake = 1'b0;
        reset_pulse(8.0, 1, 25.0);
        edges(4);
        #(SETTLE);
        check(pd === 1'b1 && fc === 1'b0, "reset in a dropout: not powered down");

        // random wake, count and reset, judged by the model and the monitors
        scenario = "random";
        seed = SEED;
        level = 0;
        for (int s = 0; s < RANDOM_SEGMENTS; s++) begin
            span = $unsigned($random(seed)) % 8;
            length = span < 3 ? span + 1 : (span < 6 ? 3 + $unsigned($random(seed)) % 12
                                                     : 15 + $unsigned($random(seed)) % 10);
            offset = 0.5 + ($unsigned($random(seed)) % 121) * 0.25;   // 0.5 to 30.5 ns
            level = !wake;
            if (level == 0 && length >= 4) begin
                // wake low long enough: a new count once three edges have passed
                after_edge(offset);
                wake = 1'b0;
                edges(3);
                #(offset);
                set_count($unsigned($random(seed)) % 16);
                edges(length - 3);
            end else if ($unsigned($random(seed)) % 40 == 0) begin
                // a 3 ns glitch across an edge
                after_edge(T - 1.5);
                wake = !wake;
                #3.0;
                wake = !wake;
                edges(length);
            end else if ($unsigned($random(seed)) % 50 == 0) begin
                reset_pulse(offset, length % 3, 0.5 + (length % 4) * 7.0);
            end else begin
                after_edge(offset);
                wake = level[0];
                edges(length - 1);
            end
        end
        after_edge(10.0);
        wake = 1'b0;
        edges(5);

        report();
        $finish;
    end

endmodule
