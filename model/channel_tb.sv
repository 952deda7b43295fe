// Power-up calibration and one 3.0 nA frame of the channel model, in the channel bench's clock table.
`timescale 1ns / 1ps

module channel_tb;

    `include "parameters.svh"

    localparam realtime CLOCK = 100;
    localparam realtime FRAME = 1500;  // start of the frame after power-up
    localparam real RAMP_LOW = 0.05, RAMP_HIGH = 0.75, RAMP_STEP = 5e-3;

    logic clk = 1'b0, rst_n = 1'b0;
    logic fb = 1'b0, sh1 = 1'b1, sh2 = 1'b1, rsel = 1'b1;
    real photocurrent = 3e-9, ramp = RAMP_LOW, vref = 0.40, vcl = 0.72;
    real out, x, y, hold, col;
    logic dout, cal_done;
    logic [5:0] trim;

    channel_model channel (.*);

    real done_at, held, flip;
    string path;

    always #(CLOCK / 2) clk = !clk;

    // CLOCK TABLE
    // RST ends at clock 5 of the frame with FB 5 ns later, SH1 opens at clock 6, and SH2 samples from
    // clock 22 to 26 with RSEL closed from clock 22. The ramp climbs one step a clock from clock 32.
    initial begin
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "give +parameters=FILE");
        read_parameters(path);
        #(3 * CLOCK + 2) rst_n = 1'b1;
        @(posedge cal_done) done_at = $realtime;
        #(FRAME - $realtime) sh2 = 1'b0; rsel = 1'b0;
        #(5 * CLOCK + 5) fb = 1'b1;
        #(CLOCK - 5) sh1 = 1'b0;
        #(16 * CLOCK) sh2 = 1'b1; rsel = 1'b1;
        #(4 * CLOCK) sh2 = 1'b0;
        #(CLOCK) held = col;
        #(5 * CLOCK);
        flip = -1.0;
        for (int k = 0; k <= $rtoi((RAMP_HIGH - RAMP_LOW) / RAMP_STEP); k++) begin
            ramp = RAMP_LOW + k * RAMP_STEP;
            @(negedge clk) #1 if (flip < 0.0 && !dout) flip = ramp;
        end
        $display("cal_clocks = %.3f", done_at / CLOCK);
        $display("code = %0d", trim);
        $display("col_held_v = %.6f", held);
        $display("ramp_at_flip_v = %.6f", flip);
        $finish;
    end

endmodule
