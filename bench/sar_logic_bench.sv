// Self-checking bench of sar_logic around the column's real-number model.
`timescale 1ns / 1ps

module sar_logic_bench;

    localparam real HALF_CYCLE = 3.125;
    localparam real LSB = 0.5 / 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       win1, win2, track, rstw, en, clk_cmp, dec, valid;
    logic [5:0] d, code;

    sar_logic logic_under_test (.clk, .rst_n, .dec, .win1, .win2, .track, .rstw, .en, .clk_cmp, .d, .code, .valid);
    column_model model (.clk, .win1, .win2, .track, .rstw, .en, .d, .dec);

    always #(HALF_CYCLE) clk = !clk;

    int   seed = 1;
    int   frames = 200;
    int   failures = 0;
    int   frame = -1;
    int   cycle = 0;
    real  worst_distance = 0.0;
    logic [5:0] expected_code;
    logic [5:0] previous_code;
    logic [5:0] trial;

    task automatic fail(input string what);
        failures++;
        $display("FAIL frame %0d cycle %0d: %s", frame, cycle, what);
    endtask

    // RANDOM VECTORS
    task automatic load_vector();
        logic [15:0] weights;
        weights = $random(seed);
        model.weight = weights;
        for (int row = 0; row < 16; row++)
            model.vin[row] = 0.5 + ($unsigned($random(seed)) % 1001) / 1000.0;
    endtask

    function automatic real ideal_code();
        real charge, units;
        charge = 20.0;
        units = 20.0;
        for (int row = 0; row < 16; row++)
            if (model.weight[row]) begin
                charge += model.vin[row];
                units += 1.0;
            end
        return (charge / units - 0.75) / LSB;
    endfunction

    // WINDOWS
    // Checked in the middle of the high half, where the comparator and the phase generator act.
    task automatic check_windows();
        bit expect_win1, expect_win2, expect_track, expect_rstw, expect_en;
        expect_win1  = cycle <= 3;
        expect_win2  = cycle >= 4 && cycle <= 7;
        expect_track = cycle >= 1 && cycle <= 8;
        expect_rstw  = cycle >= 9 || cycle <= 2;
        expect_en    = cycle >= 10;
        if (win1 !== expect_win1) fail($sformatf("win1 is %b, expected %b", win1, expect_win1));
        if (win2 !== expect_win2) fail($sformatf("win2 is %b, expected %b", win2, expect_win2));
        if (track !== expect_track) fail($sformatf("track is %b, expected %b", track, expect_track));
        if (rstw !== expect_rstw) fail($sformatf("rstw is %b, expected %b", rstw, expect_rstw));
        if (en !== expect_en) fail($sformatf("en is %b, expected %b", en, expect_en));
        if (clk_cmp !== clk) fail($sformatf("clk_cmp is %b while clk is %b", clk_cmp, clk));
    endtask

    // Phases that overlap anywhere in a cycle, not only at the sampling point.
    always @(win1 or win2)
        if (frame >= 0 && win1 === 1'b1 && win2 === 1'b1)
            fail("win1 and win2 are high together");

    // TRIALS AND RESULT
    task automatic check_register();
        if (cycle >= 3 && cycle <= 9 && d !== 6'd0)
            fail($sformatf("d is %b while the CDAC tracks and samples, expected 000000", d));
        if (cycle >= 10 && d !== trial)
            fail($sformatf("trial d is %b, expected %b", d, trial));
        if (frame == 0 && valid !== 1'b0)
            fail($sformatf("valid is %b before a whole conversion", valid));
        if (frame >= 1) begin
            if (valid !== 1'b1)
                fail($sformatf("valid is %b after a whole conversion", valid));
            if (code !== previous_code)
                fail($sformatf("code is %b, expected %b from the decisions of frame %0d", code, previous_code, frame - 1));
        end
    endtask

    // Read at the falling edge, as the logic reads it. Bit 5 is decided in cycle 10.
    task automatic take_decision();
        int bit_index;
        bit_index = 15 - cycle;
        if (dec !== 1'b0 && dec !== 1'b1) begin
            fail($sformatf("dec is %b at the decision of bit %0d", dec, bit_index));
            return;
        end
        expected_code[bit_index] = !dec;
        if (bit_index > 0)
            trial = expected_code | (6'b1 << (bit_index - 1));
    endtask

    // RUN
    initial begin
        string parameters;
        void'($value$plusargs("seed=%d", seed));
        $display("seed = %0d", seed);
        void'($value$plusargs("frames=%d", frames));
        if ($value$plusargs("parameters=%s", parameters))
            model.load_parameters(parameters);
        load_vector();

        // The pulse starts after time 0, so that every flip-flop sees its edge. It ends in the low
        // half, away from both clock edges, so frame 0 starts on the third rising edge.
        #(0.25) rst_n = 1'b0;
        #(0.75) rst_n = 1'b1;
        repeat (2) @(posedge clk);

        for (frame = 0; frame < frames; frame++) begin
            expected_code = 6'd0;
            trial = 6'b100000;
            for (cycle = 0; cycle < 16; cycle++) begin
                @(posedge clk);
                #(HALF_CYCLE / 2);
                check_windows();
                check_register();
                @(negedge clk);
                if (cycle >= 10)
                    take_decision();
            end
            previous_code = expected_code;
            if (ideal_code() - expected_code - 0.5 > worst_distance)
                worst_distance = ideal_code() - expected_code - 0.5;
            if (expected_code + 0.5 - ideal_code() > worst_distance)
                worst_distance = expected_code + 0.5 - ideal_code();
            load_vector();
        end

        // The code of the last frame is loaded on the next frame boundary.
        frame = frames;
        cycle = 0;
        @(posedge clk);
        #(HALF_CYCLE / 2);
        check_register();

        $display("frames_checked = %0d", frames);
        $display("worst distance of a code from the ideal analog code: %.3f LSB, not checked", worst_distance);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that stops advancing never reaches its summary line, which the runner then misses.
    initial begin
        #(1.0);
        #(1000.0 + (frames + 2) * 100.0);
        $display("sar_logic_bench: simulation limit reached before frame %0d", frame);
        $finish;
    end

endmodule
