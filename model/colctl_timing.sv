// Column control as seen by the column: its output edges after CLK and SAE
`timescale 1ns/1fs
module colctl_timing #(
    parameter real PRECHARGE_OFF = 0.12,  // CLK rise to PRE_N rise, ns
    parameter real PRECHARGE_ON  = 0.15,  // CLK fall to PRE_N fall
    parameter real SELECT_ON     = 0.25,  // CLK rise to SEL_N, TSEL_N fall
    parameter real SELECT_OFF    = 0.08,  // CLK fall to SEL_N, TSEL_N rise
    parameter real RESET_OFF     = 0.25,  // CLK rise to ZRST fall
    parameter real RESET_ON      = 0.08,  // CLK fall to ZRST rise
    parameter real STROBE_ON     = 0.10,  // SAE rise to SAEI rise
    parameter real STROBE_OFF    = 0.08   // CLK fall to SAEI fall
) (
    input  logic       CLK,
    input  logic [1:0] COL,
    input  logic       WE,
    input  logic       TM,
    input  logic       DIN,
    input  logic       SAE,
    output logic       PRE_N,
    output logic [3:0] SEL_N,
    output logic       TSEL_N,
    output logic       DWL,
    output logic [3:0] WSEL,
    output logic       ZRST,
    output logic       SAEI,
    output logic       DINQ
);

    // input latches, open while CLK is low
    logic [1:0] column;
    logic       write, test;

    always_latch begin
        if (!CLK) begin
            column = COL;
            write  = WE;
            test   = TM;
            DINQ   = DIN;
        end
    end

    initial begin
        PRE_N  = 1'b0;
        SEL_N  = 4'hf;
        TSEL_N = 1'b1;
        DWL    = 1'b0;
        WSEL   = 4'h0;
        ZRST   = 1'b1;
        SAEI   = 1'b0;
    end

    // access phase; the write select is taken to switch with the mux inputs
    always @(posedge CLK) begin
        PRE_N <= #(PRECHARGE_OFF) 1'b1;
        DWL   <= #(PRECHARGE_OFF) ~write & test;
        if (!write && !test)
            SEL_N[column] <= #(SELECT_ON) 1'b0;
        if (!write && test)
            TSEL_N <= #(SELECT_ON) 1'b0;
        if (!write)
            ZRST <= #(RESET_OFF) 1'b0;
        if (write)
            WSEL[column] <= #(SELECT_ON) 1'b1;
    end

    // precharge phase
    always @(negedge CLK) begin
        SEL_N  <= #(SELECT_OFF) 4'hf;
        TSEL_N <= #(SELECT_OFF) 1'b1;
        DWL    <= #(SELECT_OFF) 1'b0;
        ZRST   <= #(RESET_ON) 1'b1;
        SAEI   <= #(STROBE_OFF) 1'b0;
        WSEL   <= #(SELECT_OFF) 4'h0;
        PRE_N  <= #(PRECHARGE_ON) 1'b0;
    end

    // the strobe passes in reads only, while CLK is high
    always @(posedge SAE)
        if (CLK && !write)
            SAEI <= #(STROBE_ON) 1'b1;

endmodule
