// Frame sequencer and successive-approximation register of the luzsum column.
`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,      // 160 MHz, 16 cycles a frame
    input  logic       rst_n,    // asserted asynchronously, active low
    input  logic       dec,      // comparator: top plate above replica
    output logic       win1,     // cycles 0-3
    output logic       win2,     // cycles 4-7
    output logic       track,    // cycles 1-8
    output logic       rstw,     // coarse reset, cycles 9-15 and 0-2
    output logic       en,       // comparator clock enable
    output logic       clk_cmp,  // comparator clock, a leaf of this block's clock tree
    output logic [5:0] d,        // CDAC trial code
    output logic [5:0] code,     // result of the previous frame
    output logic       valid
);

    // RESET SYNCHRONISER
    // rst_n asserts at once and is released on the second rising edge after it goes
    // high, so every flip-flop leaves reset together wherever the release falls.
    logic [1:0] reset_stages;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_stages <= 2'b00;
        else
            reset_stages <= {reset_stages[0], 1'b1};
    end

    assign reset_n = reset_stages[1];

    // COMPARATOR CLOCK
    // The comparator is clocked from this block's clock tree, so the low half given to
    // the CDAC and the high half given to the comparator start and end on edges that
    // both carry the tree's latency. The flow's tree builder drives the port from a
    // leaf, and flow/constraint.sdc times the CDAC and dec against it.
    assign clk_cmp = clk;

    logic [3:0] cycle;
    logic [3:0] next;

    assign next = cycle + 4'd1;

    // FRAME COUNTER AND WINDOWS
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle <= 4'd15;
            win1  <= 1'b0;
            win2  <= 1'b0;
            track <= 1'b0;
            rstw  <= 1'b1;
        end else begin
            cycle <= next;
            win1  <= next <= 4'd3;
            win2  <= next >= 4'd4 && next <= 4'd7;
            track <= next >= 4'd1 && next <= 4'd8;
            rstw  <= next >= 4'd9 || next <= 4'd2;
        end
    end

    // SAR CONTROL
    // Decoded on the rising edge for the falling edge that follows. Decoding the cycle
    // count in the half cycle itself left the SAR register 1.2 ns short at the slow
    // Liberty corner. The reset values are the decode of cycle 15.
    logic       conversion;   // en for this cycle
    logic       first_trial;  // cycle 9
    logic       clear;        // cycle 2
    logic [5:0] decide;       // bit that takes dec
    logic [5:0] trial;        // bit set for its trial

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            conversion  <= 1'b0;
            first_trial <= 1'b0;
            clear       <= 1'b0;
            decide      <= 6'b000001;
            trial       <= 6'b000000;
        end else begin
            conversion  <= next >= 4'd9 && next <= 4'd14;
            first_trial <= next == 4'd9;
            clear       <= next == 4'd2;
            for (int bit_index = 0; bit_index < 6; bit_index++) begin
                decide[bit_index] <= next >= 4'd10 && bit_index == 15 - next;
                trial[bit_index]  <= next >= 4'd10 && bit_index == 14 - next;
            end
        end
    end

    // SAR REGISTER
    // Decisions are taken on the falling edge, while the comparator holds its
    // latched result, so the CDAC settles in the low half before the next firing.
    // Both outcomes of a decision are formed from registered signals, and dec only
    // chooses between them, so the comparator's late answer enters at the end of the
    // logic cone rather than at its start.
    logic [5:0] held;      // the code with this cycle's trial bit set
    logic [5:0] if_above;  // top plate above the replica: the decided bit cleared
    logic [5:0] if_below;  // below it: the decided bit kept

    assign held     = first_trial ? 6'b100000 : clear ? 6'd0 : d | trial;
    assign if_above = held & ~decide;
    assign if_below = held | decide;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en <= 1'b0;
            d  <= 6'd0;
        end else begin
            en <= conversion;
            d  <= dec ? if_above : if_below;
        end
    end

    // RESULT
    logic converted;  // a whole conversion since reset

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            converted <= 1'b0;
            code      <= 6'd0;
            valid     <= 1'b0;
        end else if (next == 4'd0) begin
            code  <= d;
            valid <= converted;
        end else if (next == 4'd10)
            converted <= 1'b1;
    end

endmodule
