// a bench that stops with $fatal, for the simulation test of scripts/logic_bench.tcl
module logic_fatal;
    initial $fatal(1, "stopped");
endmodule
