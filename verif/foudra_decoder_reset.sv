// Foudra decoder reset test

`timescale 1ns / 1fs

module foudra_decoder_reset;

    localparam real CLOCK_MHZ = 112.5;
    localparam realtime PERIOD = 1000.0 / CLOCK_MHZ;
    localparam int OUTPUTS = 19;
    localparam int HELD_EDGES = 3;
    localparam logic [5:0] FIRST_CODE = 6'd45;
    localparam logic [5:0] SECOND_CODE = 6'd63;

    logic bb_clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'b1;
    logic [5:0] acw = 'x;
    wire [8:0] main_en;
    wire [8:0] peak_en;
    wire peak_run;

    int checks = 0;
    int unknown_outputs = 0;

    foudra_decoder dut (
        .bb_clk(bb_clk),
        .rst_n(rst_n),
        .acw(acw),
        .main_en(main_en),
        .peak_en(peak_en),
        .peak_run(peak_run)
    );

    // Run the clock while clock_on is set, and stop it low
    always #(PERIOD / 2) bb_clk = clock_on ? ~bb_clk : 1'b0;

    // Count the output bits that are X or Z
    function automatic int unknown_bits();
        logic [OUTPUTS-1:0] seen;
        int count;
        seen = {main_en, peak_en, peak_run};
        count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(seen[index]))
                count++;
        return count;
    endfunction

    // Check every output bit and report the unknown ones
    task automatic check(input string moment);
        int count;
        count = unknown_bits();
        checks++;
        unknown_outputs += count;
        if (count > 0)
            $display("UNKNOWN at %t, %s: %0d of %0d output bits, main_en %b peak_en %b peak_run %b",
                     $realtime, moment, count, OUTPUTS, main_en, peak_en, peak_run);
    endtask

    // Check on rising edges while reset is held
    task automatic check_held_edges(input string phase);
        for (int edge_index = 1; edge_index <= HELD_EDGES; edge_index++) begin
            @(posedge bb_clk);
            #(PERIOD / 4);
            check($sformatf("%s, edge %0d with reset held", phase, edge_index));
        end
    endtask

    // Release reset between edges with a known code, then check two codes
    task automatic release_reset(input string phase);
        @(negedge bb_clk);
        acw = FIRST_CODE;
        #(PERIOD / 8) rst_n = 1'b1;
        @(posedge bb_clk);
        #(PERIOD / 4);
        check($sformatf("%s, first edge after release, code %0d", phase, FIRST_CODE));
        @(negedge bb_clk);
        acw = SECOND_CODE;
        @(posedge bb_clk);
        #(PERIOD / 4);
        check($sformatf("%s, second edge after release, code %0d", phase, SECOND_CODE));
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #(PERIOD);
        $display("%0d of %0d output bits unknown at power-up", unknown_bits(), OUTPUTS);

        // Assert reset with the clock stopped, then start the clock with reset held
        rst_n = 1'b0;
        $display("reset asserted with the clock stopped at %t", $realtime);
        #(PERIOD / 4);
        check("clock stopped, after the reset edge");
        #(PERIOD);
        check("clock stopped, reset held");
        clock_on = 1'b1;
        check_held_edges("clock stopped at reset");
        release_reset("clock stopped at reset");

        // Clock an unknown code in, so that the outputs are unknown again
        @(negedge bb_clk);
        acw = 'x;
        @(posedge bb_clk);
        #(PERIOD / 4);
        $display("%0d of %0d output bits unknown after an unknown code", unknown_bits(), OUTPUTS);

        // Assert reset between edges with the clock running
        @(negedge bb_clk);
        #(PERIOD / 8) rst_n = 1'b0;
        $display("reset asserted with the clock running at %t", $realtime);
        #(PERIOD / 4);
        check("clock running, after the reset edge");
        check_held_edges("clock running at reset");
        release_reset("clock running at reset");

        $display("%0d checks of %0d output bits", checks, OUTPUTS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
