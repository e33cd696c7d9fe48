// ==============================================================================
// rx_model.sv          real-number receiver from port to data
// ==============================================================================

`timescale 1ns / 1ps

module rx_model #(
    parameter real STEP_NS = 0.1,
    parameter bit  NOISE   = 1'b1,
    parameter int  SEED    = 1
) (
    input  logic [8:0] code,
    input  real        rf_peak,
    input  real        rf_mhz,
    output logic       data,
    output logic       lo_div
);

    logic tick = 1'b0;
    logic known;
    real  if_out;
    real  ifamp_out;
    real  env;

    always #(STEP_NS / 2.0) tick = ~tick;

    lo_model     ring    (.code, .lo_div, .known);
    mixer_model  #(.STEP_NS(STEP_NS), .NOISE(NOISE), .SEED(SEED))
                 mixer   (.tick, .lo_div, .rf_peak, .rf_mhz, .if_out);
    ifamp_model  #(.STEP_NS(STEP_NS), .NOISE(NOISE), .SEED(SEED + 1))
                 ifamp   (.tick, .in(if_out), .out(ifamp_out));
    envdet_model #(.STEP_NS(STEP_NS))
                 envdet  (.tick, .in(ifamp_out), .env);
    slicer_model slicer  (.tick, .env, .data);

endmodule
