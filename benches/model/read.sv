// Model read bench: the reads of benches/model_read.sp on the column model
`timescale 1ns/1fs
`include "parameters.svh"
module model_read;

    localparam real PERIOD = 4.0;
    localparam real START  = 4.0;

    logic        clock = 1'b0, strobe = 1'b0, dout;
    logic [15:0] word = 16'h0;
    real         word_rise;
    int          read_index;
    logic        expected [3] = '{1'b0, 1'b1, 1'b0};

    column #(`MODEL_PARAMETERS) dut (
        .CLK(clock), .WL(word), .COL(2'd0), .WE(1'b0), .TM(1'b0), .DIN(1'b0), .SAE(strobe),
        .TRIM(4'd8), .HALF(1'b0), .offset(0.0), .DOUT(dout)
    );

    // column 0 holds 1 in row 0 and 0 in row 1
    initial begin
        dut.cells.stored[0] = 4'b0001;
        dut.cells.stored[1] = 4'b0000;
    end

    // Reads of 0, 1 and 0, with the word line and SAE placed against CLK
    // as the transistor bench's drivers place them. The word line may lead
    // CLK, so each cycle starts 0.2 ns after the bench's own cycle start.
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

    // access time of each read that changes DOUT, from the word line's rise
    always @(dout)
        if (word != 16'h0)
            $display("read %0d %0d %.4f", read_index, dout, $realtime - word_rise);

    // a read that ends with the wrong DOUT
    always @(negedge word[0] or negedge word[1])
        if (dout !== expected[read_index])
            $display("wrong %0d %0d", read_index, dout);

endmodule
