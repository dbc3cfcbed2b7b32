// StrongARM latch with its set-reset stage
//
// The decision time grows with the logarithm of the input once the input is
// small: delay = DELAY + TAU ln(10 mV / |z - zb - OFFSET|), with its own
// DELAY for each DOUT edge. A strobe that ends before the decision leaves DOUT
// as it was.
`timescale 1ns/1fs
module sa_latch #(
    parameter real OFFSET     = 0.0,   // input offset, V
    parameter real DELAY_RISE = 0.25,  // strobe to DOUT rise at 10 mV, ns
    parameter real DELAY_FALL = 0.25,  // strobe to DOUT fall at 10 mV, ns
    parameter real TAU        = 0.04   // regeneration time constant, ns
) (
    input  real  z,
    input  real  zb,
    input  logic SAE,
    output logic DOUT
);

    real input_voltage, delay;
    logic decision;

    initial DOUT = 1'b0;

    always @(posedge SAE) begin
        input_voltage = z - zb - OFFSET;
        decision = input_voltage > 0.0;
        if (input_voltage < 0.0)
            input_voltage = -input_voltage;
        if (input_voltage < 1e-6)
            input_voltage = 1e-6;
        delay = (decision ? DELAY_RISE : DELAY_FALL) + TAU * $ln(0.01 / input_voltage);
        if (delay < 0.0)
            delay = 0.0;
        fork : resolve
            begin
                #(delay) DOUT = decision;
                disable resolve;
            end
            begin
                @(negedge SAE);
                disable resolve;
            end
        join
    end

endmodule
