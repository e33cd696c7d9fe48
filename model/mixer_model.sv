// ==============================================================================
// mixer_model.sv       front end as a conversion gain and its noise
// ==============================================================================

`timescale 1ns / 1ps

module mixer_model #(
    parameter real STEP_NS = 0.1,
    parameter bit  NOISE   = 1'b1,
    parameter int  SEED    = 1
) (
    input  logic tick,
    input  logic lo_div,
    input  real  rf_peak,
    input  real  rf_mhz,
    output real  if_out
);

    import model_parameters::*;

    localparam real TWO_PI = 6.283185307179586;

    real gain;
    real noise_rms;
    real lo_mhz    = 0.0;
    real last_edge = -1.0;
    real phase     = 0.0;
    int  seed      = SEED;

    // rf_peak is the open-circuit peak of the 50 ohm port, and the gain runs
    // from there to the differential IF with the board match included. The
    // noise is sized as in ifamp_model.
    initial begin
        gain      = 10.0 ** (model_value("front_gain_db") / 20.0);
        noise_rms = model_value("front_noise_nv") * 1.0e-9 / $sqrt(2.0 * STEP_NS * 1.0e-9);
        if_out    = 0.0;
    end

    // LO frequency from the prescaler's period
    always @(posedge lo_div) begin
        if (last_edge >= 0.0)
            lo_mhz = 16.0e3 / ($realtime - last_edge);
        last_edge = $realtime;
    end

    // IF at the difference frequency, nothing until the LO runs; noise from
    // integer samples of rms 1e6
    always @(posedge tick) begin
        phase = phase + TWO_PI * (rf_mhz - lo_mhz) * 1.0e-3 * STEP_NS;
        if (phase > TWO_PI)
            phase = phase - TWO_PI;
        else if (phase < -TWO_PI)
            phase = phase + TWO_PI;
        if_out <= (lo_mhz > 0.0 ? gain * rf_peak * $cos(phase) : 0.0)
                  + (NOISE ? noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0);
    end

endmodule
