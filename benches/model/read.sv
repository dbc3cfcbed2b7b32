// Model read bench: the reads of benches/model_read.sp on the column model
`timescale 1ns/1fs
`include "parameters.svh"
module model_read;

    // reads of 0, 1 and 0
    localparam logic [2:0] EXPECTED = 3'b010;

    logic        clock, strobe, dout;
    logic [15:0] word;
    real         word_rise;
    int          read_index;

    read_cycles #(.READS(3), .VALUES(EXPECTED), .WORD_DELAY(`WORD_DELAY), .STROBE_DELAY(`STROBE_DELAY))
        cycles (.clock, .strobe, .word, .read_index, .word_rise);

    column #(`MODEL_PARAMETERS) dut (
        .CLK(clock), .WL(word), .COL(2'd0), .WE(1'b0), .TM(1'b0), .DIN(1'b0), .SAE(strobe),
        .TRIM(4'd8), .HALF(1'b0), .offset(0.0), .DOUT(dout)
    );

    // column 0 holds 1 in row 0 and 0 in row 1
    initial begin
        dut.cells.stored[0] = 4'b0001;
        dut.cells.stored[1] = 4'b0000;
    end

    // access time of each read that changes DOUT, from the word line's rise
    always @(dout)
        if (word != 16'h0)
            $display("read %0d %0d %.4f", read_index, dout, $realtime - word_rise);

    // a read that ends with the wrong DOUT
    always @(negedge word[0] or negedge word[1])
        if (dout !== EXPECTED[read_index])
            $display("wrong %0d %0d", read_index, dout);

endmodule
