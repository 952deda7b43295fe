// Power-up offset search of the column comparator, one trim bit per clock.
`timescale 1ns / 1ps

module cal_sar #(
    parameter int WAIT_CLOCKS = 5  // clocks between reset release and the first decision, less one
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic [5:0] trim,
    output logic       round,
    output logic       cal,
    output logic       cal_done
);

    // SEARCH STATE
    logic [2:0] wait_count;
    logic [2:0] bit_index;

    // CLOCK GATE
    // Every register holds still once the code is found, so the kit's integrated clock gate stops
    // their clock from the low half period after CAL_DONE rises. rst_n clears CAL_DONE and opens it
    // again. A latch and an AND gate of their own would leave the tree builder balancing the latch
    // against the registers, with buffers ahead of the gate that keep toggling.
    logic search_clk;
    logic search_enable;

    assign search_enable = !cal_done;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(search_enable), .GCLK(search_clk));

    // The comparator's bias rises with the supply and settles a few clocks after
    // it, so the search waits WAIT_CLOCKS clocks after reset before its first
    // decision. A set bit is kept while DOUT stays high, because a higher code
    // moves the comparator towards DOUT low. The rounding unit adds half an LSB
    // towards DOUT high during the search, so the kept code rounds instead of
    // truncating.
    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim       <= 6'b100000;
            round      <= 1'b1;
            cal        <= 1'b1;
            cal_done   <= 1'b0;
            wait_count <= 3'(WAIT_CLOCKS);
            bit_index  <= 3'd5;
        end else if (wait_count != 3'd0) begin
            wait_count <= wait_count - 3'd1;
        end else if (!cal_done) begin
            trim[bit_index] <= dout;
            if (bit_index == 3'd0) begin
                round    <= 1'b0;
                cal      <= 1'b0;
                cal_done <= 1'b1;
            end else begin
                trim[bit_index - 3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
            end
        end
    end

endmodule
