// Differential trim DAC: (code - 7.5) steps into Z, less HALF_STEP with HALF
`timescale 1ns/1fs
module trim_dac #(
    parameter real STEP      = 0.13e-6,  // current into Z a code step, A
    parameter real HALF_STEP = 0.065e-6  // current HALF takes from Z, A
) (
    input  logic [3:0] TRIM,
    input  logic       HALF,
    output real        current
);

    always @(TRIM or HALF)
        current = (real'(TRIM) - 7.5) * STEP - (HALF ? HALF_STEP : 0.0);

endmodule
