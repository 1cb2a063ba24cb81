`timescale 1ns / 1ps

module nestap_cal_tb;

    localparam time PERIOD = 1000ns;
    localparam int N_SEARCH_START = 8;
    localparam int N_SEARCH_END = 33;
    localparam int P_SEARCH_START = 36;
    localparam int P_SEARCH_END = 61;
    localparam int DONE_EDGE = 62;
    localparam int LAST_EDGE = 66;
    localparam int SWEEP_EDGE = 64;
    localparam logic [5:0] CAL_CODE = 6'd48;
    localparam int REPORTED = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       pol = 1'b0;
    logic       cmp = 1'bx;
    logic       cmp_p = 1'bx;
    logic [5:0] dac_code;
    logic [4:0] trim;
    logic       cal;
    logic       cal_n;
    logic       cal_p;
    logic       fb_open;
    logic       cmp_clk;
    logic       ref_cross;
    logic       cal_done;

    nestap_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // buffer and comparators, one offset and trim step for each input pair
    integer offset_n_uv = 0;
    integer step_n_uv = 0;
    integer offset_p_uv = 0;
    integer step_p_uv = 0;

    // twice the trial voltage in microvolts, so that the half step stays an integer
    function automatic integer trial_twice_uv(input integer offset, input integer step,
                                              input logic [4:0] code, input logic half_step);
        integer code_value;
        code_value = code;
        trial_twice_uv = 2 * offset + step * (2 * code_value - 31) - (half_step ? step : 0);
    endfunction

    // One strobe reaches both latches. The latch whose preamp is off reads the opposite of
    // the live one, so that a search reading the wrong comparator runs away.
    always @(posedge cmp_clk) begin
        logic n_high;
        logic p_high;
        n_high = trial_twice_uv(offset_n_uv, step_n_uv, trim, cal) > 0;
        p_high = trial_twice_uv(offset_p_uv, step_p_uv, trim, cal) > 0;
        cmp <= #20ns cal_n ? n_high : !p_high;
        cmp_p <= #20ns cal_p ? p_high : !n_high;
    end

    // reference search
    logic [4:0] model_n;
    logic [4:0] model_p;

    function automatic logic [4:0] trial_step(input logic [4:0] code, input integer bit_index,
                                              input integer offset, input integer step);
        trial_step = code;
        if (trial_twice_uv(offset, step, code, 1'b1) > 0)
            trial_step[bit_index] = 1'b0;
        if (bit_index > 0)
            trial_step[bit_index - 1] = 1'b1;
    endfunction

    // the model registers as they stand after edge edge_count
    task automatic advance_model(input integer edge_count);
        integer decided;
        decided = edge_count - 1;
        if (edge_count == 0) begin
            model_n = 5'b10000;
            model_p = 5'b10000;
        end else if (decided >= N_SEARCH_START && decided < N_SEARCH_END && (decided - N_SEARCH_START) % 5 == 4) begin
            model_n = trial_step(model_n, 4 - (decided - N_SEARCH_START) / 5, offset_n_uv, step_n_uv);
        end else if (decided >= P_SEARCH_START && decided < P_SEARCH_END && (decided - P_SEARCH_START) % 5 == 4) begin
            model_p = trial_step(model_p, 4 - (decided - P_SEARCH_START) / 5, offset_p_uv, step_p_uv);
        end
    endtask

    function automatic logic p_pair_target(input logic polarity, input logic [5:0] code);
        p_pair_target = polarity ? code >= 20 : code <= 9;
    endfunction

    integer checks = 0;
    integer failures = 0;
    integer vector = 0;

    task automatic check(input logic pass, input string what, input integer edge_count);
        checks = checks + 1;
        if (pass !== 1'b1) begin
            failures = failures + 1;
            if (failures <= REPORTED)
                $display("FAIL vector %0d (n %0d uV step %0d uV, p %0d uV step %0d uV) clock %0d: %s",
                         vector, offset_n_uv, step_n_uv, offset_p_uv, step_p_uv, edge_count, what);
        end
    endtask

    // every output as it must stand after edge edge_count
    task automatic check_outputs(input integer edge_count);
        logic done;
        logic p_side;
        logic searching;
        integer phase;
        logic [4:0] expected_trim;

        done = edge_count >= DONE_EDGE;
        p_side = edge_count >= N_SEARCH_END;
        searching = 1'b0;
        phase = 0;
        if (edge_count >= N_SEARCH_START && edge_count < N_SEARCH_END) begin
            searching = 1'b1;
            phase = (edge_count - N_SEARCH_START) % 5;
        end
        if (edge_count >= P_SEARCH_START && edge_count < P_SEARCH_END) begin
            searching = 1'b1;
            phase = (edge_count - P_SEARCH_START) % 5;
        end
        if (done)
            expected_trim = p_pair_target(pol, code_in) ? model_p : model_n;
        else
            expected_trim = p_side ? model_p : model_n;

        check(cal_done === done, $sformatf("cal_done %b", cal_done), edge_count);
        check(cal === !done, $sformatf("cal %b", cal), edge_count);
        check(cal_n === !p_side, $sformatf("cal_n %b", cal_n), edge_count);
        check(cal_p === (p_side && !done), $sformatf("cal_p %b", cal_p), edge_count);
        check(ref_cross === (done ? pol : p_side), $sformatf("ref_cross %b (pol %b)", ref_cross, pol), edge_count);
        check(fb_open === (searching && phase >= 2), $sformatf("fb_open %b", fb_open), edge_count);
        check(cmp_clk === (searching && phase == 4), $sformatf("cmp_clk %b", cmp_clk), edge_count);
        check(dac_code === (done ? code_in : CAL_CODE), $sformatf("dac_code %0d", dac_code), edge_count);
        check(trim === expected_trim, $sformatf("trim %b, expected %b (pol %b code %0d)",
                                                trim, expected_trim, pol, code_in), edge_count);
    endtask

    integer stimulus_seed = 11;

    task automatic calibrate(input integer offset_n, input integer step_n, input integer offset_p,
                             input integer step_p, input logic [5:0] code,
                             input logic [4:0] expected_n, input logic [4:0] expected_p,
                             input time release_delay);
        time origin;
        offset_n_uv = offset_n;
        step_n_uv = step_n;
        offset_p_uv = offset_p;
        step_p_uv = step_p;
        code_in = code;
        pol = code[0];
        cmp = 1'bx;
        cmp_p = 1'bx;

        rst_n = 1'b0;
        @(posedge clk);
        @(posedge clk);
        origin = $time;
        #(release_delay);
        rst_n = 1'b1;
        advance_model(0);
        check_outputs(0);

        // sample 1 ns either side of every edge counted from the release
        for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
            #(origin + edge_count * PERIOD - 1ns - $time);
            check_outputs(edge_count - 1);
            #2ns;
            advance_model(edge_count);
            check_outputs(edge_count);

            // pol and the display code must not matter until calibration is done
            if (edge_count < DONE_EDGE - 1) begin
                #300ns;
                {pol, code_in} = $random(stimulus_seed);
                #1ns;
                check_outputs(edge_count);
            end
            if (edge_count == DONE_EDGE - 1) begin
                code_in = code;
                pol = code[1];
            end

            // every polarity and code once calibration is done
            if (edge_count == SWEEP_EDGE) begin
                for (int polarity = 0; polarity < 2; polarity++) begin
                    for (int value = 0; value < 64; value++) begin
                        pol = polarity[0];
                        code_in = value[5:0];
                        #1ns;
                        check(trim === (p_pair_target(pol, code_in) ? expected_p : expected_n),
                              $sformatf("trim %b at pol %b code %0d", trim, pol, code_in), edge_count);
                        check(ref_cross === pol, $sformatf("ref_cross %b at pol %b", ref_cross, pol), edge_count);
                        check(dac_code === code_in, $sformatf("dac_code %0d at code %0d", dac_code, code_in), edge_count);
                    end
                end
                code_in = ~code;
                pol = ~code[1];
                #1ns;
                check_outputs(edge_count);
            end
        end

        check(model_n === expected_n, $sformatf("model trim_n %b, expected %b", model_n, expected_n), DONE_EDGE);
        check(model_p === expected_p, $sformatf("model trim_p %b, expected %b", model_p, expected_p), DONE_EDGE);
    endtask

    initial begin
        string path;
        string line;
        integer file;
        integer offset_n;
        integer step_n;
        integer offset_p;
        integer step_p;
        integer code;
        integer expected_n;
        integer expected_p;
        integer fields;

        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error: no +vectors=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end

        while ($fgets(line, file) > 0) begin
            fields = $sscanf(line, "%d %d %d %d %d %d %d", offset_n, step_n, offset_p, step_p,
                             code, expected_n, expected_p);
            if (fields != 7 || code < 0 || code > 63 || expected_n < 0 || expected_n > 31
                    || expected_p < 0 || expected_p > 31) begin
                $display("error: unparsed vector line %0d: %s", vector + 1, line);
                $finish;
            end
            vector = vector + 1;
            // release rst_n at a different point of the clock period for each vector
            calibrate(offset_n, step_n, offset_p, step_p, code[5:0], expected_n[4:0], expected_p[4:0],
                      50ns + (vector * 137 % 900) * 1ns);
        end
        $fclose(file);

        $display("vectors = %0d", vector);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
