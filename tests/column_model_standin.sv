// Test stand-in for the column's real-number model: ideal charge sharing and an ideal comparator.
`timescale 1ns / 1ps

module column_model (
    input  logic       clk,
    input  logic       win1,
    input  logic       win2,
    input  logic       track,
    input  logic       rstw,
    input  logic       en,
    input  logic [5:0] d,
    output logic       dec
);

    localparam real VCM = 1.0;
    localparam real VREFN = 0.75;
    localparam real LSB = 0.5 / 64;
    localparam real SUM_UNITS = 20.0;

    real         vin [0:15];
    logic [15:0] weight;
    real         offset_volts = 0.0;   // comparator offset, from load_parameters
    real         sampled = VCM;

    task automatic load_parameters(input string path);
        int    file;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("column_model: cannot open %s", path);
            $finish;
        end
        while ($fscanf(file, "%s %f\n", name, value) == 2)
            if (name == "offset_volts")
                offset_volts = value;
        $fclose(file);
    endtask

    // SAMPLE INSTANT
    always @(negedge track) begin
        real charge, units;
        charge = SUM_UNITS * VCM;
        units = SUM_UNITS;
        for (int row = 0; row < 16; row++)
            if (weight[row]) begin
                charge += vin[row];
                units += 1.0;
            end
        sampled = charge / units;
    end

    // COMPARATOR
    // dec is high when the trial level lies above the sample, so the logic clears that bit.
    always @(posedge clk)
        if (en)
            dec <= VREFN + d * LSB + offset_volts > sampled;

endmodule
