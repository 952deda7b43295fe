// Self-checking bench of cal_sar around the comparator model.
`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real CLOCK_NS     = 100.0;
    localparam real RELEASE_NS   = 2.0;   // rst_n leaves its flop 2 ns after the clock edge
    localparam int  CAL_CLOCKS   = 16;    // CAL_DONE by this clock after power-up
    localparam int  RESET_CLOCKS = 3;     // power-up to the edge that releases rst_n, as on the channel bench
    localparam int  HOLD_CLOCKS  = 24;    // ramp steps after CAL_DONE
    localparam int  TIMEOUT      = 40;    // clocks to wait for CAL_DONE
    localparam real COL_RESET    = 0.15;  // column reset level (V)
    localparam real RAMP_IDLE    = 0.90;  // ramp during the search, far from the column

    // CLOCK
    // Rising edges fall on multiples of the period, and power-up is a rising edge.
    logic clk = 1'b1;
    always #(CLOCK_NS / 2) clk = ~clk;

    // COMPARATOR AND SEARCH
    logic       rst_n;
    logic       dout;
    logic [5:0] trim;
    logic       round;
    logic       cal;
    logic       cal_done;

    real col          = COL_RESET;
    real ramp         = RAMP_IDLE;
    real offset_v     = 0.0;
    real offset_slope = 0.0;
    real weight_v [0:5];
    real round_v      = 0.0;
    real noise_v      = 0.0;

    comparator_model #(.SEED(7)) comparator (
        .clk, .col, .ramp, .cal, .trim, .round,
        .offset_v, .offset_slope, .weight_v, .round_v, .noise_v, .dout
    );

    cal_sar dut (.clk, .rst_n, .dout, .trim, .round, .cal, .cal_done);

    // CHECKS
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string name, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, what);
        end
    endtask

    // COMPARATOR SETTINGS
    // The offset is given in LSB at the column reset level. The trim weights are binary, bit 5 with a
    // relative error that moves the 31 to 32 carry, and the rounding unit is half an LSB.
    real lsb_v;
    real offset_lsb;

    task automatic set_comparator(input real lsb, input real offset, input real slope,
                                  input real carry_error, input real noise_lsb);
        lsb_v      = lsb;
        offset_lsb = offset;
        for (int b = 0; b < 6; b++)
            weight_v[b] = lsb * (2.0 ** b);
        weight_v[5]  = weight_v[5] * (1.0 + carry_error);
        round_v      = lsb / 2.0;
        offset_slope = slope;
        offset_v     = offset * lsb - slope * COL_RESET;
        noise_v      = noise_lsb * lsb;
    endtask

    // The trim shift of a code against code 32.
    function automatic real shift_v(input int code);
        real shift = -weight_v[5];
        for (int b = 0; b < 6; b++)
            if (code[b])
                shift += weight_v[b];
        return shift;
    endfunction

    // The offset left at a column level with the code and ROUND that the search left.
    function automatic real residual_v(input real level);
        return offset_v + offset_slope * level - shift_v(int'(trim)) + ((round === 1'b1) ? round_v : 0.0);
    endfunction

    function automatic bit reset_values();
        return trim === 6'd32 && round === 1'b1 && cal === 1'b1 && cal_done === 1'b0;
    endfunction

    function automatic string state();
        return $sformatf("trim %0d (%b) round %b cal %b cal_done %b", trim, trim, round, cal, cal_done);
    endfunction

    // POWER-UP
    // Power-up falls on a rising clock edge. rst_n is held low from there and released 2 ns after the
    // third edge. Each clock is sampled 1 ns after its rising edge.
    real power_up_ns;

    task automatic assert_reset(input string name);
        @(posedge clk);
        power_up_ns = $realtime;
        #(RELEASE_NS) rst_n = 1'b0;
        #1 check(reset_values(), name, {"outputs at the reset edge: ", state()});
    endtask

    task automatic release_reset(input string name, input int clocks_low);
        repeat (clocks_low) begin
            @(posedge clk);
            #1 check(reset_values(), name, {"outputs during reset: ", state()});
        end
        #(RELEASE_NS - 1.0) rst_n = 1'b1;
    endtask

    // CLOCK GATE
    // The registers' clock must pass every rising CLK edge from reset release to the edge that sets
    // CAL_DONE, and none after it until rst_n falls. Each rising edge of the gated clock is counted.
    int gate_edges = 0;
    always @(posedge dut.search_clk) gate_edges++;

    // Waits for CAL_DONE and checks the search on the way. Returns the clock, counted from power-up,
    // at which CAL_DONE was first seen high, or -1.
    task automatic wait_done(input string name, output int done_clock);
        int clock_edges = 0;
        done_clock = -1;
        gate_edges = 0;
        for (int k = 0; k < TIMEOUT && done_clock < 0; k++) begin
            @(posedge clk);
            clock_edges++;
            #1;
            if (cal_done === 1'b1)
                done_clock = int'(($realtime - 1.0 - power_up_ns) / CLOCK_NS);
            else
                check(cal === 1'b1 && round === 1'b1 && cal_done === 1'b0 && !$isunknown(trim),
                      name, {"during the search: ", state()});
        end
        check(done_clock >= 0, name, $sformatf("CAL_DONE not high within %0d clocks", TIMEOUT));
        check(gate_edges == clock_edges, name,
              $sformatf("the clock gate passed %0d of %0d clock edges during the search", gate_edges, clock_edges));
    endtask

    // Checks the result of a search against the code expected, then steps the ramp across the column
    // and checks that the code holds while DOUT changes.
    task automatic check_result(input string name, input int done_clock, input int expected,
                                input bit in_range);
        real residual;
        int changes;
        logic last_dout;
        logic [5:0] kept;

        check(done_clock >= 0 && done_clock <= CAL_CLOCKS, name,
              $sformatf("CAL_DONE at clock %0d, later than clock %0d", done_clock, CAL_CLOCKS));
        check(trim === 6'(expected), name, $sformatf("code %0d, expected %0d", trim, expected));
        check(cal === 1'b0 && round === 1'b0, name, {"after CAL_DONE: ", state()});
        // The search keeps the highest code at which the offset, with the rounding unit in, still
        // sets DOUT high, so the residual lies above minus the rounding unit and at most the next
        // code step less it. With equal steps that is half an LSB either way.
        if (in_range) begin
            residual = residual_v(COL_RESET);
            check(residual > -round_v && residual <= shift_v(int'(trim) + 1) - shift_v(int'(trim)) - round_v, name,
                  $sformatf("residual %.3f LSB at the reset level, next step %.3f LSB", residual / lsb_v,
                            (shift_v(int'(trim) + 1) - shift_v(int'(trim))) / lsb_v));
        end

        // The ramp starts below the trimmed trip point and ends above it.
        kept       = trim;
        changes    = 0;
        gate_edges = 0;
        for (int k = 0; k < HOLD_CLOCKS; k++) begin
            ramp = col + residual_v(col) + (k - HOLD_CLOCKS / 2 + 0.5) * lsb_v;
            @(posedge clk);
            #1;
            check(trim === kept && cal_done === 1'b1 && cal === 1'b0 && round === 1'b0, name,
                  $sformatf("ramp step %0d after CAL_DONE: %s, kept %0d", k, state(), kept));
            if (k == 0)
                check(dout === 1'b1, name, $sformatf("DOUT %b with the ramp below the column", dout));
            else if (dout !== last_dout)
                changes++;
            last_dout = dout;
        end
        check(changes == 1, name, $sformatf("DOUT changed %0d times on the ramp after CAL_DONE", changes));
        check(gate_edges == 0, name, $sformatf("the clock gate passed %0d edges after CAL_DONE", gate_edges));
        ramp = RAMP_IDLE;
    endtask

    // One power-up and search. The expected code is given by the case itself.
    task automatic calibrate(input string name, input real offset, input int expected,
                             input real lsb = 1.2e-3, input real slope = 0.0, input real noise_lsb = 0.0,
                             input real carry_error = 0.0);
        int done_clock;
        assert_reset(name);
        set_comparator(lsb, offset, slope, carry_error, noise_lsb);
        release_reset(name, RESET_CLOCKS);
        wait_done(name, done_clock);
        check_result(name, done_clock, expected, expected > 0 && expected < 63);
    endtask

    // CASES
    int done_clock;

    initial begin
        for (int b = 0; b < 6; b++)
            weight_v[b] = 0.0;

        // First power-up, from unknown state
        power_up_ns = 0.0;
        rst_n = 1'b0;
        set_comparator(1.2e-3, 0.3, 0.0, 0.0, 0.0);
        release_reset("first power-up", RESET_CLOCKS);
        wait_done("first power-up", done_clock);
        check_result("first power-up", done_clock, 32, 1'b1);

        // Offsets across the trim range, both polarities
        calibrate("offset +1.3 LSB", 1.3, 33);
        calibrate("offset -1.3 LSB", -1.3, 31);
        calibrate("offset +7.7 LSB", 7.7, 40);
        calibrate("offset -7.7 LSB", -7.7, 24);
        calibrate("offset +16.2 LSB", 16.2, 48);
        calibrate("offset -16.2 LSB", -16.2, 16);
        calibrate("offset +21.4 LSB", 21.4, 53);
        calibrate("offset -21.4 LSB", -21.4, 11);
        calibrate("offset +25.8 LSB", 25.8, 58);
        calibrate("offset -25.8 LSB", -25.8, 6);

        // The last bit decides, either side of half an LSB
        calibrate("last bit, +0.45 LSB", 0.45, 32);
        calibrate("last bit, +0.55 LSB", 0.55, 33);
        calibrate("last bit, -0.45 LSB", -0.45, 32);
        calibrate("last bit, -0.55 LSB", -0.55, 31);
        calibrate("last bit, +14.55 LSB", 14.55, 47);
        calibrate("last bit, -16.55 LSB", -16.55, 15);

        // The ends of the range and beyond
        calibrate("top, +30.45 LSB", 30.45, 62);
        calibrate("top, +30.55 LSB", 30.55, 63);
        calibrate("beyond top, +31.6 LSB", 31.6, 63);
        calibrate("beyond top, +45 LSB", 45.0, 63);
        calibrate("bottom, -30.55 LSB", -30.55, 1);
        calibrate("bottom, -31.45 LSB", -31.45, 1);
        calibrate("bottom, -31.55 LSB", -31.55, 0);
        calibrate("beyond bottom, -45 LSB", -45.0, 0);

        // LSB at the corners, offset that moves with the column, a weight error at the 31 to 32 carry,
        // and decision noise far from a boundary
        calibrate("LSB 0.95 mV, -9.3 LSB", -9.3, 23, 0.95e-3);
        calibrate("LSB 1.4 mV, +9.3 LSB", 9.3, 41, 1.4e-3);
        calibrate("slope 10 mV/V, -3.2 LSB", -3.2, 29, 1.2e-3, 10e-3);
        calibrate("bit 5 heavy by 1 %, +0.2 LSB", 0.2, 32, 1.2e-3, 0.0, 0.0, 0.01);
        calibrate("bit 5 heavy by 1 %, -0.5 LSB", -0.5, 31, 1.2e-3, 0.0, 0.0, 0.01);
        calibrate("bit 5 heavy by 1 %, -0.9 LSB", -0.9, 31, 1.2e-3, 0.0, 0.0, 0.01);
        calibrate("noise 0.05 LSB rms, +5.0 LSB", 5.0, 37, 1.2e-3, 0.0, 0.05);

        // Reset during the search, with the offset changed so that the part-done code would mislead
        assert_reset("reset during search");
        set_comparator(1.2e-3, 20.3, 0.0, 0.0, 0.0);
        release_reset("reset during search", RESET_CLOCKS);
        repeat (RESET_CLOCKS + 4) @(posedge clk);
        #(RELEASE_NS) rst_n = 1'b0;
        power_up_ns = $realtime - RELEASE_NS;
        #1 check(reset_values(), "reset during search", {"outputs at the reset edge: ", state()});
        set_comparator(1.2e-3, -13.3, 0.0, 0.0, 0.0);
        release_reset("reset during search", RESET_CLOCKS);
        wait_done("reset during search", done_clock);
        check_result("reset during search", done_clock, 19, 1'b1);

        // Second power-up after a finished calibration, and a reset one clock long
        calibrate("second power-up", 11.4, 43);
        assert_reset("reset one clock long");
        set_comparator(1.2e-3, -2.6, 0.0, 0.0, 0.0);
        release_reset("reset one clock long", 1);
        wait_done("reset one clock long", done_clock);
        check_result("reset one clock long", done_clock, 29, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
