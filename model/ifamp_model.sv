// ==============================================================================
// ifamp_model.sv       five split-tail stages, input noise, limiting
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// One stage
// ------------------------------------------------------------------------------

// The split-tail capacitor gives the high-pass pole at the input of the gain,
// the load the low-pass pole after it. Both are discretised by the bilinear
// transform with prewarped corners, so each corner lands where it was fitted.
module ifamp_stage #(
    parameter real STEP_NS  = 0.1,
    parameter bit  LIMITING = 1'b0
) (
    input  logic tick,
    input  real  gain,
    input  real  hp_mhz,
    input  real  lp_mhz,
    input  real  limit_v,
    input  real  in,
    output real  out
);

    localparam real PI = 3.141592653589793;

    real k;
    real w_hp;
    real w_lp;
    real in_last    = 0.0;
    real high       = 0.0;
    real drive      = 0.0;
    real drive_last = 0.0;
    real low        = 0.0;

    initial out = 0.0;

    always @(posedge tick) begin
        k    = 2.0 / STEP_NS;
        w_hp = k * $tan(PI * hp_mhz * 1.0e-3 * STEP_NS);
        w_lp = k * $tan(PI * lp_mhz * 1.0e-3 * STEP_NS);

        // high-pass pole
        high = (k * (in - in_last) + (k - w_hp) * high) / (k + w_hp);
        in_last = in;

        // gain, limited at the stage's swing
        drive = gain * high;
        if (LIMITING)
            drive = limit_v * $tanh(drive / limit_v);

        // low-pass pole
        low = (w_lp * (drive + drive_last) + (k - w_lp) * low) / (k + w_lp);
        drive_last = drive;

        out <= low;
    end

endmodule

// ------------------------------------------------------------------------------
// Amplifier
// ------------------------------------------------------------------------------

module ifamp_model #(
    parameter real STEP_NS = 0.1,
    parameter bit  NOISE   = 1'b1,
    parameter int  SEED    = 2
) (
    input  logic tick,
    input  real  in,
    output real  out
);

    import model_parameters::*;

    real stage_gain;
    real hp_mhz;
    real lp_mhz;
    real limit_v;
    real noise_rms;
    real noisy = 0.0;
    real s1, s2, s3, s4;
    int  seed = SEED;

    // if_gain_db is the whole amplifier's, and each stage takes a fifth of it
    // in dB. A sample held for one step has its density up to 1/(2 step), so
    // the sample's rms is the density over the root of twice the step.
    initial begin
        stage_gain = 10.0 ** (model_value("if_gain_db") / 100.0);
        hp_mhz     = model_value("if_hp_mhz");
        lp_mhz     = model_value("if_lp_mhz");
        limit_v    = model_value("limit_v");
        noise_rms  = model_value("if_noise_nv") * 1.0e-9 / $sqrt(2.0 * STEP_NS * 1.0e-9);
    end

    // input-referred noise, from integer samples of rms 1e6
    always @(posedge tick)
        noisy <= in + (NOISE ? noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0);

    // stages 1 to 5, the last one limiting
    ifamp_stage #(.STEP_NS(STEP_NS)) stage1 (.tick, .gain(stage_gain), .hp_mhz, .lp_mhz, .limit_v, .in(noisy), .out(s1));
    ifamp_stage #(.STEP_NS(STEP_NS)) stage2 (.tick, .gain(stage_gain), .hp_mhz, .lp_mhz, .limit_v, .in(s1),    .out(s2));
    ifamp_stage #(.STEP_NS(STEP_NS)) stage3 (.tick, .gain(stage_gain), .hp_mhz, .lp_mhz, .limit_v, .in(s2),    .out(s3));
    ifamp_stage #(.STEP_NS(STEP_NS)) stage4 (.tick, .gain(stage_gain), .hp_mhz, .lp_mhz, .limit_v, .in(s3),    .out(s4));
    ifamp_stage #(.STEP_NS(STEP_NS), .LIMITING(1'b1))
                                     stage5 (.tick, .gain(stage_gain), .hp_mhz, .lp_mhz, .limit_v, .in(s4),    .out(out));

endmodule
