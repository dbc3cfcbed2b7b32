// Testbench of trim_ctrl and colctl around the column model
`timescale 1ns/1ps
module logic_tb;

    // The model's DAC step at Z; HALF takes exactly half of it here, and the
    // systematic offsets are zero, so the flip point of every search is known.
    localparam real STEP = 0.147e-6;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic [1:0] COL = 2'd0;
    logic       WE = 1'b0;
    logic       TM = 1'b0;
    logic       DIN = 1'b0;
    logic       SAE = 1'b0;
    logic [3:0] FUSE_IN = 4'd5;
    real        offset = 0.0;

    logic       DOUT, HALF, DONE;
    logic [3:0] TRIM, FUSE;
    logic       PRE_N, TSEL_N, DWL, ZRST, SAEI, DINQ;
    logic [3:0] SEL_N, WSEL;
    logic [15:0] WL;

    // Accesses go to row 0, whose word line follows CLK. It stays low around
    // the searches, so no read of a cell leaves its copy currents behind.
    logic word_enable = 1'b0;
    assign #0.1 WL = {15'b0, CLK & word_enable};

    column #(.DAC_STEP(STEP), .HALF_STEP(STEP / 2), .Z_OFFSET(0.0), .LATCH_OFFSET(0.0)) u_column (
        .CLK(CLK), .WL(WL), .COL(COL), .WE(WE), .TM(TM), .DIN(DIN), .SAE(SAE),
        .TRIM(TRIM), .HALF(HALF), .offset(offset), .DOUT(DOUT)
    );

    trim_ctrl u_trim (
        .CLK(CLK), .RST_N(RST_N), .TM(TM), .DOUT(DOUT), .FUSE_IN(FUSE_IN),
        .TRIM(TRIM), .HALF(HALF), .FUSE(FUSE), .DONE(DONE)
    );

    colctl u_colctl (
        .CLK(CLK), .COL(COL), .WE(WE), .TM(TM), .DIN(DIN), .SAE(SAE),
        .PRE_N(PRE_N), .SEL_N(SEL_N), .TSEL_N(TSEL_N), .DWL(DWL), .WSEL(WSEL),
        .ZRST(ZRST), .SAEI(SAEI), .DINQ(DINQ)
    );

    // 250 MHz, strobe 1.2 ns after the rising edge, as the read benches
    always #2 CLK = ~CLK;

    always @(posedge CLK) begin
        #1.2 SAE = 1'b1;
        #0.8 SAE = 1'b0;
    end

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // Z integrates while CLK is high, so TRIM and HALF may move then only
    // under reset, which is asynchronous.
    always @(TRIM or HALF)
        if (CLK === 1'b1 && RST_N === 1'b1)
            fail($sformatf("TRIM %b HALF %b changed while CLK was high", TRIM, HALF));

    // pins change just after the rising edge
    task automatic next_cycle();
        @(posedge CLK);
        #0.1;
    endtask

    task automatic expect_idle(input string label);
        if (DONE !== 1'b0 || HALF !== 1'b0 || TRIM !== FUSE_IN)
            fail($sformatf("%s: DONE %b HALF %b TRIM %b with FUSE_IN %b, expected idle",
                           label, DONE, HALF, TRIM, FUSE_IN));
    endtask

    // One search for a flip point in DAC steps. TM rises tm_delay after a
    // rising edge, and the search takes the four falling edges after it.
    task automatic search(input real flip, input real tm_delay, input string label);
        real        target, error;
        logic [3:0] found;
        offset = (7.5 - flip) * STEP;
        target = flip < 0.0 ? 0.0 : flip > 15.0 ? 15.0 : flip;
        @(posedge CLK);
        #(tm_delay) TM = 1'b1;

        repeat (4) begin
            next_cycle();
            if (HALF !== 1'b1 || DONE !== 1'b0)
                fail($sformatf("%s: HALF %b DONE %b during the search", label, HALF, DONE));
        end

        @(negedge CLK);
        #0.1;
        error = real'(FUSE) - target;
        if (DONE !== 1'b1 || HALF !== 1'b0 || FUSE !== TRIM || error > 0.5 + 1e-9 || error < -0.5 - 1e-9)
            fail($sformatf("%s: flip point %0.2f, DONE %b HALF %b TRIM %0d FUSE %0d",
                           label, flip, DONE, HALF, TRIM, FUSE));
        found = FUSE;

        next_cycle();
        if (DONE !== 1'b1 || TRIM !== found)
            fail($sformatf("%s: code %0d not held while TM is high", label, found));
        #(tm_delay - 0.1) TM = 1'b0;

        @(negedge CLK);
        #0.1;
        expect_idle({label, ", TM low"});
        if (FUSE !== found)
            fail($sformatf("%s: FUSE %0d lost the code %0d after TM fell", label, FUSE, found));
    endtask

    // One access: pins set after a rising edge, checked in the next high
    // phase, at the strobe and in the low phase after it.
    task automatic access(input logic write, input logic test, input logic [1:0] column, input logic data);
        logic       read;
        logic [3:0] select_n, write_select;
        string      label;
        read         = !write && !test;
        select_n     = read ? ~(4'b0001 << column) : 4'b1111;
        write_select = write ? 4'b0001 << column : 4'b0000;
        label        = $sformatf("WE %b TM %b COL %0d DIN %b", write, test, column, data);

        next_cycle();
        WE  = write;
        TM  = test;
        COL = column;
        DIN = data;

        @(posedge CLK);
        #1.0;
        if (PRE_N !== 1'b1 || SEL_N !== select_n || WSEL !== write_select
                || TSEL_N !== !(test && !write) || DWL !== (test && !write)
                || ZRST !== write || SAEI !== 1'b0)
            fail($sformatf("%s, CLK high: PRE_N %b SEL_N %b TSEL_N %b DWL %b WSEL %b ZRST %b SAEI %b",
                           label, PRE_N, SEL_N, TSEL_N, DWL, WSEL, ZRST, SAEI));
        if (write && DINQ !== data)
            fail($sformatf("%s: DINQ %b", label, DINQ));

        #0.7;
        if (SAEI !== !write)
            fail($sformatf("%s, strobe: SAEI %b", label, SAEI));

        @(negedge CLK);
        #1.0;
        if (PRE_N !== 1'b0 || SEL_N !== 4'b1111 || WSEL !== 4'b0000 || TSEL_N !== 1'b1
                || DWL !== 1'b0 || ZRST !== 1'b1 || SAEI !== 1'b0)
            fail($sformatf("%s, CLK low: PRE_N %b SEL_N %b TSEL_N %b DWL %b WSEL %b ZRST %b SAEI %b",
                           label, PRE_N, SEL_N, TSEL_N, DWL, WSEL, ZRST, SAEI));
        if (read && DOUT !== data)
            fail($sformatf("%s: read DOUT %b", label, DOUT));
    endtask

    int searches = 0;

    initial begin
        repeat (2) @(negedge CLK);
        #1.0 RST_N = 1'b1;
        next_cycle();
        expect_idle("after reset");

        // Flip point across the range, 0.05 DAC steps apart. The points keep
        // 0.025 steps from the decision levels, where Z - ZB at the strobe is
        // about 0.06 mV and the latch still decides before CLK falls.
        for (int i = 0; i < 320; i++) begin
            search(-0.475 + i / 20.0, 0.1, "sweep");
            searches++;
        end

        // reset with CLK high in the middle of a search
        @(negedge CLK);
        #0.5 FUSE_IN = 4'd9;
        offset = (7.5 - 3.7) * STEP;
        next_cycle();
        TM = 1'b1;
        repeat (2) next_cycle();
        #0.9 RST_N = 1'b0;
        #0.1;
        expect_idle("reset during the search");
        if (FUSE !== 4'd0)
            fail($sformatf("reset during the search: FUSE %b", FUSE));
        @(negedge CLK);
        #0.1;
        expect_idle("reset held over a falling edge with TM high");
        next_cycle();
        TM = 1'b0;
        @(negedge CLK);
        #0.5 RST_N = 1'b1;
        search(12.3, 0.1, "after reset");
        searches++;

        // TM falling after two decisions
        @(negedge CLK);
        #0.5 FUSE_IN = 4'd6;
        offset = (7.5 - 11.2) * STEP;
        next_cycle();
        TM = 1'b1;
        repeat (2) next_cycle();
        TM = 1'b0;
        #1.5;
        if (HALF !== 1'b1)
            fail("early TM fall: HALF dropped before the falling edge");
        @(negedge CLK);
        #0.1;
        expect_idle("early TM fall");
        repeat (6) next_cycle();
        expect_idle("early TM fall, six cycles on");

        // TM moved while CLK is high, close to either edge
        search(6.6, 1.0, "TM while CLK high");
        search(9.4, 1.9, "TM just before the falling edge");
        searches += 2;

        // normal mode: fuses are static, so they change only with CLK low here
        for (int value = 0; value < 16; value++) begin
            @(negedge CLK);
            #0.5 FUSE_IN = value;
            next_cycle();
            expect_idle($sformatf("normal mode, FUSE_IN %0d", value));
        end

        // column control: writes, reads, test reads and a write in test mode
        word_enable = 1'b1;
        for (int column = 0; column < 4; column++)
            access(1'b1, 1'b0, column, column % 2);
        for (int column = 0; column < 4; column++)
            access(1'b0, 1'b0, column, column % 2);
        for (int column = 0; column < 4; column++)
            access(1'b1, 1'b0, column, (column + 1) % 2);
        for (int column = 0; column < 4; column++)
            access(1'b0, 1'b0, column, (column + 1) % 2);
        for (int column = 0; column < 4; column++)
            access(1'b0, 1'b1, column, 1'b0);
        access(1'b1, 1'b1, 2'd2, 1'b1);
        access(1'b0, 1'b0, 2'd2, 1'b1);

        $display("searches %0d", searches);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "logic_tb: time-out");
    end

endmodule
