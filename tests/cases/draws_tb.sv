// ==============================================================================
// draws_tb.sv          seeded normal draws in two instances
// ==============================================================================

`timescale 1ns / 1ps

module draws_source #(
    parameter int SEED = 1
) (
    input  logic tick,
    output int   value
);

    int seed = SEED;

    always @(posedge tick)
        value <= $dist_normal(seed, 0, 1000000);

endmodule

module draws_tb;

    logic tick = 1'b0;
    int   first;
    int   second;

    always #0.05 tick = ~tick;

    draws_source #(.SEED(1)) source1 (.tick, .value(first));
    draws_source #(.SEED(2)) source2 (.tick, .value(second));

    initial begin
        #0.08;
        repeat (4) begin
            $display("DRAW %0d %0d", first, second);
            #0.1;
        end
        $finish;
    end

endmodule
