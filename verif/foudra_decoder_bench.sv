// Foudra decoder testbench

`timescale 1ns / 1fs

module foudra_decoder_bench;

    import foudra_model_pkg::*;

    localparam real CLOCK_MHZ = 112.5;
    localparam realtime PERIOD = 1000.0 / CLOCK_MHZ;
    localparam int CODES = 64;
    localparam int STEPS = 3 * CODES;
    localparam int SHUFFLE_SEED = 1109;

    // Reset falls between edges in the middle of the shuffled pass and is held over
    // three edges while the code keeps changing
    localparam int RESET_STEP = 2 * CODES + 24;
    localparam int RESET_EDGES = 3;

    // Stop a bench that hangs after this many clock edges
    localparam int EDGE_LIMIT = STEPS + 16;

    logic bb_clk = 1'b0;
    logic rst_n = 1'b1;
    logic [5:0] acw = '0;
    logic [8:0] main_en;
    logic [8:0] peak_en;
    logic peak_run;

    int codes [STEPS];
    bit code_checked [CODES];
    int sampled_code;
    bit sampled_reset;
    int edges = 0;
    int checks = 0;
    int failures = 0;

    foudra_decoder dut (
        .bb_clk(bb_clk),
        .rst_n(rst_n),
        .acw(acw),
        .main_en(main_en),
        .peak_en(peak_en),
        .peak_run(peak_run)
    );

    always #(PERIOD / 2) bb_clk = ~bb_clk;

    // Map a code to the outputs through the model, or to zero in reset
    function automatic logic [18:0] expected_outputs(input int code, input bit in_reset);
        int peak;
        if (in_reset)
            return '0;
        peak = peak_units(code);
        return {segment_enables(main_units(code)), segment_enables(peak), peak > 0};
    endfunction

    // Compare the outputs with the model and report a mismatch
    task automatic check(input int code, input bit in_reset);
        logic [18:0] expected;
        logic [18:0] seen;
        string label;
        expected = expected_outputs(code, in_reset);
        seen = {main_en, peak_en, peak_run};
        if (in_reset)
            label = $sformatf("%0d in reset", code);
        else
            label = $sformatf("%0d", code);
        checks++;
        if (!in_reset)
            code_checked[code] = 1'b1;
        if (seen !== expected) begin
            failures++;
            $display("FAIL at %t, code %s: expected main_en %b peak_en %b peak_run %b, seen main_en %b peak_en %b peak_run %b",
                     $realtime, label, expected[18:10], expected[9:1], expected[0],
                     seen[18:10], seen[9:1], seen[0]);
        end
    endtask

    // Build the ascending, descending and shuffled passes
    task automatic build_sequence();
        int seed;
        int pick;
        int swap;
        seed = SHUFFLE_SEED;
        for (int code = 0; code < CODES; code++) begin
            codes[code] = code;
            codes[CODES + code] = CODES - 1 - code;
            codes[2 * CODES + code] = code;
        end
        for (int last = CODES - 1; last > 0; last--) begin
            pick = $unsigned($random(seed)) % (last + 1);
            swap = codes[2 * CODES + last];
            codes[2 * CODES + last] = codes[2 * CODES + pick];
            codes[2 * CODES + pick] = swap;
        end
    endtask

    // Check a quarter period after each rising edge, against the code and reset it saw
    always @(posedge bb_clk) begin
        sampled_code = acw;
        sampled_reset = !rst_n;
        edges++;
        if (edges > EDGE_LIMIT) begin
            $display("bench still running after %0d clock edges", EDGE_LIMIT);
            $fatal(1);
        end
        #(PERIOD / 4);
        check(sampled_code, sampled_reset);
    end

    initial begin
        $timeformat(-9, 3, " ns", 0);
        build_sequence();

        // Hold reset over two edges, then release it between edges
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (2) @(posedge bb_clk);
        @(negedge bb_clk);
        #(PERIOD / 8) rst_n = 1'b1;

        // Change the code on each falling edge
        for (int step = 0; step < STEPS; step++) begin
            @(negedge bb_clk);
            acw = 6'(codes[step]);
            if (step == 0)
                $display("codes 0 to 63 ascending");
            else if (step == CODES)
                $display("codes 63 to 0 descending");
            else if (step == 2 * CODES)
                $display("codes 0 to 63 shuffled with seed %0d", SHUFFLE_SEED);

            // Assert reset between edges and check that it clears the outputs at once
            if (step == RESET_STEP) begin
                #(PERIOD / 8) rst_n = 1'b0;
                $display("reset asserted at %t", $realtime);
                #(PERIOD / 8);
                check(acw, 1'b1);
            end

            // Release reset between edges
            if (step == RESET_STEP + RESET_EDGES) begin
                #(PERIOD / 8) rst_n = 1'b1;
                $display("reset released at %t", $realtime);
            end
        end

        // Let the last code register and be checked
        @(posedge bb_clk);
        #(PERIOD / 2);

        // Fail each code that was never checked out of reset
        for (int code = 0; code < CODES; code++)
            if (!code_checked[code]) begin
                failures++;
                $display("FAIL: code %0d was never checked", code);
            end

        $display("%0d checks over %0d clock edges", checks, edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
