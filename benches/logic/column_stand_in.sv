// Stand-in for the column model until model/ holds it
`timescale 1ns/1ps
module column (
    input  logic       CLK,
    input  logic [1:0] COL,
    input  logic       WE,
    input  logic       TM,
    input  logic       DIN,
    input  logic       SAE,
    input  logic [3:0] TRIM,
    input  logic       HALF,
    input  real        offset,
    output logic       DOUT
);

    localparam real STEP = 0.42e-6;

    // pins held while CLK is high
    logic [1:0] column_latched;
    logic       write, test, data;

    always_latch begin
        if (!CLK) begin
            column_latched <= COL;
            write          <= WE;
            test           <= TM;
            data           <= DIN;
        end
    end

    // one stored bit a column
    logic [3:0] cells = '0;

    always @(posedge CLK)
        if (write)
            cells[column_latched] <= data;

    // The test read compares the input-referred offset with the DAC, whose
    // HALF takes half a step off. DOUT is held until the next strobe.
    always @(posedge SAE) begin
        if (CLK && !write) begin
            #0.3;
            if (test)
                DOUT <= offset + (real'(TRIM) - 7.5 - 0.5 * real'(HALF)) * STEP > 0.0;
            else
                DOUT <= cells[column_latched];
        end
    end

endmodule
