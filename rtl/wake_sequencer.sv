// Wake-up sequencer of the dual-band LNA

`timescale 1ns / 1ps

module wake_sequencer (
    input  logic       clk,     // 32 MHz
    input  logic       rst_n,   // asynchronous reset, active low: pd high, fc low
    input  logic       wake,    // asynchronous wake request, active high
    input  logic [3:0] count,   // fast-charge length in clock cycles, held static while awake
    output logic       pd,      // to the macro's pd pin, high powers the amplifier down
    output logic       fc       // to the macro's fc pin, high bypasses the bias feed resistors
);

    // two-flop synchroniser on the asynchronous request
    logic wake_meta, wake_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
        end
    end

    // cycles of fast charge still to run, fc is high while it is not zero
    logic [3:0] left;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd   <= 1'b1;
            fc   <= 1'b0;
            left <= 4'd0;
        end else if (!wake_sync) begin
            // request gone: power down and clear the count
            pd   <= 1'b1;
            fc   <= 1'b0;
            left <= 4'd0;
        end else if (pd) begin
            // enable edge: load the full count
            pd   <= 1'b0;
            fc   <= (count != 4'd0);
            left <= count;
        end else if (left != 4'd0) begin
            // fast charge running
            fc   <= (left != 4'd1);
            left <= left - 4'd1;
        end
    end

endmodule
