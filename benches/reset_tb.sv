// ==============================================================================
// reset_tb.sv          unknown outputs of the LO search after reset
// ==============================================================================

`timescale 1ns / 1ps

module reset_tb;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'bx;
    logic        start   = 1'b0;
    logic        lo_div  = 1'b0;
    logic [8:0]  code;
    logic        cal_done;
    logic        cal_fail;
    logic [12:0] count_mhz;
    int          unknowns = 0;

    lo_cal dut (.clk_ref, .rst_n, .start, .lo_div, .code, .cal_done, .cal_fail, .count_mhz);

    always #31.25 clk_ref = ~clk_ref;

    // The LO may be stopped during reset, so no lo_div edge is given until the check.
    initial begin
        #5  rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (2) @(posedge clk_ref);
        #1;
        unknowns = $countbits({code, cal_done, cal_fail, count_mhz}, 'x, 'z);
        $display("reset_unknowns = %0d", unknowns);

        // one measurement with the LO running after reset
        fork
            forever #3.3 lo_div = ~lo_div;
        join_none
        start = 1'b1;
        @(posedge clk_ref);
        start = 1'b0;
        repeat (1100) @(posedge clk_ref);
        unknowns = $countbits({code, cal_done, cal_fail, count_mhz}, 'x, 'z);
        $display("running_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
