// Reset test of sar_logic: rst_n released at many phases of clk, outputs watched for X and Z.
`timescale 1ns / 1ps

module sar_logic_reset_bench;

    localparam real HALF_CYCLE = 3.125;
    localparam int  PHASES = 10;
    localparam int  OUTPUTS = 19;
    localparam int  FRAMES_AFTER_RELEASE = 3;

    // RELEASE PHASES
    // Time from a rising clock edge to the release, in ns. The edges themselves are
    // included, where Icarus orders the release and the clock within one time step.
    real release_after_rise [PHASES] = '{0.0, 0.001, 0.5, 1.5, 3.124, 3.125, 3.126, 4.5, 6.0, 6.249};

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dec = 1'b0;
    logic       win1, win2, track, rstw, en, clk_cmp, valid;
    logic [5:0] d, code;

    sar_logic logic_under_test (.clk, .rst_n, .dec, .win1, .win2, .track, .rstw, .en, .clk_cmp, .d, .code, .valid);

    always #(HALF_CYCLE) clk = !clk;

    int seed = 1;

    // The comparator's answer changes in the high half and holds over the falling edge.
    always @(posedge clk) dec <= #(1.0) $random(seed);

    wire [OUTPUTS-1:0] outputs = {win1, win2, track, rstw, en, clk_cmp, d, code, valid};
    string names [OUTPUTS] = '{"win1", "win2", "track", "rstw", "en", "clk_cmp", "d5", "d4", "d3", "d2", "d1", "d0",
                               "code5", "code4", "code3", "code2", "code1", "code0", "valid"};

    bit [OUTPUTS-1:0] unknown;    // outputs seen at X or Z since reset was asserted
    bit               watching = 1'b0;
    int               unknown_outputs = 0;

    // WATCH
    always #(0.05)
        if (watching)
            for (int index = 0; index < OUTPUTS; index++)
                if (outputs[OUTPUTS - 1 - index] !== 1'b0 && outputs[OUTPUTS - 1 - index] !== 1'b1)
                    unknown[index] = 1'b1;

    // RUN
    // The first pulse starts from power-up, with every flip-flop unknown. Each pulse begins
    // in the high half, so the outputs must turn known without a clock edge.
    initial begin
        void'($value$plusargs("seed=%d", seed));
        repeat (3) @(posedge clk);
        for (int phase = 0; phase < PHASES; phase++) begin
            @(posedge clk);
            #(1.0) rst_n = 1'b0;
            #(0.1);
            unknown = '0;
            watching = 1'b1;
            repeat (2) @(posedge clk);
            #(release_after_rise[phase]) rst_n = 1'b1;
            repeat (16 * FRAMES_AFTER_RELEASE) @(posedge clk);
            watching = 1'b0;
            for (int index = 0; index < OUTPUTS; index++)
                if (unknown[index]) begin
                    unknown_outputs++;
                    $display("UNKNOWN %s after a release %.3f ns after a rising edge", names[index], release_after_rise[phase]);
                end
        end
        $display("phases_checked = %0d", PHASES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
