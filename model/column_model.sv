// Real-number model of the luzsum column's analog path, driven by sar_logic.
`timescale 1ns / 1ps

module column_model (
    input  logic       clk,
    input  logic       win1,     // charge window, phi1
    input  logic       win2,     // transfer window, phi2
    input  logic       track,    // CDAC follows the buffer; falls at the sample instant
    input  logic       rstw,     // coarse reset of the summing node
    input  logic       en,       // comparator clock enable
    input  logic [5:0] d,        // CDAC trial code
    output logic       dec       // top plate above replica
);

    localparam int  ROWS        = 16;
    localparam int  LEVELS      = 3;
    localparam int  UNITS       = 64;       // CDAC units beside the gain unit
    localparam int  NAMES       = 23;
    localparam real SOURCE_OHMS = 1.0e3;    // bench input source
    localparam real VCM         = 1.0;
    localparam real VREFP       = 1.25;
    localparam real VREFN       = 0.75;

    // FRAME INPUTS
    // Set by the testbench before each frame; read when phi1 and phi2 end.
    real         vin [0:ROWS-1];
    logic [15:0] weight = '0;

    // PARAMETERS
    real cu, csum, cx, cp;       // row capacitor, summing capacitor, their parasitics (F)
    real ron_c, ron_t;           // charge and transfer switch resistance (Ohm)
    real t1, t2;                 // phi1 and phi2 widths (s)
    real q0, q1;                 // charge switch injection referred to Cu: q0 + q1 Vin (C)
    real qt0, qt1;               // transfer switch channel charge: qt0 + qt1 V (C)
    real buffer_level [0:LEVELS-1];
    real buffer_error [0:LEVELS-1];
    real alpha;                  // top-plate attenuation of the CDAC
    real g;                      // gain unit, in CDAC units
    real vreturn;                // gain unit's level in the conversion, the buffer's mirror node (V)
    real pedestal;               // top minus replica with the trial equal to the sample (V)
    real vcmp;                   // comparator trip, top minus replica (V)
    bit  loaded = 1'b0;

    // STATE
    real vx [0:ROWS-1];          // row capacitor voltages, remembered between frames
    real vsum = VCM;             // summing node at the end of phi2
    real vbuf = VCM;             // buffer output sampled by the CDAC
    real difference;             // top minus replica in the current trial
    real residual;               // top minus replica in the frame's last trial
    bit  charging, sharing, tracking;   // window high since its last fall

    initial begin
        dec = 1'b0;
        for (int row = 0; row < ROWS; row++) begin
            vin[row] = VCM;
            vx[row]  = VCM;
        end
    end

    // PARAMETER FILE
    // One "name value" pair a line in SI units; lines starting with '#' are comments. Every
    // parameter must be given exactly once, since a default would hide a failed characterisation.
    string names [0:NAMES-1] = '{
        "cu", "csum", "cx", "cp", "ron_c", "ron_t", "t1", "t2", "q0", "q1", "qt0", "qt1",
        "buffer_level0", "buffer_level1", "buffer_level2", "buffer_error0", "buffer_error1", "buffer_error2",
        "alpha", "pedestal", "vcmp", "g", "vreturn"
    };

    function automatic int parameter_index(string name);
        for (int index = 0; index < NAMES; index++)
            if (name == names[index])
                return index;
        return -1;
    endfunction

    task automatic load_parameters(string path);
        int          file, fields, index;
        string       line, name;
        real         value;
        real              values [0:NAMES-1];
        logic [NAMES-1:0] seen = '0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: cannot open parameter file %s", path);
        while ($fgets(line, file)) begin
            name = "";
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "column_model: %s: no value in line: %s", path, line);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "column_model: %s: unknown parameter %s", path, name);
            if (seen[index])
                $fatal(1, "column_model: %s: %s given twice", path, name);
            seen[index] = 1'b1;
            values[index] = value;
        end
        $fclose(file);
        if (seen != '1)
            $fatal(1, "column_model: %s lacks parameters (mask %b)", path, seen);

        cu = values[0];
        csum = values[1];
        cx = values[2];
        cp = values[3];
        ron_c = values[4];
        ron_t = values[5];
        t1 = values[6];
        t2 = values[7];
        q0 = values[8];
        q1 = values[9];
        qt0 = values[10];
        qt1 = values[11];
        for (int level = 0; level < LEVELS; level++) begin
            buffer_level[level] = values[12 + level];
            buffer_error[level] = values[15 + level];
        end
        alpha = values[18];
        pedestal = values[19];
        vcmp = values[20];
        g = values[21];
        vreturn = values[22];

        if (cu <= 0 || csum <= 0 || cx <= 0 || cp <= 0 || ron_c <= 0 || ron_t <= 0 || t1 <= 0 || t2 <= 0 || alpha <= 0)
            $fatal(1, "column_model: %s: a capacitance, resistance, time or gain is not positive", path);
        if (buffer_level[1] <= buffer_level[0] || buffer_level[2] <= buffer_level[1])
            $fatal(1, "column_model: %s: buffer levels must rise", path);
        if (1.0 + g / UNITS <= 0)
            $fatal(1, "column_model: %s: gain unit g leaves no conversion gain", path);
        loaded = 1'b1;
    endtask

    // BUFFER
    function automatic real follower_error(real volts);
        int  segment;
        real share;
        segment = volts < buffer_level[1] ? 0 : 1;
        share = (volts - buffer_level[segment]) / (buffer_level[segment + 1] - buffer_level[segment]);
        return buffer_error[segment] + share * (buffer_error[segment + 1] - buffer_error[segment]);
    endfunction

    // WINDOWS
    // A phase ends only on the fall of a window that was high, not on the fall from
    // unknown when the logic is reset.
    always @(posedge win1)
        charging = 1'b1;
    always @(posedge win2)
        sharing = 1'b1;
    always @(posedge track)
        tracking = 1'b1;

    // CHARGE PHASE
    always @(negedge win1) if (charging) begin
        charging = 1'b0;
        if (!loaded)
            $fatal(1, "column_model: a frame started before load_parameters");
        for (int row = 0; row < ROWS; row++)
            if (weight[row]) begin
                vx[row] = vin[row] + (vx[row] - vin[row]) * $exp(-t1 / ((SOURCE_OHMS + ron_c) * cu));
                vx[row] += (q0 + q1 * vin[row]) / cu;
            end
    end

    // TRANSFER PHASE
    // The rows' mean difference to the summing node settles through the series capacitance,
    // their spread through the row capacitance alone.
    always @(negedge win2) if (sharing) begin : transfer_phase
        int  count;
        real row_c, node_c, total_c, vx_total, mean, settled, common, spread;

        sharing  = 1'b0;
        count    = 0;
        vx_total = 0.0;
        for (int row = 0; row < ROWS; row++)
            if (weight[row]) begin
                count++;
                vx_total += vx[row];
            end
        if (rstw || count == 0)
            vsum = VCM;
        else begin
            row_c   = cu + cx;
            node_c  = csum + cp;
            total_c = node_c + count * row_c;
            mean    = vx_total / count;
            settled = (node_c * VCM + row_c * vx_total - count * qt0) / (total_c + count * qt1);
            common  = (mean - VCM) * $exp(-t2 / (ron_t * row_c * node_c / total_c));
            spread  = $exp(-t2 / (ron_t * row_c));
            vsum    = settled - count * row_c / total_c * common;
            for (int row = 0; row < ROWS; row++)
                if (weight[row])
                    vx[row] = vsum + common + (vx[row] - mean) * spread;
        end
    end

    // SAMPLE INSTANT
    always @(negedge track) if (tracking) begin
        tracking = 1'b0;
        vbuf = vsum + follower_error(vsum);
    end

    // COMPARATOR
    // The units and the gain unit sample vbuf; the gain unit returns to vreturn for the conversion.
    // Only the last trial of a frame has d[0] set.
    always @(posedge clk)
        if (en) begin
            difference = alpha * (VREFN + d * (VREFP - VREFN) / UNITS
                                  - (VCM + (1.0 + g / UNITS) * (vbuf - VCM) - g / UNITS * (vreturn - VCM))) + pedestal;
            dec <= difference > vcmp;
            if (d[0])
                residual = difference;
        end

endmodule
