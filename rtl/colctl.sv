// Column control for the tinyreadpath column group. COL, WE, TM and DIN are
// caught in latches that are open while CLK is low, so the pins may change
// right after the rising edge. While CLK is high the addressed mux input
// (read), the dummy pair (test) or the write select (write) is on, and while
// CLK is low the bitlines precharge and Z is reset. Each access input is
// gated by PRE_N, so it turns on only after precharge is off, and a delayed
// copy of CLK keeps precharge off until the access inputs have turned off.
module colctl (
    input  logic       CLK,
    input  logic [1:0] COL,
    input  logic       WE,
    input  logic       TM,
    input  logic       DIN,
    input  logic       SAE,
    output logic       PRE_N,
    output logic [3:0] SEL_N,
    output logic       TSEL_N,
    output logic       DWL,
    output logic [3:0] WSEL,
    output logic       ZRST,
    output logic       SAEI,
    output logic       DINQ
);

    // input latches, open during precharge
    logic [1:0] column;
    logic       write, test, data;

    always_latch begin
        if (!CLK) begin
            column <= COL;
            write  <= WE;
            test   <= TM;
            data   <= DIN;
        end
    end

    // access decode, settled before CLK rises
    logic       sense, test_read;
    logic [3:0] read_enable, write_enable;

    assign sense     = ~write;
    assign test_read = ~write & test;

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            read_enable[i]  = ~write & ~test & (column == i);
            write_enable[i] = write & (column == i);
        end
    end

    // The delayed clock holds precharge on until the access inputs have
    // turned off after CLK falls.
    logic clock_delayed;
    (* keep *) sg13g2_buf_1 u_delay (.A(CLK), .X(clock_delayed));

    // Output gates and drivers are placed by hand because abc folds the
    // decode into slow OR4 gates on the clock path.
    logic precharge;
    (* keep *) sg13g2_nor2_2 u_pre_gate (.A(CLK), .B(clock_delayed), .Y(precharge));
    (* keep *) sg13g2_inv_8  u_pre_drv  (.A(precharge), .Y(PRE_N));

    // The mux input, the dummy pair and the Z reset take PRE_N itself as a
    // gate input, so each turns on one gate after the precharge devices are
    // off, at every corner. A parallel delayed clock opened the mux 0.15 ns
    // after the release, and the bitlines drooped by 30 mV under the word
    // line meanwhile. CLK turns them off again before precharge resumes.
    logic [3:0] read_clock, write_n;
    for (genvar i = 0; i < 4; i++) begin : g_column
        (* keep *) sg13g2_and2_1  u_sel_clock (.A(CLK), .B(read_enable[i]), .X(read_clock[i]));
        (* keep *) sg13g2_nand2_2 u_sel_gate  (.A(PRE_N), .B(read_clock[i]), .Y(SEL_N[i]));
        (* keep *) sg13g2_nand3_1 u_wsel_gate (.A(CLK), .B(clock_delayed), .C(write_enable[i]), .Y(write_n[i]));
        (* keep *) sg13g2_inv_2   u_wsel_drv  (.A(write_n[i]), .Y(WSEL[i]));
    end

    logic test_clock;
    (* keep *) sg13g2_and2_1  u_tsel_clock (.A(CLK), .B(test_read), .X(test_clock));
    (* keep *) sg13g2_nand2_2 u_tsel_gate  (.A(PRE_N), .B(test_clock), .Y(TSEL_N));

    // The dummy word line follows CLK like a row word line.
    logic dummy_n;
    (* keep *) sg13g2_nand2_1 u_dwl_gate (.A(CLK), .B(test_read), .Y(dummy_n));
    (* keep *) sg13g2_inv_2   u_dwl_drv  (.A(dummy_n), .Y(DWL));

    // Z reset is released with the mux input and set again when CLK falls,
    // before the write latch opens, so Z integrates no current before the
    // cell current can arrive.
    logic sense_clock;
    (* keep *) sg13g2_and2_1  u_zrst_clock (.A(CLK), .B(sense), .X(sense_clock));
    (* keep *) sg13g2_nand2_2 u_zrst_gate  (.A(PRE_N), .B(sense_clock), .Y(ZRST));

    logic strobe_n;
    (* keep *) sg13g2_nand3_1 u_saei_gate (.A(SAE), .B(CLK), .C(sense), .Y(strobe_n));
    // inv_4: the latch tail is 18 um wide
    (* keep *) sg13g2_inv_4   u_saei_drv  (.A(strobe_n), .Y(SAEI));

    (* keep *) sg13g2_buf_2 u_din_drv (.A(data), .X(DINQ));

endmodule
