// Figure printer for the decoder simulation tests

module decoder_sim_case;

    initial begin
`ifdef OTHER_FIGURE
        $display("unknown_outputs = 0");
`elsif GARBLED
        $display("failures = %0d", 32'bx);
`elsif FIGURE
        $display("failures = 2");
`endif
`ifdef TWICE
        $display("failures = 0");
`endif
`ifdef FATAL
        $fatal(1, "stopped before the end");
`endif
`ifdef SYNTAX_ERROR
        $display("no semicolon")
`endif
        $finish;
    end

endmodule
