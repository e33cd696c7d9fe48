// ==============================================================================
// envdet_model.sv      full-wave detector and its filter pole
// ==============================================================================

`timescale 1ns / 1ps

// env is env minus env_ref of the transistor detector: its rest level plus
// the filtered rectified input.
module envdet_model #(
    parameter real STEP_NS = 0.1
) (
    input  logic tick,
    input  real  in,
    output real  env
);

    import model_parameters::*;

    localparam real PI = 3.141592653589793;

    real gain;
    real rest_v;
    real k;
    real w_pole;
    real rectified      = 0.0;
    real rectified_last = 0.0;
    real filtered       = 0.0;

    initial begin
        gain   = model_value("det_gain");
        rest_v = model_value("det_rest_v");
        k      = 2.0 / STEP_NS;
        w_pole = k * $tan(PI * model_value("det_pole_mhz") * 1.0e-3 * STEP_NS);
        env    = rest_v;
    end

    always @(posedge tick) begin
        rectified = gain * (in < 0.0 ? -in : in);
        filtered  = (w_pole * (rectified + rectified_last) + (k - w_pole) * filtered) / (k + w_pole);
        rectified_last = rectified;
        env <= rest_v + filtered;
    end

endmodule
