// Real-number model of the pixel's CTIA: OUT preset to VREF, then integrating the photocurrent.
`timescale 1ns / 1ps

module ctia_model #(
    parameter real STEP_NS = 1.0  // integration time step
) (
    input  logic fb,
    input  real  photocurrent,  // drawn out of IN (A)
    input  real  vref,
    input  real  gain,          // dOUT over I dt (V/C), the inverse of the integrating capacitance
    input  real  start_offset,  // OUT less VREF as FB closes (V)
    input  real  dark_current,  // detector shunt and leakage, counted as photocurrent (A)
    output real  out
);

    localparam real STEP = STEP_NS * 1e-9;

    // PRESET AND INTEGRATION
    // While FB is open the far plate of Cint sits at VREF and OUT waits at the preset level.
    initial out = 0.0;

    always #(STEP_NS) begin
        if (!fb) out = vref + start_offset;
        else out = out + gain * (photocurrent + dark_current) * STEP;
    end

endmodule
