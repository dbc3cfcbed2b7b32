// Access time against the cell's read current, on the column model
`timescale 1ns/1fs
`include "parameters.svh"
module access_record;

    localparam real PERIOD = 4.0;
    localparam real START  = 4.0;
    localparam int  POINTS = 15;

    logic        clock = 1'b0, strobe = 1'b0;
    logic [15:0] word = 16'h0;
    logic [POINTS-1:0] dout;
    real         word_rise;
    int          read_index;
    logic        expected [3] = '{1'b1, 1'b0, 1'b1};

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
            if (read_index > 0 && dout[point] !== expected[read_index])
                $display("wrong %.1f %0d %0d", 2.0 * (point + 1), read_index, dout[point]);
    end

    // a read of 1 to set DOUT, then a 0 and a 1, timed as the model bench
    initial begin
        foreach (expected[index]) begin
            #(START + index * PERIOD - $realtime);
            fork
                begin
                    #0.2 clock = 1'b1;
                    #(PERIOD / 2) clock = 1'b0;
                end
                begin
                    #(0.2 + `WORD_DELAY) word[expected[index] ? 0 : 1] = 1'b1;
                    word_rise = $realtime;
                    read_index = index;
                    #(PERIOD / 2) word = 16'h0;
                end
                begin
                    #(0.2 + `STROBE_DELAY) strobe = 1'b1;
                    #(PERIOD / 2 - `STROBE_DELAY) strobe = 1'b0;
                end
            join
        end
        #(PERIOD);
        $finish;
    end

endmodule
