// Four columns of sixteen cells: read current at the clamp level, writes
`timescale 1ns/1fs
module cell_array #(
    parameter real READ_CURRENT = 15e-6  // cell current into VCL, A
) (
    input  logic [15:0] WL,
    input  logic [3:0]  WSEL,
    input  logic        DINQ,
    output real         bl_current [4],  // drawn from BL and BLB of each column
    output real         blb_current [4]
);

    logic [3:0] stored [16];

    initial
        for (int row = 0; row < 16; row++)
            stored[row] = 4'h0;

    // A write takes DINQ where WL and WSEL start to overlap. DINQ holds
    // through the high phase, and a change in the last tens of ps of the
    // overlap is too short to flip a cell.
    logic [3:0] writing [16];

    initial
        for (int row = 0; row < 16; row++)
            writing[row] = 4'h0;

    always @(WL or WSEL)
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 4; column++) begin
                if (WL[row] && WSEL[column] && !writing[row][column])
                    stored[row][column] = DINQ;
                writing[row][column] = WL[row] && WSEL[column];
            end

    // A cell holding 0 draws its current from BL, one holding 1 from BLB.
    always @(WL or WSEL) begin
        for (int column = 0; column < 4; column++) begin
            bl_current[column]  = 0.0;
            blb_current[column] = 0.0;
            for (int row = 0; row < 16; row++)
                if (WL[row] && !WSEL[column]) begin
                    if (stored[row][column])
                        blb_current[column] += READ_CURRENT;
                    else
                        bl_current[column] += READ_CURRENT;
                end
        end
    end

endmodule
