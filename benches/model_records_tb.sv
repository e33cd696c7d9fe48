// ==============================================================================
// model_records_tb.sv  receiver model over long OOK records
// ==============================================================================

`timescale 1ns / 1ps

module model_records_tb;

    parameter int SEED  = 1;
    parameter bit NOISE = 1'b1;

    localparam real STEP_NS = 0.1;

    logic [8:0] code;
    logic       tick = 1'b0;
    logic       known;
    logic       lo_div;
    logic       data;
    real        rf_peak      = 0.0;
    real        blocker_peak = 0.0;
    real        rf_mhz;
    real        blocker_mhz  = 0.0;
    real        wanted_if;
    real        blocker_if;
    real        if_sum;
    real        ifamp_out;
    real        env;

    // ==========================================================================
    // Receiver
    // ==========================================================================

    // rx_model's blocks and seeds, with a second carrier through its own
    // noiseless front end summed at the IF. The front end is linear, so the
    // sum is the front end driven by both carriers.
    always #(STEP_NS / 2.0) tick = ~tick;

    lo_model     ring    (.code, .lo_div, .known);
    mixer_model  #(.STEP_NS(STEP_NS), .NOISE(NOISE), .SEED(SEED))
                 mixer   (.tick, .lo_div, .rf_peak, .rf_mhz, .if_out(wanted_if));
    mixer_model  #(.STEP_NS(STEP_NS), .NOISE(1'b0), .SEED(SEED))
                 second  (.tick, .lo_div, .rf_peak(blocker_peak), .rf_mhz(blocker_mhz), .if_out(blocker_if));
    ifamp_model  #(.STEP_NS(STEP_NS), .NOISE(NOISE), .SEED(SEED + 1))
                 ifamp   (.tick, .in(if_sum), .out(ifamp_out));
    envdet_model #(.STEP_NS(STEP_NS))
                 envdet  (.tick, .in(ifamp_out), .env);
    slicer_model slicer  (.tick, .env, .data);

    assign if_sum = wanted_if + blocker_if;

    // ==========================================================================
    // Settings and pattern
    // ==========================================================================

    int          code_value;
    int          bits;
    int          prbs_seed;
    real         carrier;
    real         blocker;
    real         bit_ns;
    real         start_ns;
    real         edge_ns;
    real         hold_ns;
    logic [14:0] prbs;
    logic        pattern [];
    logic        ready = 1'b0;

    // The pattern is drawn before time runs, so the stimulus and the
    // decisions read it by bit index and never race on a bit boundary.
    task automatic read_settings();
        if (!($value$plusargs("code=%d", code_value) && $value$plusargs("carrier=%f", carrier)
              && $value$plusargs("rf_mhz=%f", rf_mhz) && $value$plusargs("bits=%d", bits)
              && $value$plusargs("prbs_seed=%d", prbs_seed) && $value$plusargs("bit_ns=%f", bit_ns)
              && $value$plusargs("start_ns=%f", start_ns) && $value$plusargs("edge_ns=%f", edge_ns)
              && $value$plusargs("hold_ns=%f", hold_ns))) begin
            $display("ERROR model_records_tb: needs +code +carrier +rf_mhz +bits +prbs_seed +bit_ns +start_ns +edge_ns +hold_ns");
            $fatal(1);
        end
        if (!$value$plusargs("blocker=%f", blocker))
            blocker = 0.0;
        if (blocker > 0.0 && !$value$plusargs("blocker_mhz=%f", blocker_mhz)) begin
            $display("ERROR model_records_tb: +blocker needs +blocker_mhz");
            $fatal(1);
        end
        if (bits < 1 || prbs_seed % 32768 == 0 || hold_ns < 0.0 || hold_ns >= bit_ns) begin
            $display("ERROR model_records_tb: bad +bits, +prbs_seed or +hold_ns");
            $fatal(1);
        end
        code = 9'(code_value);

        // PRBS15, x^15 + x^14 + 1
        pattern = new[bits];
        prbs = 15'(prbs_seed);
        foreach (pattern[index]) begin
            pattern[index] = prbs[14];
            prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
        end
        ready = 1'b1;
    endtask

    // ==========================================================================
    // Stimulus
    // ==========================================================================

    // Envelopes with linear edges, updated every nanosecond. The second
    // carrier is on during the '0' bits only, as in the chain.
    real envelope;
    real position;
    int  bit_index;

    always #1.0 begin
        envelope = 0.0;
        position = $realtime - start_ns;
        if (ready && position >= 0.0) begin
            bit_index = int'($floor(position / bit_ns));
            if (bit_index < bits) begin
                envelope = pattern[bit_index];
                if (bit_index > 0 && pattern[bit_index] != pattern[bit_index - 1]
                    && position - bit_index * bit_ns < edge_ns)
                    envelope = pattern[bit_index] ? (position - bit_index * bit_ns) / edge_ns
                                                  : 1.0 - (position - bit_index * bit_ns) / edge_ns;
            end
        end
        rf_peak      = carrier * envelope;
        blocker_peak = ready && position >= 0.0 ? blocker * (1.0 - envelope) : 0.0;
    end

    // ==========================================================================
    // Decisions
    // ==========================================================================

    // A bit is right when data holds the sent value without a break from
    // hold_ns into the bit until its end.
    logic in_window = 1'b0;
    logic broken;
    logic expected;
    int   ones        = 0;
    int   zeros       = 0;
    int   one_errors  = 0;
    int   zero_errors = 0;

    always @(data)
        if (in_window)
            broken = 1'b1;

    initial begin
        read_settings();
        #(start_ns);
        for (int index = 0; index < bits; index++) begin
            #(hold_ns);
            expected  = pattern[index];
            broken    = data !== expected;
            in_window = 1'b1;
            #(bit_ns - hold_ns - STEP_NS / 4.0);
            in_window = 1'b0;
            if (data !== expected)
                broken = 1'b1;
            if (expected) begin
                ones++;
                one_errors += broken;
            end else begin
                zeros++;
                zero_errors += broken;
            end
            if (broken)
                $display("MISSED %0d %0d", index, expected);
            #(STEP_NS / 4.0);
        end
        $display("RECORD bits=%0d ones=%0d zeros=%0d one_errors=%0d zero_errors=%0d",
                 ones + zeros, ones, zeros, one_errors, zero_errors);
        $finish;
    end

endmodule
