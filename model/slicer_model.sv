// ==============================================================================
// slicer_model.sv      threshold with hysteresis
// ==============================================================================

`timescale 1ns / 1ps

module slicer_model (
    input  logic tick,
    input  real  env,
    output logic data
);

    import model_parameters::*;

    real trip_v;
    real release_v;

    initial begin
        trip_v    = model_value("slicer_trip_v");
        release_v = trip_v - model_value("slicer_hysteresis_v");
        data      = 1'b0;
    end

    always @(posedge tick)
        if (!data && env > trip_v)
            data <= 1'b1;
        else if (data && env < release_v)
            data <= 1'b0;

endmodule
