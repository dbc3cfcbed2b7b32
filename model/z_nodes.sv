// Z and ZB: integrated while ZRST is low, held at VZREF while it is high
`timescale 1ns/1fs
module z_nodes #(
    parameter real CAPACITANCE = 30e-15,  // each of Z and ZB, F
    parameter real REFERENCE   = 0.66,    // VZREF, V
    parameter real OFFSET      = 0.0,     // systematic current into Z at DAC mid-scale, A
    parameter real TIME_STEP   = 0.005    // ns
) (
    input  logic ZRST,
    input  real  cdu_current,
    input  real  dac_current,
    input  real  offset,        // mismatch of the part, as a current into Z, A
    output real  z,
    output real  zb
);

    real current;

    initial begin
        z  = REFERENCE;
        zb = REFERENCE;
    end

    always begin
        if (ZRST) begin
            z  = REFERENCE;
            zb = REFERENCE;
            @(negedge ZRST);
        end
        #(TIME_STEP);
        current = cdu_current + dac_current + OFFSET + offset;
        z  += current * TIME_STEP * 1e-9 / CAPACITANCE;
        zb -= current * TIME_STEP * 1e-9 / CAPACITANCE;
    end

endmodule
