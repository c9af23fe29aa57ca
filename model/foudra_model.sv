// Foudra real-number model

`timescale 1ns / 1ps

package foudra_model_pkg;

    localparam int ARRAY_UNITS = 31;
    localparam int TOP_CODE = 62;
    localparam int SEGMENTS = 9;

    // Split a code: main units first, then peaking units
    function automatic int main_units(input int code);
        int held = (code > TOP_CODE) ? TOP_CODE : code;
        return (held > ARRAY_UNITS) ? ARRAY_UNITS : held;
    endfunction

    function automatic int peak_units(input int code);
        int held = (code > TOP_CODE) ? TOP_CODE : code;
        return (held > ARRAY_UNITS) ? held - ARRAY_UNITS : 0;
    endfunction

    // Enables of an array holding the given units: two binary LSB
    // segments (1 and 2 units), then thermometer segments of 4 from en[2]
    function automatic logic [SEGMENTS-1:0] segment_enables(input int units);
        logic [SEGMENTS-1:0] enables;
        enables[0] = units % 2;
        enables[1] = (units / 2) % 2;
        for (int segment = 2; segment < SEGMENTS; segment++)
            enables[segment] = (units / 4) >= segment - 1;
        return enables;
    endfunction

    // Units of each segment
    function automatic int segment_units(input int segment);
        return (segment < 2) ? (1 << segment) : 4;
    endfunction

endpackage

// Two switched-capacitor arrays in series combining
//
// Each array side is a voltage source behind its switched capacitance. An enabled unit
// swings its bottom plate between vss and vdd, so its fundamental is 2 vdd / pi, and the
// side's Thevenin voltage is that times the enabled share of the side's admittance.
// The output network is the measured impedance matrix of the four top plates at the LO
// frequency, with the 50 ohm load inside it. The switching transient, which the linear
// part leaves out, is a complex factor per array code taken from static runs of the array
// testbench at a few codes and interpolated in between.
module foudra_model #(
    parameter PARAMETERS = "model.params"
) (
    input  logic [5:0] acw,
    output real        amplitude,
    output real        phase_deg,
    output logic       ready
);

    import foudra_model_pkg::*;

    localparam real PI = 3.14159265358979;
    localparam int PORTS = 4;
    localparam int MAX_BLOCKS = 16;

    // Characterisation at the corner
    real vdd;
    real network_re[0:PORTS][0:PORTS-1];
    real network_im[0:PORTS][0:PORTS-1];
    real high_re[0:1], high_im[0:1];
    real low_re[0:1], low_im[0:1];
    real stray_re[0:1], stray_im[0:1];
    real segment_re[0:1][0:SEGMENTS-1], segment_im[0:1][0:SEGMENTS-1];
    int  block_count;
    int  block_code[0:MAX_BLOCKS-1];
    real block_amplitude[0:MAX_BLOCKS-1], block_phase[0:MAX_BLOCKS-1];

    // Switching factors, magnitude and phase (rad), at the block codes of each array
    int  main_count, peak_count;
    int  main_units_at[0:MAX_BLOCKS-1], peak_units_at[0:MAX_BLOCKS-1];
    real main_gain[0:MAX_BLOCKS-1], main_turn[0:MAX_BLOCKS-1];
    real peak_gain[0:MAX_BLOCKS-1], peak_turn[0:MAX_BLOCKS-1];

    // Network solution
    real matrix_re[0:PORTS-1][0:PORTS-1], matrix_im[0:PORTS-1][0:PORTS-1];
    real drive_re[0:PORTS-1], drive_im[0:PORTS-1];
    real current_re[0:PORTS-1], current_im[0:PORTS-1];

    // Complex helpers
    function automatic real product_re(input real ar, ai, br, bi);
        return ar * br - ai * bi;
    endfunction

    function automatic real product_im(input real ar, ai, br, bi);
        return ar * bi + ai * br;
    endfunction

    function automatic real quotient_re(input real ar, ai, br, bi);
        return (ar * br + ai * bi) / (br * br + bi * bi);
    endfunction

    function automatic real quotient_im(input real ar, ai, br, bi);
        return (ai * br - ar * bi) / (br * br + bi * bi);
    endfunction

    // Read the characterisation
    task automatic read_parameters();
        int file, row, column, side, segment, code, count;
        string key;
        real first, second;
        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "foudra_model: cannot open %s", PARAMETERS);
        block_count = 0;
        vdd = 0.0;
        while ($fscanf(file, "%s", key) == 1) begin
            if (key == "vdd") begin
                count = $fscanf(file, "%f", vdd);
            end else if (key == "network") begin
                count = $fscanf(file, "%d %d %f %f", row, column, first, second);
                network_re[row][column] = first;
                network_im[row][column] = second;
            end else if (key == "high") begin
                count = $fscanf(file, "%d %f %f", side, first, second);
                high_re[side] = first;
                high_im[side] = second;
            end else if (key == "low") begin
                count = $fscanf(file, "%d %f %f", side, first, second);
                low_re[side] = first;
                low_im[side] = second;
            end else if (key == "stray") begin
                count = $fscanf(file, "%d %f %f", side, first, second);
                stray_re[side] = first;
                stray_im[side] = second;
            end else if (key == "segment") begin
                count = $fscanf(file, "%d %d %f %f", side, segment, first, second);
                segment_re[side][segment] = first;
                segment_im[side][segment] = second;
            end else if (key == "block") begin
                count = $fscanf(file, "%d %f %f", code, first, second);
                if (block_count == MAX_BLOCKS) $fatal(1, "foudra_model: too many block codes");
                block_code[block_count] = code;
                block_amplitude[block_count] = first;
                block_phase[block_count] = second * PI / 180.0;
                block_count++;
            end else begin
                $fatal(1, "foudra_model: unknown key %s in %0s", key, PARAMETERS);
            end
        end
        $fclose(file);
        if (vdd <= 0.0) $fatal(1, "foudra_model: no vdd in %s", PARAMETERS);
    endtask

    // Source of one array side holding the given units: the enabled share of the side's
    // switched admittance, which averages its PMOS and NMOS halves of the period, beside
    // the idle units' NMOS admittance and the top plate's stray admittance
    task automatic side_source(input int side, input int units,
                               output real voltage_re, voltage_im, impedance_re, impedance_im);
        logic [SEGMENTS-1:0] enables;
        real share_re, share_im, switched_re, switched_im, total_re, total_im;
        real average_re, average_im, fundamental;
        enables = segment_enables(units);
        share_re = 0.0;
        share_im = 0.0;
        for (int segment = 0; segment < SEGMENTS; segment++)
            if (enables[segment]) begin
                share_re += quotient_re(segment_re[side][segment], segment_im[side][segment],
                                        high_re[side], high_im[side]);
                share_im += quotient_im(segment_re[side][segment], segment_im[side][segment],
                                        high_re[side], high_im[side]);
            end

        // Average the halves as resistances in series
        average_re = 0.5 * (quotient_re(1.0, 0.0, high_re[side], high_im[side])
                            + quotient_re(1.0, 0.0, low_re[side], low_im[side]));
        average_im = 0.5 * (quotient_im(1.0, 0.0, high_re[side], high_im[side])
                            + quotient_im(1.0, 0.0, low_re[side], low_im[side]));
        switched_re = quotient_re(1.0, 0.0, average_re, average_im);
        switched_im = quotient_im(1.0, 0.0, average_re, average_im);

        // Enabled share switching, the rest held low
        total_re = product_re(share_re, share_im, switched_re, switched_im)
                   + product_re(1.0 - share_re, -share_im, low_re[side], low_im[side]) + stray_re[side];
        total_im = product_im(share_re, share_im, switched_re, switched_im)
                   + product_im(1.0 - share_re, -share_im, low_re[side], low_im[side]) + stray_im[side];
        impedance_re = quotient_re(1.0, 0.0, total_re, total_im);
        impedance_im = quotient_im(1.0, 0.0, total_re, total_im);

        fundamental = 2.0 * vdd / PI;
        voltage_re = fundamental * product_re(product_re(share_re, share_im, switched_re, switched_im),
                                              product_im(share_re, share_im, switched_re, switched_im),
                                              impedance_re, impedance_im);
        voltage_im = fundamental * product_im(product_re(share_re, share_im, switched_re, switched_im),
                                              product_im(share_re, share_im, switched_re, switched_im),
                                              impedance_re, impedance_im);
    endtask

    // Solve (network + sources) currents = drive, by elimination with row pivoting
    task automatic solve_currents();
        real a_re[0:PORTS-1][0:PORTS-1], a_im[0:PORTS-1][0:PORTS-1];
        real b_re[0:PORTS-1], b_im[0:PORTS-1];
        real scale_re, scale_im, swap, largest, size, sum_re, sum_im;
        int pivot;
        for (int row = 0; row < PORTS; row++) begin
            for (int column = 0; column < PORTS; column++) begin
                a_re[row][column] = matrix_re[row][column];
                a_im[row][column] = matrix_im[row][column];
            end
            b_re[row] = drive_re[row];
            b_im[row] = drive_im[row];
        end
        for (int column = 0; column < PORTS; column++) begin
            pivot = column;
            largest = 0.0;
            for (int row = column; row < PORTS; row++) begin
                size = a_re[row][column] ** 2 + a_im[row][column] ** 2;
                if (size > largest) begin
                    largest = size;
                    pivot = row;
                end
            end
            if (largest == 0.0) $fatal(1, "foudra_model: singular network matrix");
            for (int other = 0; other < PORTS; other++) begin
                swap = a_re[column][other]; a_re[column][other] = a_re[pivot][other]; a_re[pivot][other] = swap;
                swap = a_im[column][other]; a_im[column][other] = a_im[pivot][other]; a_im[pivot][other] = swap;
            end
            swap = b_re[column]; b_re[column] = b_re[pivot]; b_re[pivot] = swap;
            swap = b_im[column]; b_im[column] = b_im[pivot]; b_im[pivot] = swap;
            for (int row = column + 1; row < PORTS; row++) begin
                scale_re = quotient_re(a_re[row][column], a_im[row][column], a_re[column][column], a_im[column][column]);
                scale_im = quotient_im(a_re[row][column], a_im[row][column], a_re[column][column], a_im[column][column]);
                for (int other = column; other < PORTS; other++) begin
                    a_re[row][other] -= product_re(scale_re, scale_im, a_re[column][other], a_im[column][other]);
                    a_im[row][other] -= product_im(scale_re, scale_im, a_re[column][other], a_im[column][other]);
                end
                b_re[row] -= product_re(scale_re, scale_im, b_re[column], b_im[column]);
                b_im[row] -= product_im(scale_re, scale_im, b_re[column], b_im[column]);
            end
        end
        for (int row = PORTS - 1; row >= 0; row--) begin
            sum_re = b_re[row];
            sum_im = b_im[row];
            for (int other = row + 1; other < PORTS; other++) begin
                sum_re -= product_re(a_re[row][other], a_im[row][other], current_re[other], current_im[other]);
                sum_im -= product_im(a_re[row][other], a_im[row][other], current_re[other], current_im[other]);
            end
            current_re[row] = quotient_re(sum_re, sum_im, a_re[row][row], a_im[row][row]);
            current_im[row] = quotient_im(sum_re, sum_im, a_re[row][row], a_im[row][row]);
        end
    endtask

    // Output of each array alone at a code, with both arrays' source impedances in place.
    // Ports are main_p, main_m, peak_p, peak_m, and the m sides swing in antiphase.
    task automatic linear_outputs(input int code, output real main_re, main_im, peak_re, peak_im);
        real voltage_re[0:PORTS-1], voltage_im[0:PORTS-1];
        real impedance_re, impedance_im, source_re, source_im;
        int units;
        for (int port = 0; port < PORTS; port++) begin
            units = (port < 2) ? main_units(code) : peak_units(code);
            side_source(port % 2, units, source_re, source_im, impedance_re, impedance_im);
            voltage_re[port] = (port % 2 == 0) ? source_re : -source_re;
            voltage_im[port] = (port % 2 == 0) ? source_im : -source_im;
            for (int column = 0; column < PORTS; column++) begin
                matrix_re[port][column] = network_re[port][column] + ((port == column) ? impedance_re : 0.0);
                matrix_im[port][column] = network_im[port][column] + ((port == column) ? impedance_im : 0.0);
            end
        end

        for (int port = 0; port < PORTS; port++) begin
            drive_re[port] = (port < 2) ? voltage_re[port] : 0.0;
            drive_im[port] = (port < 2) ? voltage_im[port] : 0.0;
        end
        solve_currents();
        main_re = 0.0;
        main_im = 0.0;
        for (int port = 0; port < PORTS; port++) begin
            main_re += product_re(network_re[PORTS][port], network_im[PORTS][port], current_re[port], current_im[port]);
            main_im += product_im(network_re[PORTS][port], network_im[PORTS][port], current_re[port], current_im[port]);
        end

        for (int port = 0; port < PORTS; port++) begin
            drive_re[port] = (port < 2) ? 0.0 : voltage_re[port];
            drive_im[port] = (port < 2) ? 0.0 : voltage_im[port];
        end
        solve_currents();
        peak_re = 0.0;
        peak_im = 0.0;
        for (int port = 0; port < PORTS; port++) begin
            peak_re += product_re(network_re[PORTS][port], network_im[PORTS][port], current_re[port], current_im[port]);
            peak_im += product_im(network_re[PORTS][port], network_im[PORTS][port], current_re[port], current_im[port]);
        end
    endtask

    // Derive the switching factors: the main array's from the block codes up to 31, where
    // the peaking array is idle, then the peaking array's from the codes above, with the
    // main array's factor held at its full-code value
    task automatic derive_factors();
        real main_re, main_im, peak_re, peak_im, measured_re, measured_im;
        real full_re, full_im, rest_re, rest_im, factor_re, factor_im;
        bit have_full;
        main_count = 0;
        peak_count = 0;
        have_full = 0;
        for (int index = 0; index < block_count; index++) begin
            if (index > 0 && block_code[index] <= block_code[index - 1])
                $fatal(1, "foudra_model: block codes must rise");
            if (block_code[index] < 1 || block_code[index] > TOP_CODE)
                $fatal(1, "foudra_model: block code %0d out of range", block_code[index]);
        end
        for (int index = 0; index < block_count; index++) begin
            linear_outputs(block_code[index], main_re, main_im, peak_re, peak_im);
            measured_re = block_amplitude[index] * $cos(block_phase[index]);
            measured_im = block_amplitude[index] * $sin(block_phase[index]);
            if (block_code[index] <= ARRAY_UNITS) begin
                factor_re = quotient_re(measured_re, measured_im, main_re, main_im);
                factor_im = quotient_im(measured_re, measured_im, main_re, main_im);
                main_units_at[main_count] = block_code[index];
                main_gain[main_count] = $sqrt(factor_re ** 2 + factor_im ** 2);
                main_turn[main_count] = $atan2(factor_im, factor_re);
                if (main_count > 0)
                    main_turn[main_count] = unwrap(main_turn[main_count], main_turn[main_count - 1]);
                if (block_code[index] == ARRAY_UNITS) begin
                    full_re = factor_re;
                    full_im = factor_im;
                    have_full = 1;
                end
                main_count++;
            end else begin
                if (!have_full) $fatal(1, "foudra_model: the block codes need code %0d", ARRAY_UNITS);
                rest_re = measured_re - product_re(full_re, full_im, main_re, main_im);
                rest_im = measured_im - product_im(full_re, full_im, main_re, main_im);
                factor_re = quotient_re(rest_re, rest_im, peak_re, peak_im);
                factor_im = quotient_im(rest_re, rest_im, peak_re, peak_im);
                peak_units_at[peak_count] = block_code[index] - ARRAY_UNITS;
                peak_gain[peak_count] = $sqrt(factor_re ** 2 + factor_im ** 2);
                peak_turn[peak_count] = $atan2(factor_im, factor_re);
                if (peak_count > 0)
                    peak_turn[peak_count] = unwrap(peak_turn[peak_count], peak_turn[peak_count - 1]);
                peak_count++;
            end
        end
        if (main_count == 0 || peak_count == 0)
            $fatal(1, "foudra_model: the block codes need codes on both sides of %0d", ARRAY_UNITS);
    endtask

    function automatic real unwrap(input real angle, input real previous);
        real result = angle;
        while (result - previous > PI) result -= 2.0 * PI;
        while (result - previous < -PI) result += 2.0 * PI;
        return result;
    endfunction

    // Interpolate a factor in units, held flat outside the block codes
    task automatic factor_at(input int units, input bit peak, output real factor_re, factor_im);
        real gain, turn, weight;
        int count;
        count = peak ? peak_count : main_count;
        gain = peak ? peak_gain[0] : main_gain[0];
        turn = peak ? peak_turn[0] : main_turn[0];
        for (int index = 0; index < count; index++) begin
            if (units >= (peak ? peak_units_at[index] : main_units_at[index])) begin
                gain = peak ? peak_gain[index] : main_gain[index];
                turn = peak ? peak_turn[index] : main_turn[index];
                if (index + 1 < count && units < (peak ? peak_units_at[index + 1] : main_units_at[index + 1])) begin
                    weight = peak ? real'(units - peak_units_at[index]) / real'(peak_units_at[index + 1] - peak_units_at[index])
                                  : real'(units - main_units_at[index]) / real'(main_units_at[index + 1] - main_units_at[index]);
                    gain += weight * ((peak ? peak_gain[index + 1] : main_gain[index + 1]) - gain);
                    turn += weight * ((peak ? peak_turn[index + 1] : main_turn[index + 1]) - turn);
                end
            end
        end
        factor_re = gain * $cos(turn);
        factor_im = gain * $sin(turn);
    endtask

    // Output at a code: each array's linear output times its switching factor
    task automatic output_at(input int code, output real out_re, out_im);
        real main_re, main_im, peak_re, peak_im, main_factor_re, main_factor_im, peak_factor_re, peak_factor_im;
        linear_outputs(code, main_re, main_im, peak_re, peak_im);
        factor_at(main_units(code), 1'b0, main_factor_re, main_factor_im);
        factor_at(peak_units(code), 1'b1, peak_factor_re, peak_factor_im);
        out_re = product_re(main_factor_re, main_factor_im, main_re, main_im);
        out_im = product_im(main_factor_re, main_factor_im, main_re, main_im);
        if (peak_units(code) > 0) begin
            out_re += product_re(peak_factor_re, peak_factor_im, peak_re, peak_im);
            out_im += product_im(peak_factor_re, peak_factor_im, peak_re, peak_im);
        end
    endtask

    // Load the characterisation once, then follow the code
    initial begin
        ready = 1'b0;
        read_parameters();
        if (block_count > 0) begin
            derive_factors();
        end else begin
            main_count = 1;
            peak_count = 1;
            main_units_at[0] = 1;
            peak_units_at[0] = 1;
            main_gain[0] = 1.0;
            peak_gain[0] = 1.0;
            main_turn[0] = 0.0;
            peak_turn[0] = 0.0;
        end
        ready = 1'b1;
    end

    always @(acw or ready) begin
        real out_re, out_im;
        if (ready && acw != 6'd0) begin
            output_at(acw, out_re, out_im);
            amplitude = $sqrt(out_re ** 2 + out_im ** 2);
            phase_deg = $atan2(out_im, out_re) * 180.0 / PI;
        end else begin
            amplitude = 0.0;
            phase_deg = 0.0;
        end
    end

endmodule
