// Real-number model of the time-delayed CDS: C1 and Catt, the SH1 clamp, the buffer and SH2 onto C2.
`timescale 1ns / 1ps

module cds_model #(
    parameter real STEP_NS = 1.0  // buffer time step
) (
    input  logic sh1,
    input  logic sh2,
    input  real  out,
    input  real  vcl,
    input  real  coupling,             // dX over dOUT with SH1 open, C1 against Catt and the parasitics
    input  real  clamp_step,           // X less VCL after SH1 opens, in the dark (V)
    input  real  reference,            // X at which the buffer's polynomial is expanded (V)
    input  real  buffer_level,         // Y at the reference (V)
    input  real  buffer_gain,          // dY over dX at the reference
    input  real  buffer_curvature,     // second-order coefficient (1/V)
    input  real  buffer_cubic,         // third-order coefficient (1/V^2)
    input  real  buffer_lag,           // time constant of Y following X (s)
    input  real  hold_step,            // HOLD less Y after SH2 opens, with Y at buffer_level (V)
    input  real  hold_step_slope,      // change of that step per volt of Y (V/V)
    input  real  hold_step_curvature,  // second-order coefficient of the step (1/V)
    output real  x,
    output real  y,
    output real  hold
);

    localparam real STEP = STEP_NS * 1e-9;

    real out_at_release;

    function automatic real buffer_transfer(input real level);
        real d;
        d = level - reference;
        return buffer_level + buffer_gain * d + buffer_curvature * d * d + buffer_cubic * d * d * d;
    endfunction

    function automatic real sample_step(input real level);
        real d;
        d = level - buffer_level;
        return hold_step + hold_step_slope * d + hold_step_curvature * d * d;
    endfunction

    // CLAMP AND RELEASE
    // X holds VCL while SH1 is closed, and then follows OUT through the capacitive divider.
    initial out_at_release = 0.0;

    always @(negedge sh1) out_at_release = out;

    always @* begin
        if (sh1) x = vcl;
        else x = vcl + clamp_step + coupling * (out - out_at_release);
    end

    // BUFFER
    // Y follows the static transfer of X through a single pole.
    initial y = 0.0;

    always #(STEP_NS) begin
        if (buffer_lag > 0.0) y = y + (buffer_transfer(x) - y) * (1.0 - $exp(-STEP / buffer_lag));
        else y = buffer_transfer(x);
    end

    // SAMPLE AND HOLD
    initial hold = 0.0;

    always @(y or sh2) if (sh2) hold = y;

    always @(negedge sh2) hold = y + sample_step(y);

endmodule
