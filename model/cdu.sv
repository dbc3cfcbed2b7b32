// Column mux and current differencing unit, differential part
//
// From INPUT_DELAY after a mux input opens, the CDU restores its bitline to
// the clamp level and takes back the charge the cell drew, with the time
// constant of its input (mux and input resistance against the bitline). The copy devices and
// the NMOS mirror pass the difference of the two input currents to Z with
// gain GAIN, each stage with a lag of MIRROR_TAU. A current drawn from BLB
// raises Z. The dummy pair draws equal currents, so a test read adds no
// difference here.
`timescale 1ns/1fs
module cdu #(
    parameter real GAIN       = 1.0,   // differential current at Z per input current
    parameter real INPUT_DELAY = 0.2,  // mux opening to the start of the restore, ns
    parameter real INPUT_TAU  = 0.08,  // bitline restore time constant, ns
    parameter real MIRROR_TAU = 0.50,  // lag of the copy and of the mirror, ns
    parameter real TIME_STEP  = 0.005  // ns
) (
    input  real        bl_current [4],
    input  real        blb_current [4],
    input  logic [3:0] SEL_N,
    input  logic       TSEL_N,
    input  logic       PRE_N,
    output real        current         // into Z, and the opposite into ZB
);

    // charge the cells drew from each bitline, not yet restored
    real bl_charge [4];
    real blb_charge [4];
    real input_current, restored, copy, opened;

    always @(negedge SEL_N[0] or negedge SEL_N[1] or negedge SEL_N[2] or negedge SEL_N[3] or negedge TSEL_N)
        opened = $realtime;

    // Precharge restores the bitlines and the mux is off, so the copies
    // settle back to their bias; the steps resume when precharge ends.
    always begin
        if (!PRE_N) begin
            copy = 0.0;
            current = 0.0;
            for (int column = 0; column < 4; column++) begin
                bl_charge[column]  = 0.0;
                blb_charge[column] = 0.0;
            end
            @(posedge PRE_N);
        end
        #(TIME_STEP);
        input_current = 0.0;
        for (int column = 0; column < 4; column++) begin
            bl_charge[column]  += bl_current[column] * TIME_STEP;
            blb_charge[column] += blb_current[column] * TIME_STEP;
            if (!SEL_N[column] && $realtime >= opened + INPUT_DELAY) begin
                restored = bl_charge[column] * TIME_STEP / INPUT_TAU;
                bl_charge[column] -= restored;
                input_current -= restored / TIME_STEP;
                restored = blb_charge[column] * TIME_STEP / INPUT_TAU;
                blb_charge[column] -= restored;
                input_current += restored / TIME_STEP;
            end
        end

        copy += (GAIN * input_current - copy) * TIME_STEP / MIRROR_TAU;
        current += (copy - current) * TIME_STEP / MIRROR_TAU;
    end

endmodule
