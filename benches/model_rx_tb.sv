// ==============================================================================
// model_rx_tb.sv       receiver model decoding an OOK pattern
// ==============================================================================

`timescale 1ns / 1ps

module model_rx_tb;

    parameter int SEED = 1;

    localparam real STEP_NS = 0.1;

    logic [8:0] code;
    real        rf_peak = 0.0;
    real        rf_mhz;
    logic       data;
    logic       lo_div;
    real        carrier;
    real        bit_ns;
    real        start_ns;
    real        edge_ns;
    real        stop_ns;
    real        envelope;
    real        position;
    int         bit_index;
    int         level;
    string      pattern;
    string      record_path;
    int         record;
    int         code_value;

    rx_model #(.STEP_NS(STEP_NS), .NOISE(1'b1), .SEED(SEED)) dut (.code, .rf_peak, .rf_mhz, .data, .lo_div);

    // stimulus
    initial begin
        if (!($value$plusargs("code=%d", code_value) && $value$plusargs("carrier=%f", carrier)
              && $value$plusargs("rf_mhz=%f", rf_mhz) && $value$plusargs("pattern=%s", pattern)
              && $value$plusargs("bit_ns=%f", bit_ns) && $value$plusargs("start_ns=%f", start_ns)
              && $value$plusargs("edge_ns=%f", edge_ns) && $value$plusargs("record=%s", record_path))) begin
            $display("ERROR model_rx_tb: needs +code +carrier +rf_mhz +pattern +bit_ns +start_ns +edge_ns +record");
            $fatal(1);
        end
        code = code_value;
        stop_ns = start_ns + pattern.len() * bit_ns + 20.0;
        record = $fopen(record_path, "w");
        if (record == 0) begin
            $display("ERROR model_rx_tb: cannot write %s", record_path);
            $fatal(1);
        end
    end

    // OOK envelope with linear edges, written every nanosecond
    always #1.0 begin
        envelope = 0.0;
        position = $realtime - start_ns;
        if (position >= 0.0) begin
            bit_index = int'($floor(position / bit_ns));
            if (bit_index < pattern.len()) begin
                level = pattern[bit_index] == "1";
                envelope = level;
                if (bit_index > 0 && pattern[bit_index] != pattern[bit_index - 1]
                    && position - bit_index * bit_ns < edge_ns)
                    envelope = level ? (position - bit_index * bit_ns) / edge_ns
                                     : 1.0 - (position - bit_index * bit_ns) / edge_ns;
            end
        end
        rf_peak = carrier * envelope;
        $fdisplay(record, "%.7e %d %.6e %.6e %.6e", $realtime * 1.0e-9, data,
                  dut.if_out, dut.ifamp_out, dut.env);
        if ($realtime > stop_ns) begin
            $fclose(record);
            $finish;
        end
    end

endmodule
