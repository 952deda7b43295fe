// CDS transfer of the channel model over a photocurrent sweep, in the inl bench's frame.
`timescale 1ns / 1ps

module sweep_tb;

    `include "parameters.svh"

    localparam real VREF = 0.40;
    localparam real VCL = 0.72;
    localparam realtime FRAME = 4000;  // one frame and a rest, ns

    logic clk = 1'b0, rst_n = 1'b0;
    logic fb, sh1, sh2, rsel;
    real photocurrent = 0.0, ramp = 0.0, vref = VREF, vcl = VCL;
    real out, x, y, hold, col;
    logic dout, cal_done;
    logic [5:0] trim;

    channel_model channel (.*);

    real step, col_reset, col_frame;
    integer points;
    string path;

    // PHASES OF ONE FRAME
    // RST is the first 0.5 us, FB closes 5 ns after it, SH1 opens at 0.6 us, and SH2 samples with
    // RSEL closed from 2.2 us to 2.6 us. COL is read at 0.49 us and at 3.2 us.
    task automatic frame(input real current, output real reset_level, output real frame_level);
        realtime start;
        start = $realtime;
        photocurrent = current;
        fb = 1'b0; sh1 = 1'b1; sh2 = 1'b1; rsel = 1'b1;
        #490 reset_level = col;
        #10 sh2 = 1'b0; rsel = 1'b0;
        #5 fb = 1'b1;
        #95 sh1 = 1'b0;
        #1600 sh2 = 1'b1; rsel = 1'b1;
        #400 sh2 = 1'b0;
        #600 frame_level = col;
        #(FRAME - ($realtime - start));
    endtask

    initial begin
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "give +parameters=FILE");
        if (!$value$plusargs("points=%d", points)) $fatal(1, "give +points=N");
        if (!$value$plusargs("step=%f", step)) $fatal(1, "give +step=AMPERES");
        read_parameters(path);

        for (int k = 0; k < points; k++) begin
            frame(k * step, col_reset, col_frame);
            $display("cds_%0d = %.9e", k, col_frame - col_reset);
        end
        $finish;
    end

endmodule
