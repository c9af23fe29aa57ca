// Foudra model code table

`timescale 1ns / 1ps

module foudra_model_table #(
    parameter PARAMETERS = "model.params",
    parameter TABLE = "model_table.txt"
);

    import foudra_model_pkg::*;

    logic [5:0] acw;
    real amplitude, phase_deg;
    logic ready;

    foudra_model #(.PARAMETERS(PARAMETERS)) model (
        .acw(acw), .amplitude(amplitude), .phase_deg(phase_deg), .ready(ready)
    );

    // Write the output at every code
    initial begin
        int file;
        acw = 6'd0;
        wait (ready);
        file = $fopen(TABLE, "w");
        if (file == 0) $fatal(1, "foudra_model_table: cannot write %s", TABLE);
        $fdisplay(file, "code amplitude_v phase_deg");
        for (int code = 0; code <= TOP_CODE; code++) begin
            acw = 6'(code);
            #1;
            $fdisplay(file, "%0d %.9e %.9e", code, amplitude, phase_deg);
        end
        $fclose(file);
        $finish;
    end

endmodule
