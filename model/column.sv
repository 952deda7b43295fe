// Real-number model of the row-selected source follower against the column source.
`timescale 1ns / 1ps

module column_model (
    input  logic rsel,
    input  real  hold,
    input  real  reference,           // HOLD at which the polynomial is expanded (V)
    input  real  follower_level,      // COL at the reference (V)
    input  real  follower_gain,       // dCOL over dHOLD at the reference
    input  real  follower_curvature,  // second-order coefficient (1/V)
    input  real  follower_cubic,      // third-order coefficient (1/V^2)
    output real  col
);

    function automatic real follower_transfer(input real level);
        real d;
        d = level - reference;
        return follower_level + follower_gain * d + follower_curvature * d * d + follower_cubic * d * d * d;
    endfunction

    // With the row off the column source pulls COL to VSS.
    always @* col = rsel ? follower_transfer(hold) : 0.0;

endmodule
