// Reset test of the wake-up sequencer

`timescale 1ns / 1ps

module wake_sequencer_reset_tb;

    localparam real T = 31.25;              // ns, 32 MHz
    localparam int SAMPLE_FLOOR = 400;      // fewer samples than this is a failed test
    localparam real WATCHDOG = 1.0e5;       // ns of simulated time

    logic clk = 1'b0;
    logic rst_n;                            // unknown until the first assertion
    logic wake;
    logic [3:0] count;
    wire pd, fc;

    wake_sequencer dut (.clk(clk), .rst_n(rst_n), .wake(wake), .count(count), .pd(pd),
                        .fc(fc));

    always #(T / 2) clk = ~clk;

    int unknown = 0;
    int samples = 0;
    bit sampling = 1'b0;
    bit reported = 1'b0;
    string phase = "start";

    task automatic sample();
        samples += 2;
        if ($isunknown(pd)) begin
            unknown++;
            $display("UNKNOWN at %0.3f ns (%s): pd is %b", $realtime, phase, pd);
        end
        if ($isunknown(fc)) begin
            unknown++;
            $display("UNKNOWN at %0.3f ns (%s): fc is %b", $realtime, phase, fc);
        end
    endtask

    function automatic void report();
        if (reported) return;
        reported = 1'b1;
        $display("unknown_outputs = %0d", unknown);
        $display("samples = %0d", samples);
    endfunction

    // sample 1 ns after every clock edge and just after every assertion of reset
    always @(clk) if (sampling) begin
        #1.0;
        sample();
    end

    always @(negedge rst_n) if (sampling) begin
        #0.01;
        sample();
    end

    initial begin
        #(WATCHDOG);
        report();
        $fatal(1, "watchdog: the reset test did not finish in %0.0f ns", WATCHDOG);
    end

    final report();

    task automatic after_edge(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic edges(input int n);
        repeat (n) @(posedge clk);
    endtask

    initial begin
        // the flip-flops have no initial values, so the outputs are unknown before any reset
        #3.0;
        $display("note: before reset pd is %b and fc is %b", pd, fc);

        // reset asserted from unknown, held with wake low and count 0
        phase = "reset, wake low";
        wake = 1'b0;
        count = 4'd0;
        rst_n = 1'b0;
        sampling = 1'b1;
        #0.01;
        sample();
        edges(4);

        // held with wake high and count 15
        phase = "reset, wake high";
        after_edge(6.0);
        wake = 1'b1;
        count = 4'd15;
        edges(4);

        // held with wake and count unknown
        phase = "reset, wake unknown";
        after_edge(6.0);
        wake = 1'bx;
        count = 4'bx;
        edges(3);

        // released with wake low and count 0
        phase = "released, wake low, count 0";
        after_edge(6.0);
        wake = 1'b0;
        count = 4'd0;
        after_edge(10.0);
        rst_n = 1'b1;
        edges(6);

        // wake high with count 15, through the fast charge
        phase = "released, wake high, count 15";
        after_edge(6.0);
        count = 4'd15;
        after_edge(6.0);
        wake = 1'b1;
        edges(22);

        // wake low, then high with count 0
        phase = "released, wake low";
        after_edge(6.0);
        wake = 1'b0;
        edges(6);
        phase = "released, wake high, count 0";
        count = 4'd0;
        after_edge(6.0);
        wake = 1'b1;
        edges(8);
        after_edge(6.0);
        wake = 1'b0;
        edges(6);

        // count 7, reset in the middle of the fast charge, released with wake high
        phase = "count 7, reset in the fast charge";
        count = 4'd7;
        after_edge(6.0);
        wake = 1'b1;
        edges(6);
        after_edge(9.0);
        rst_n = 1'b0;
        edges(3);
        phase = "count 7, released with wake high";
        after_edge(13.0);
        rst_n = 1'b1;
        edges(14);
        after_edge(6.0);
        wake = 1'b0;
        edges(6);

        // released straight after the assertion, within one cycle, with wake high, count 15
        phase = "short reset, count 15";
        count = 4'd15;
        after_edge(4.0);
        rst_n = 1'b0;
        #20.0;
        rst_n = 1'b1;
        after_edge(6.0);
        wake = 1'b1;
        edges(22);

        sampling = 1'b0;
        report();
        if (samples < SAMPLE_FLOOR)
            $fatal(1, "only %0d samples, fewer than the floor of %0d", samples, SAMPLE_FLOOR);
        $finish;
    end

endmodule
