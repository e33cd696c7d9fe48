// ==============================================================================
// search_tb.sv         LO search against the model's LO part
// ==============================================================================

`timescale 1ns / 1ps

module search_tb;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        start   = 1'b0;
    logic        lo_div;
    logic        known;
    logic [8:0]  code;
    logic        cal_done;
    logic        cal_fail;
    logic [12:0] count_mhz;
    int          measurements = 0;
    int          cycles       = 0;

    lo_cal dut (.clk_ref, .rst_n, .start, .lo_div, .code, .cal_done, .cal_fail, .count_mhz);
    lo_model ring (.code, .lo_div, .known);

    // 16 MHz reference
    always #31.25 clk_ref = ~clk_ref;

    // A code the table lacks stops the run, so the caller can simulate it and replay.
    always @(posedge dut.enable) begin
        measurements++;
        if (!known) begin
            $display("NEED %0d", code);
            $finish;
        end
    end

    always @(posedge clk_ref)
        if (dut.state == dut.DECIDING)
            $display("MEASURED %0d %0d", dut.trial, count_mhz);

    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (2) @(posedge clk_ref);
        start = 1'b1;
        @(posedge clk_ref);
        start = 1'b0;

        // ten measurements of about 1050 reference cycles each
        repeat (20000) begin
            @(posedge clk_ref);
            cycles++;
            if (cal_done) begin
                $display("CYCLES %0d", cycles);
                $display("DONE code=%0d count=%0d fail=%0d measurements=%0d", code, dut.kept_count, cal_fail, measurements);
                $finish;
            end
        end
        $display("TIMEOUT");
        $fatal(1);
    end

endmodule
