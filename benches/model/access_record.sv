// Access time against the cell's read current, on the column model
`timescale 1ns/1fs
`include "parameters.svh"
module access_record;

    localparam int         POINTS = 15;
    // a read of 1 to set DOUT, then a 0 and a 1
    localparam logic [2:0] EXPECTED = 3'b101;

    logic        clock, strobe;
    logic [15:0] word;
    logic [POINTS-1:0] dout;
    real         word_rise;
    int          read_index;

    read_cycles #(.READS(3), .VALUES(EXPECTED), .WORD_DELAY(`WORD_DELAY), .STROBE_DELAY(`STROBE_DELAY))
        cycles (.clock, .strobe, .word, .read_index, .word_rise);

    // one column a cell current, 2 to 30 uA
    for (genvar point = 0; point < POINTS; point++) begin : g_current
        column #(`MODEL_PARAMETERS, .READ_CURRENT(2e-6 * (point + 1))) dut (
            .CLK(clock), .WL(word), .COL(2'd0), .WE(1'b0), .TM(1'b0), .DIN(1'b0), .SAE(strobe),
            .TRIM(4'd8), .HALF(1'b0), .offset(0.0), .DOUT(dout[point])
        );

        initial begin
            dut.cells.stored[0] = 4'b0001;
            dut.cells.stored[1] = 4'b0000;
        end

        always @(dout[point])
            if (word != 16'h0 && read_index > 0)
                $display("access %.1f %0d %0d %.4f", 2.0 * (point + 1), read_index, dout[point],
                         $realtime - word_rise);

        always @(negedge word[0] or negedge word[1])
            if (read_index > 0 && dout[point] !== EXPECTED[read_index])
                $display("wrong %.1f %0d %0d", 2.0 * (point + 1), read_index, dout[point]);
    end

endmodule
