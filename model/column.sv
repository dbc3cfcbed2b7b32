// Column group model: colctl, cells, mux and CDU, trim DAC, Z and ZB, latch
`timescale 1ns/1fs
module column #(
    // Defaults: the model bench at tt with the drawn leaves extracted, rounded.
    // Times in ns, currents in A.
    parameter real PRECHARGE_OFF  = 0.181,
    parameter real PRECHARGE_ON   = 0.311,
    parameter real SELECT_ON      = 0.274,
    parameter real SELECT_OFF     = 0.164,
    parameter real RESET_OFF      = 0.274,
    parameter real RESET_ON       = 0.160,
    parameter real STROBE_ON      = 0.178,
    parameter real STROBE_OFF     = 0.054,
    parameter real READ_CURRENT   = 21.8e-6,
    parameter real GAIN           = 0.438,
    parameter real INPUT_DELAY    = 0.225,
    parameter real INPUT_TAU      = 0.25,
    parameter real MIRROR_TAU     = 0.35,
    parameter real Z_CAPACITANCE  = 110e-15,
    parameter real Z_REFERENCE    = 0.661,
    parameter real Z_OFFSET       = 0.40e-6,
    parameter real DAC_STEP       = 0.147e-6,
    parameter real HALF_STEP      = 0.074e-6,
    parameter real LATCH_OFFSET   = 0.08e-3,
    parameter real LATCH_RISE     = 0.266,
    parameter real LATCH_FALL     = 0.286,
    parameter real LATCH_TAU      = 0.039
) (
    input  logic        CLK,
    input  logic [15:0] WL,
    input  logic [1:0]  COL,
    input  logic        WE,
    input  logic        TM,
    input  logic        DIN,
    input  logic        SAE,
    input  logic [3:0]  TRIM,
    input  logic        HALF,
    input  real         offset,
    output logic        DOUT
);

    logic       precharge_n, test_select_n, dummy_word, reset, strobe, data;
    logic [3:0] select_n, write_select;
    real        bl_current [4];
    real        blb_current [4];
    real        cdu_current, dac_current, z, zb;

    colctl_timing #(
        .PRECHARGE_OFF(PRECHARGE_OFF), .PRECHARGE_ON(PRECHARGE_ON),
        .SELECT_ON(SELECT_ON), .SELECT_OFF(SELECT_OFF),
        .RESET_OFF(RESET_OFF), .RESET_ON(RESET_ON),
        .STROBE_ON(STROBE_ON), .STROBE_OFF(STROBE_OFF)
    ) control (
        .CLK, .COL, .WE, .TM, .DIN, .SAE,
        .PRE_N(precharge_n), .SEL_N(select_n), .TSEL_N(test_select_n), .DWL(dummy_word),
        .WSEL(write_select), .ZRST(reset), .SAEI(strobe), .DINQ(data)
    );

    cell_array #(.READ_CURRENT(READ_CURRENT)) cells (
        .WL, .WSEL(write_select), .DINQ(data), .bl_current, .blb_current
    );

    cdu #(.GAIN(GAIN), .INPUT_DELAY(INPUT_DELAY), .INPUT_TAU(INPUT_TAU), .MIRROR_TAU(MIRROR_TAU)) sense (
        .bl_current, .blb_current, .SEL_N(select_n), .TSEL_N(test_select_n),
        .PRE_N(precharge_n), .current(cdu_current)
    );

    trim_dac #(.STEP(DAC_STEP), .HALF_STEP(HALF_STEP)) dac (.TRIM, .HALF, .current(dac_current));

    z_nodes #(.CAPACITANCE(Z_CAPACITANCE), .REFERENCE(Z_REFERENCE), .OFFSET(Z_OFFSET)) nodes (
        .ZRST(reset), .cdu_current, .dac_current, .offset, .z, .zb
    );

    sa_latch #(
        .OFFSET(LATCH_OFFSET), .DELAY_RISE(LATCH_RISE), .DELAY_FALL(LATCH_FALL), .TAU(LATCH_TAU)
    ) latch (.z, .zb, .SAE(strobe), .DOUT);

endmodule
