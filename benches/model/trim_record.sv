// Trim code against the part's offset, on the column model and trim_ctrl
`timescale 1ns/1fs
`include "parameters.svh"
module trim_record;

    logic       clock = 1'b0, strobe = 1'b0, reset_n = 1'b0, test = 1'b0;
    logic       dout, half, done;
    logic [3:0] trim, fuse;
    real        offset = 0.0;

    // The part's offset is swept as an input-referred current; the column
    // takes it at Z through the CDU's gain.
    real        input_offset;

    column #(`MODEL_PARAMETERS) dut (
        .CLK(clock), .WL(16'h0), .COL(2'd0), .WE(1'b0), .TM(test), .DIN(1'b0), .SAE(strobe),
        .TRIM(trim), .HALF(half), .offset(offset), .DOUT(dout)
    );

    trim_ctrl control (
        .CLK(clock), .RST_N(reset_n), .TM(test), .DOUT(dout), .FUSE_IN(4'd8),
        .TRIM(trim), .HALF(half), .FUSE(fuse), .DONE(done)
    );

    // 250 MHz, the strobe as the model bench places it against CLK
    always #2 clock = ~clock;

    always @(posedge clock) begin
        #(`STROBE_DELAY) strobe = 1'b1;
        #(2.0 - `STROBE_DELAY) strobe = 1'b0;
    end

    initial begin
        repeat (2) @(negedge clock);
        reset_n = 1'b1;
        for (int point = 0; point <= 160; point++) begin
            input_offset = -4e-6 + point * 0.05e-6;
            offset = input_offset * dut.GAIN;
            @(posedge clock);
            #0.1 test = 1'b1;
            wait (done === 1'b1);
            $display("trim %.3f %0d", input_offset * 1e6, fuse);
            @(posedge clock);
            #0.1 test = 1'b0;
            repeat (2) @(posedge clock);
        end
        $finish;
    end

endmodule
