`timescale 1ns / 1ps

module nestap_cal_tb;

    localparam time PERIOD = 1000ns;
    localparam int DONE_EDGE = 56;
    localparam int LAST_EDGE = 62;
    localparam logic [5:0] CAL_CODE = 6'd48;
    localparam int REPORTED = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       cmp = 1'bx;
    logic [5:0] dac_code;
    logic [4:0] trim;
    logic       cal;
    logic       fb_open;
    logic       cmp_clk;
    logic       cal_done;

    nestap_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // buffer and comparator
    integer offset_uv = 0;
    integer step_uv = 0;

    // twice the output offset in microvolts, so that the half step stays an integer
    function automatic integer offset_twice_uv(input logic [4:0] code, input logic half_step);
        integer code_value;
        code_value = code;
        offset_twice_uv = 2 * offset_uv + step_uv * (2 * code_value - 31) - (half_step ? step_uv : 0);
    endfunction

    // the latch holds its decision until the next strobe
    always @(posedge cmp_clk)
        cmp <= #20ns offset_twice_uv(trim, cal) > 0;

    integer checks = 0;
    integer failures = 0;
    integer vector = 0;

    task automatic check(input logic pass, input string what, input integer edge_count);
        checks = checks + 1;
        if (pass !== 1'b1) begin
            failures = failures + 1;
            if (failures <= REPORTED)
                $display("FAIL vector %0d (offset %0d uV, step %0d uV) clock %0d: %s",
                         vector, offset_uv, step_uv, edge_count, what);
        end
    endtask

    task automatic check_outputs(input integer edge_count);
        logic done;
        done = edge_count >= DONE_EDGE;
        check(cal_done === done, $sformatf("cal_done %b", cal_done), edge_count);
        check(cal === !done, $sformatf("cal %b", cal), edge_count);
        check(dac_code === (done ? code_in : CAL_CODE), $sformatf("dac_code %0d", dac_code), edge_count);
    endtask

    task automatic calibrate(input integer offset, input integer step, input logic [5:0] code,
                             input logic [4:0] expected, input time release_delay);
        logic [4:0] final_trim;
        time origin;
        offset_uv = offset;
        step_uv = step;
        code_in = code;
        cmp = 1'bx;

        rst_n = 1'b0;
        @(posedge clk);
        @(posedge clk);
        origin = $time;
        #(release_delay);
        rst_n = 1'b1;
        check_outputs(0);

        // sample 1 ns either side of every edge counted from the release
        for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
            #(origin + edge_count * PERIOD - 1ns - $time);
            check_outputs(edge_count - 1);
            #2ns;
            check_outputs(edge_count);
            if (edge_count == DONE_EDGE)
                final_trim = trim;

            // the display code must pass straight through once calibration is done
            if (edge_count == DONE_EDGE + 2) begin
                code_in = ~code;
                #1ns;
                check(dac_code === code_in, $sformatf("dac_code %0d after code_in moved", dac_code), edge_count);
            end
        end

        check(final_trim === expected, $sformatf("trim %b, expected %b", final_trim, expected), DONE_EDGE);
        check(trim === final_trim, $sformatf("trim %b moved after cal_done", trim), LAST_EDGE);
    endtask

    initial begin
        string path;
        string line;
        integer file;
        integer offset;
        integer step;
        integer code;
        integer expected;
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
            fields = $sscanf(line, "%d %d %d %d", offset, step, code, expected);
            if (fields != 4 || code < 0 || code > 63 || expected < 0 || expected > 31) begin
                $display("error: unparsed vector line %0d: %s", vector + 1, line);
                $finish;
            end
            vector = vector + 1;
            // release rst_n at a different point of the clock period for each vector
            calibrate(offset, step, code[5:0], expected[4:0], 50ns + (vector * 137 % 900) * 1ns);
        end
        $fclose(file);

        $display("vectors = %0d", vector);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
