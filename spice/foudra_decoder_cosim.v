// Foudra decoder for co-simulation

// Flatten the ports into one input and one output vector, in the order of the
// ngspice bridges
module foudra_decoder_cosim (
    input  wire [7:0]  in,
    output wire [18:0] out
);

    foudra_decoder decoder (
        .bb_clk(in[7]),
        .rst_n(in[6]),
        .acw(in[5:0]),
        .main_en(out[18:10]),
        .peak_en(out[9:1]),
        .peak_run(out[0])
    );

endmodule
