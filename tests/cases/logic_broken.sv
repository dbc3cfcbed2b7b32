// a module with a syntax error, for the compile test of scripts/logic_bench.tcl
module logic_broken;
    logic value
    initial value = 1'b0;
endmodule
