// Column group model: colctl, cells, mux and CDU, trim DAC, Z and ZB, latch
`timescale 1ns/1fs
module column #(
    parameter real PRECHARGE_OFF  = 0.12,
    parameter real PRECHARGE_ON   = 0.15,
    parameter real SELECT_ON      = 0.25,
    parameter real SELECT_OFF     = 0.08,
    parameter real RESET_OFF      = 0.25,
    parameter real RESET_ON       = 0.08,
    parameter real STROBE_ON      = 0.10,
    parameter real STROBE_OFF     = 0.08,
    parameter real READ_CURRENT   = 15e-6,
    parameter real GAIN           = 1.0,
    parameter real INPUT_DELAY    = 0.2,
    parameter real INPUT_TAU      = 0.08,
    parameter real MIRROR_TAU     = 0.30,
    parameter real Z_CAPACITANCE  = 30e-15,
    parameter real Z_REFERENCE    = 0.66,
    parameter real Z_OFFSET       = 0.0,
    parameter real DAC_STEP       = 0.13e-6,
    parameter real HALF_STEP      = 0.065e-6,
    parameter real LATCH_OFFSET   = 0.0,
    parameter real LATCH_RISE     = 0.25,
    parameter real LATCH_FALL     = 0.25,
    parameter real LATCH_TAU      = 0.04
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
        .PRE_N(precharge_n), .offset, .current(cdu_current)
    );

    trim_dac #(.STEP(DAC_STEP), .HALF_STEP(HALF_STEP)) dac (.TRIM, .HALF, .current(dac_current));

    z_nodes #(.CAPACITANCE(Z_CAPACITANCE), .REFERENCE(Z_REFERENCE), .OFFSET(Z_OFFSET)) nodes (
        .ZRST(reset), .cdu_current, .dac_current, .z, .zb
    );

    sa_latch #(
        .OFFSET(LATCH_OFFSET), .DELAY_RISE(LATCH_RISE), .DELAY_FALL(LATCH_FALL), .TAU(LATCH_TAU)
    ) latch (.z, .zb, .SAE(strobe), .DOUT);

endmodule
