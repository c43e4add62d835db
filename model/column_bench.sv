// Vector testbench of the real-number column: sar_logic converting column_model frame by frame.
`timescale 1ns / 1ps

module column_bench;

    localparam int ROWS            = 16;
    localparam int WATCHDOG_CYCLES = 64;    // four frames

    logic       clk = 1'b0;
    logic       rst_n;
    logic       win1, win2, track, rstw, en, dec, valid;
    logic [5:0] d, code;

    sar_logic logic_core (
        .clk, .rst_n, .dec, .win1, .win2, .track, .rstw, .en, .d, .code, .valid,
        .clk_cmp()  // the model's comparator takes clk, which clk_cmp follows
    );

    column_model column (
        .clk, .win1, .win2, .track, .rstw, .en, .d, .dec
    );

    int    frames;
    int    vectors_file;
    int    loaded = 0;       // vectors handed to the column
    int    started = 0;      // frame starts seen
    int    idle = 0;         // clock cycles since the last frame start

    // VECTORS
    // One frame a line: 16 weight bits, row 0 first, then the 16 inputs in volts.
    task automatic next_vector();
        logic [ROWS-1:0] bits;
        real             volts;

        if ($fscanf(vectors_file, "%b", bits) != 1)
            $fatal(1, "column_bench: vector %0d has no weights", loaded);
        for (int row = 0; row < ROWS; row++) begin
            if ($fscanf(vectors_file, "%f", volts) != 1)
                $fatal(1, "column_bench: vector %0d has no input for row %0d", loaded, row);
            column.vin[row] = volts;
            column.weight[row] = bits[ROWS - 1 - row];
        end
        loaded++;
    endtask

    initial begin
        string parameters, vectors;

        if (!$value$plusargs("parameters=%s", parameters))
            $fatal(1, "column_bench: no +parameters=FILE");
        if (!$value$plusargs("vectors=%s", vectors))
            $fatal(1, "column_bench: no +vectors=FILE");
        if (!$value$plusargs("frames=%d", frames) || frames < 1)
            $fatal(1, "column_bench: no +frames=COUNT");
        column.load_parameters(parameters);
        vectors_file = $fopen(vectors, "r");
        if (vectors_file == 0)
            $fatal(1, "column_bench: cannot open %s", vectors);
        next_vector();
    end

    // CLOCK AND RESET
    // rst_n starts unknown so that its fall at time 0 is an edge the logic sees.
    initial begin
        rst_n = 1'b0;
        #5 rst_n = 1'b1;
        #5 forever begin
            clk = 1'b1;
            #3.125 clk = 1'b0;
            #3.125;
        end
    end

    // FRAMES
    // A frame starts when win1 rises; its vector is handed over at the sample instant of the
    // frame before, and its code is read half a cycle after the next frame starts.
    always @(negedge track)
        if (started > 0 && loaded < frames)
            next_vector();

    always @(posedge win1) begin
        started++;
        idle = 0;
        if (started > 1) begin
            @(negedge clk);
            $display("frame %0d code %0d valid %0d sum %.9f buffered %.9f residual %.9f",
                     started - 2, code, valid, column.vsum, column.vbuf, column.residual);
            if (started - 1 == frames)
                $finish;
        end
    end

    always @(posedge clk) begin
        idle++;
        if (idle > WATCHDOG_CYCLES)
            $fatal(1, "column_bench: no frame started in %0d clock cycles", WATCHDOG_CYCLES);
    end

endmodule
