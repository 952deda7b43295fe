// Reset test of cal_sar from an unknown power-up state.
`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam real CLOCK_NS      = 100.0;
    localparam int  UNKNOWN_DOUT  = 2;   // clocks after release before the latch output is known
    localparam int  AFTER_RELEASE = 24;  // clocks sampled after release, past CAL_DONE

    logic       clk;
    logic       rst_n;
    logic       dout;
    logic [5:0] trim;
    logic       round;
    logic       cal;
    logic       cal_done;

    cal_sar dut (.clk, .rst_n, .dout, .trim, .round, .cal, .cal_done);

    // UNKNOWN OUTPUTS
    // Each of the nine output bits is counted once, at the first sample where it is X or Z.
    localparam int OUTPUTS = 9;
    bit seen [OUTPUTS];
    int unknown_outputs = 0;
    int samples = 0;

    function automatic string output_name(input int index);
        if (index < 6) return $sformatf("trim[%0d]", index);
        if (index == 6) return "round";
        if (index == 7) return "cal";
        return "cal_done";
    endfunction

    task automatic sample(input string phase);
        logic [OUTPUTS-1:0] value;
        value = {cal_done, cal, round, trim};
        samples++;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(value[index]) && !seen[index]) begin
                seen[index] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN %s %s: %b", output_name(index), phase, value[index]);
            end
    endtask

    // POWER-UP
    // The clock, rst_n and DOUT start unknown. rst_n falls while the clock is still unknown, then the
    // clock starts and DOUT toggles through X while rst_n is held low. rst_n is released 2 ns after
    // a rising edge, and DOUT stays unknown for two more clocks before the latch follows a known
    // pattern.
    initial begin
        clk   = 1'bx;
        rst_n = 1'bx;
        dout  = 1'bx;

        #20 rst_n = 1'b0;
        #1 sample("at the reset edge, clock unknown");

        #29 clk = 1'b1;
        #1 sample("at the first clock edge in reset");
        repeat (4) begin
            #49 clk = 1'b0;
            dout = (dout === 1'b1) ? 1'bx : 1'b1;
            #1 sample("in reset, clock and DOUT toggling");
            #49 clk = 1'b1;
            #1 sample("in reset, clock and DOUT toggling");
        end

        #1 rst_n = 1'b1;
        #1 sample("at release");
        for (int k = 0; k < AFTER_RELEASE; k++) begin
            #47 clk = 1'b0;
            if (k >= UNKNOWN_DOUT)
                dout = ((k * 5) % 7) > 2;
            #1 sample($sformatf("clock %0d after release", k));
            #49 clk = 1'b1;
            #1 sample($sformatf("clock %0d after release", k + 1));
            #2;
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
