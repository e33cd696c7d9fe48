// ==============================================================================
// model_if_tb.sv       gated tone through the model's IF path
// ==============================================================================

`timescale 1ns / 1ps

module model_if_tb;

    parameter bit NOISE = 1'b0;

    localparam real STEP_NS = 0.1;
    localparam real TWO_PI  = 6.283185307179586;

    logic  tick   = 1'b0;
    real   source = 0.0;
    real   applied;
    real   amplified;
    real   env;
    logic  data;
    real   peak;
    real   tone_mhz;
    real   on_ns;
    real   full_ns;
    real   off_ns;
    real   gone_ns;
    real   stop_ns;
    real   next_ns;
    real   gate;
    string record_path;
    int    record;

    ifamp_model  #(.STEP_NS(STEP_NS), .NOISE(NOISE)) ifamp (.tick, .in(source), .out(amplified));
    envdet_model #(.STEP_NS(STEP_NS)) envdet (.tick, .in(amplified), .env);
    slicer_model slicer (.tick, .env, .data);

    always #(STEP_NS / 2.0) tick = ~tick;

    // stimulus
    initial begin
        if (!($value$plusargs("peak=%f", peak) && $value$plusargs("tone_mhz=%f", tone_mhz)
              && $value$plusargs("on_ns=%f", on_ns) && $value$plusargs("full_ns=%f", full_ns)
              && $value$plusargs("off_ns=%f", off_ns) && $value$plusargs("gone_ns=%f", gone_ns)
              && $value$plusargs("stop_ns=%f", stop_ns) && $value$plusargs("record=%s", record_path))) begin
            $display("ERROR model_if_tb: needs +peak +tone_mhz +on_ns +full_ns +off_ns +gone_ns +stop_ns +record");
            $fatal(1);
        end
        record = $fopen(record_path, "w");
        if (record == 0) begin
            $display("ERROR model_if_tb: cannot write %s", record_path);
            $fatal(1);
        end
    end

    // The source is set half a step ahead of the rising tick that samples it,
    // and the record holds each sample with the outputs that followed it.
    always @(negedge tick) begin
        if ($realtime > STEP_NS)
            $fdisplay(record, "%.7e %.9e %.9e %.9e %d", ($realtime - STEP_NS / 2.0) * 1.0e-9,
                      applied, amplified, env, data);
        applied = source;

        // gate with linear edges, as the transistor deck's PWL
        next_ns = $realtime + STEP_NS / 2.0;
        if (next_ns < off_ns)
            gate = (next_ns - on_ns) / (full_ns - on_ns);
        else
            gate = (gone_ns - next_ns) / (gone_ns - off_ns);
        gate = gate < 0.0 ? 0.0 : (gate > 1.0 ? 1.0 : gate);
        source = gate * peak * $sin(TWO_PI * tone_mhz * 1.0e-3 * next_ns);

        if ($realtime > stop_ns) begin
            $fclose(record);
            $finish;
        end
    end

endmodule
