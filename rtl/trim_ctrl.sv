// Trim controller for the tinyreadpath column group. While TM is high it runs
// a 4-step successive approximation on DOUT, MSB first, reading each trial
// code once with HALF asserted and keeping its bit when the read comes out
// low. Every register works on the falling edge of CLK, so TRIM changes only
// while ZRST holds Z, and the code found is shown on FUSE with DONE. Outside
// test mode TRIM follows FUSE_IN and HALF is low.
module trim_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TM,
    input  logic       DOUT,
    input  logic [3:0] FUSE_IN,
    output logic [3:0] TRIM,
    output logic       HALF,
    output logic [3:0] FUSE,
    output logic       DONE
);

    logic       searching, found;
    logic [1:0] bit_index;
    logic [3:0] code, trial;

    assign trial = code | (4'b0001 << bit_index);

    // DOUT is sampled at the falling edge and holds the decision of the read
    // in the high phase just ended, so it must have settled by then. A tester
    // may stretch the high phase to give the read more time.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            searching <= 1'b0;
            found     <= 1'b0;
            bit_index <= '0;
            code      <= '0;
        end else if (!TM) begin
            searching <= 1'b0;
            found     <= 1'b0;
        end else if (searching) begin
            if (!DOUT)
                code <= trial;
            if (bit_index == 2'd0) begin
                searching <= 1'b0;
                found     <= 1'b1;
            end else begin
                bit_index <= bit_index - 2'd1;
            end
        end else if (!found) begin
            searching <= 1'b1;
            bit_index <= 2'd3;
            code      <= '0;
        end
    end

    // outputs
    always_comb begin
        if (searching)
            TRIM = trial;
        else if (found)
            TRIM = code;
        else
            TRIM = FUSE_IN;
    end

    assign HALF = searching;
    assign DONE = found;
    assign FUSE = code;

endmodule
