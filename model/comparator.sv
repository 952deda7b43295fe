// Column comparator as a real-number model: preamp offset, trim DAC, rounding unit and latch.
`timescale 1ns / 1ps

module comparator_model #(
    parameter int SEED = 1  // decision noise draw
) (
    input  logic       clk,
    input  real        col,
    input  real        ramp,
    input  logic       cal,
    input  logic [5:0] trim,
    input  logic       round,
    input  real        offset_v,
    input  real        offset_slope,
    input  real        weight_v [0:5],
    input  real        round_v,
    input  real        noise_v,
    output logic       dout
);

    integer seed = SEED;

    real ramp_input;    // the CAL switch puts the column on the ramp side
    real input_offset;
    real trim_shift;    // against code 32, the balance point
    real round_shift;
    real noise;
    real difference;

    // The latch evaluates on the falling edge and the set-reset latch holds DOUT until the next one.
    // An unknown trim, ROUND or CAL gives an unknown decision. Noise is drawn in thousandths of
    // noise_v, because $dist_normal returns an integer.
    always @(negedge clk) begin
        ramp_input   = cal ? col : ramp;
        input_offset = offset_v + offset_slope * col;

        trim_shift = -weight_v[5];
        for (int b = 0; b < 6; b++)
            if (trim[b])
                trim_shift = trim_shift + weight_v[b];
        round_shift = round ? round_v : 0.0;

        noise      = noise_v * $dist_normal(seed, 0, 1000) / 1000.0;
        difference = (col - ramp_input) + input_offset - trim_shift + round_shift + noise;

        // Icarus 13 reports a concatenation of known bits as unknown, so each input is tested alone.
        if ($isunknown(trim) || $isunknown(round) || $isunknown(cal))
            dout <= 1'bx;
        else
            dout <= difference > 0.0;
    end

endmodule
