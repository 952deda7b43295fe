// Model columns, each calibrated by its own cal_sar, and their offsets after trim.
`timescale 1ns / 1ps

module offset_spread_tb;

    parameter int COLUMNS = 1000;

    localparam real CLOCK_NS     = 100.0;
    localparam real RELEASE_NS   = 302.0;  // 2 ns after the third rising edge, as on the channel bench
    localparam int  TIMEOUT      = 40;     // clocks to wait for CAL_DONE
    localparam int  SEARCH_STEPS = 24;
    localparam real WINDOW_V     = 0.1;    // trip search either side of the column
    localparam real RAMP_IDLE    = 0.9;

    logic clk = 1'b1;
    always #(CLOCK_NS / 2) clk = ~clk;

    logic rst_n = 1'b0;
    initial #(RELEASE_NS) rst_n = 1'b1;

    // COLUMN PARAMETERS
    // One line a column: reset level, full-scale level, offset_v, offset_slope, the six trim weights
    // and the rounding unit, all in V or V/V.
    localparam int FIELDS = 11;
    real parameters [COLUMNS * FIELDS];

    initial begin : load
        string path;
        integer file;
        integer found;
        if (!$value$plusargs("columns=%s", path))
            $fatal(1, "no +columns=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        for (int i = 0; i < COLUMNS * FIELDS; i++) begin
            found = $fscanf(file, "%g", parameters[i]);
            if (found != 1)
                $fatal(1, "%s holds fewer than %0d numbers", path, COLUMNS * FIELDS);
        end
        $fclose(file);
    end

    // COLUMNS
    // Each column waits for its CAL_DONE, then finds its trip point at both levels by bisection on its
    // own ramp, one decision a clock.
    for (genvar i = 0; i < COLUMNS; i++) begin : column
        real        col  = 0.0;
        real        ramp = RAMP_IDLE;
        real        offset_v;
        real        offset_slope;
        real        weight_v [0:5];
        real        round_v;
        real        noise_v = 0.0;
        logic       dout;
        logic [5:0] trim;
        logic       round;
        logic       cal;
        logic       cal_done;

        comparator_model #(.SEED(i + 1)) comparator (
            .clk, .col, .ramp, .cal, .trim, .round,
            .offset_v, .offset_slope, .weight_v, .round_v, .noise_v, .dout
        );

        cal_sar sar (.clk, .rst_n, .dout, .trim, .round, .cal, .cal_done);

        initial begin : run
            real levels [0:1];
            real residual [0:1];
            real low;
            real high;
            real middle;
            int  done_clock;

            #1;
            levels[0]    = parameters[i * FIELDS];
            levels[1]    = parameters[i * FIELDS + 1];
            offset_v     = parameters[i * FIELDS + 2];
            offset_slope = parameters[i * FIELDS + 3];
            for (int b = 0; b < 6; b++)
                weight_v[b] = parameters[i * FIELDS + 4 + b];
            round_v = parameters[i * FIELDS + 10];
            col     = levels[0];

            done_clock = -1;
            for (int k = 0; k < TIMEOUT && done_clock < 0; k++) begin
                @(posedge clk);
                #1;
                if (cal_done === 1'b1)
                    done_clock = int'(($realtime - 1.0) / CLOCK_NS);
            end

            if (done_clock < 0) begin
                $display("column %0d failed: CAL_DONE not high within %0d clocks", i, TIMEOUT);
            end else begin
                for (int level = 0; level < 2; level++) begin
                    col  = levels[level];
                    low  = col - WINDOW_V;
                    high = col + WINDOW_V;
                    for (int step = 0; step < SEARCH_STEPS; step++) begin
                        middle = (low + high) / 2.0;
                        ramp   = middle;
                        @(posedge clk);
                        #1;
                        if (dout === 1'b1)
                            low = middle;
                        else
                            high = middle;
                    end
                    residual[level] = (low + high) / 2.0 - col;
                end
                $display("column %0d code %0d done %0d round %b cal %b residual_reset %.9e residual_fs %.9e",
                         i, trim, done_clock, round, cal, residual[0], residual[1]);
            end
        end
    end

    initial begin
        #((3 + TIMEOUT + 2 * SEARCH_STEPS + 4) * CLOCK_NS);
        $display("columns = %0d", COLUMNS);
        $finish;
    end

endmodule
