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

    // The code bit under trial takes the inverse of DOUT; every other bit
    // keeps its value, or clears as a search starts.
    logic [3:0] decide, keep, code_next;

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            decide[i] = TM && searching && bit_index == i;
            keep[i]   = code[i] && !(TM && !searching && !found);
        end
    end

    // DOUT settles late in the high phase and is sampled at the falling edge,
    // so it reaches each code flop through one placed gate, which abc would
    // fold deeper into the logic: Y = ~((DOUT | ~decide) & (decide | ~keep)).
    for (genvar i = 0; i < 4; i++) begin : g_decision
        (* keep *) sg13g2_o21ai_1 u_decision (
            .A1(DOUT), .A2(~decide[i]), .B1(decide[i] | ~keep[i]), .Y(code_next[i])
        );
    end

    // The registers are clocked only while TM is high or a search state is
    // still set, so in normal reads trim_ctrl draws no clock current. The
    // gate takes the inverted clock, so its latch follows the enable while
    // CLK is high and its output rises at the falling edge of CLK.
    logic clock_n, clock_enable, clock_gated;

    assign clock_enable = TM | searching | found;
    sg13g2_inv_1  u_clock_inv  (.A(CLK), .Y(clock_n));
    sg13g2_lgcp_1 u_clock_gate (.CLK(clock_n), .GATE(clock_enable), .GCLK(clock_gated));

    // DOUT holds the decision of the read in the high phase just ended. A
    // tester may stretch the high phase to give the read more time.
    always_ff @(posedge clock_gated or negedge RST_N) begin
        if (!RST_N) begin
            searching <= 1'b0;
            found     <= 1'b0;
            bit_index <= '0;
            code      <= '0;
        end else begin
            code <= code_next;
            if (!TM) begin
                searching <= 1'b0;
                found     <= 1'b0;
            end else if (searching) begin
                if (bit_index == 2'd0) begin
                    searching <= 1'b0;
                    found     <= 1'b1;
                end else begin
                    bit_index <= bit_index - 2'd1;
                end
            end else if (!found) begin
                searching <= 1'b1;
                bit_index <= 2'd3;
            end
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
