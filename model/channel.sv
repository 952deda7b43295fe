// Real-number model of one teapix channel: pixel, column, comparator and cal_sar in the loop.
`timescale 1ns / 1ps

module channel_model (
    // PHASES AND LOGIC
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       sh1,
    input  logic       sh2,
    input  logic       rsel,

    // ANALOG INPUTS
    input  real        photocurrent,
    input  real        vref,
    input  real        vcl,
    input  real        ramp,

    // CTIA PARAMETERS
    input  real        ctia_gain,
    input  real        out_start,
    input  real        dark_current,

    // CDS PARAMETERS
    input  real        coupling_gain,
    input  real        clamp_step,
    input  real        reference,
    input  real        buffer_level,
    input  real        buffer_gain,
    input  real        buffer_curvature,
    input  real        buffer_cubic,
    input  real        buffer_lag,
    input  real        hold_step,
    input  real        hold_step_slope,
    input  real        hold_step_curvature,

    // COLUMN PARAMETERS
    input  real        follower_level,
    input  real        follower_gain,
    input  real        follower_curvature,
    input  real        follower_cubic,

    // COMPARATOR PARAMETERS
    input  real        offset_v,
    input  real        offset_slope,
    input  real        weight_v [0:5],
    input  real        round_v,
    input  real        noise_v,

    // OUTPUTS
    output real        out,
    output real        x,
    output real        y,
    output real        hold,
    output real        col,
    output logic       dout,
    output logic [5:0] trim,
    output logic       cal_done
);

    logic round;
    logic cal;

    // PIXEL
    ctia_model ctia (
        .fb, .photocurrent, .vref, .gain(ctia_gain), .start_offset(out_start), .dark_current, .out
    );

    cds_model cds (
        .sh1, .sh2, .out, .vcl, .coupling(coupling_gain), .clamp_step, .reference, .buffer_level,
        .buffer_gain, .buffer_curvature, .buffer_cubic, .buffer_lag, .hold_step, .hold_step_slope,
        .hold_step_curvature, .x, .y, .hold
    );

    // COLUMN
    // The buffer's reference level is also the follower's, since HOLD follows Y.
    column_model column (
        .rsel, .hold, .reference(buffer_level), .follower_level, .follower_gain, .follower_curvature,
        .follower_cubic, .col
    );

    // COMPARATOR AND CALIBRATION
    comparator_model comparator (
        .clk, .col, .ramp, .cal, .trim, .round, .offset_v, .offset_slope, .weight_v, .round_v, .noise_v,
        .dout
    );

    cal_sar sar (
        .clk, .rst_n, .dout, .trim, .round, .cal, .cal_done
    );

endmodule
