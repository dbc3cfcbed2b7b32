// Reads on the column model, placed as the model bench's transistor read
// places them: read i takes row 0 (a stored 1) when VALUES[i] is 1, row 1
// otherwise. The word line may lead CLK, so each cycle starts 0.2 ns after
// the bench's own cycle start.
`timescale 1ns/1fs
module read_cycles #(
    parameter int              READS        = 3,
    parameter logic [READS-1:0] VALUES      = '0,
    parameter real             WORD_DELAY   = 0.0,  // word line after CLK, ns
    parameter real             STROBE_DELAY = 1.2   // SAE after CLK, ns
) (
    output logic        clock,
    output logic        strobe,
    output logic [15:0] word,
    output int          read_index,
    output real         word_rise
);

    localparam real PERIOD = 4.0;
    localparam real START  = 4.0;

    initial begin
        clock = 1'b0;
        strobe = 1'b0;
        word = 16'h0;
        for (int index = 0; index < READS; index++) begin
            #(START + index * PERIOD - $realtime);
            fork
                begin
                    #0.2 clock = 1'b1;
                    #(PERIOD / 2) clock = 1'b0;
                end
                begin
                    #(0.2 + WORD_DELAY) word[VALUES[index] ? 0 : 1] = 1'b1;
                    word_rise = $realtime;
                    read_index = index;
                    #(PERIOD / 2) word = 16'h0;
                end
                begin
                    #(0.2 + STROBE_DELAY) strobe = 1'b1;
                    #(PERIOD / 2 - STROBE_DELAY) strobe = 1'b0;
                end
            join
        end
        #(PERIOD);
        $finish;
    end

endmodule
