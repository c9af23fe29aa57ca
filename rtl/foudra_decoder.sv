// Foudra amplitude decoder

module foudra_decoder (
    input  logic       bb_clk,
    input  logic       rst_n,
    input  logic [5:0] acw,
    output logic [8:0] main_en,
    output logic [8:0] peak_en,
    output logic       peak_run
);

    logic [5:0] code;
    logic [4:0] main_code;
    logic [4:0] peak_code;
    logic [8:0] main_next;
    logic [8:0] peak_next;

    // Map a 5-bit array code to its enables
    function automatic logic [8:0] array_enables(input logic [4:0] units);
        logic [8:0] enables;
        for (int k = 0; k < 7; k++)
            enables[k + 2] = ((units >> 2) > k);
        enables[1:0] = 2'(units);
        return enables;
    endfunction

    // Split the code between the arrays
    always_comb begin
        code = (acw == 6'd63) ? 6'd62 : acw;
        if (code > 6'd31) begin
            main_code = 5'd31;
            peak_code = 5'(code - 6'd31);
        end else begin
            main_code = 5'(code);
            peak_code = 5'd0;
        end
        main_next = array_enables(main_code);
        peak_next = array_enables(peak_code);
    end

    // Register the enables, and the run flag that gates the peaking LO path
    always_ff @(posedge bb_clk or negedge rst_n) begin
        if (!rst_n) begin
            main_en <= '0;
            peak_en <= '0;
            peak_run <= 1'b0;
        end else begin
            main_en <= main_next;
            peak_en <= peak_next;
            peak_run <= (code > 6'd31);
        end
    end

endmodule
