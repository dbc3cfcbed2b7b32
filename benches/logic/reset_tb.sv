// Reset test of trim_ctrl: no output may stay unknown once RST_N is asserted
`timescale 1ns/1ps
module reset_tb;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       TM = 1'b1;
    logic       DOUT = 1'b0;
    logic [3:0] FUSE_IN = 4'b1010;
    logic [3:0] TRIM, FUSE;
    logic       HALF, DONE;

    trim_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .TM(TM), .DOUT(DOUT), .FUSE_IN(FUSE_IN),
        .TRIM(TRIM), .HALF(HALF), .FUSE(FUSE), .DONE(DONE)
    );

    always #2 CLK = ~CLK;

    // output bits seen unknown at any check
    logic [9:0] unknown = '0;
    string      names [10] = '{"DONE", "FUSE[0]", "FUSE[1]", "FUSE[2]", "FUSE[3]",
                              "HALF", "TRIM[0]", "TRIM[1]", "TRIM[2]", "TRIM[3]"};

    task automatic check();
        logic [9:0] outputs;
        outputs = {TRIM, HALF, FUSE, DONE};
        for (int i = 0; i < 10; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    initial begin
        // asserted with CLK high, registers still unknown
        #5.0 RST_N = 1'b0;
        #0.1 check();
        repeat (3) begin
            @(negedge CLK);
            #0.1 check();
        end

        // released in the low phase, search on known inputs
        #1.0 RST_N = 1'b1;
        repeat (6) begin
            @(negedge CLK);
            #0.1 check();
        end

        foreach (unknown[i])
            if (unknown[i])
                $display("unknown: %s", names[i]);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
