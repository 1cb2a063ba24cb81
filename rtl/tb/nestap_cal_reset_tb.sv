`timescale 1ns / 1ps

module nestap_cal_reset_tb;

    localparam time PERIOD = 1000ns;
    localparam int RUN_EDGES = 62;
    localparam int HELD_EDGES = 2;
    localparam logic [5:0] CAL_CODE = 6'd48;
    localparam int REPORTED = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] code_in = 6'd21;
    logic       pol = 1'b0;
    logic       cmp = 1'b0;
    logic       cmp_p = 1'b0;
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

    // comparator decisions, polarity and display code from a fixed pseudo-random sequence
    logic [15:0] lfsr = 16'hace1;
    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cmp <= lfsr[0];
        cmp_p <= lfsr[5];
        pol <= lfsr[9];
        code_in <= lfsr[15:10];
    end

    integer resets = 0;
    integer unknowns = 0;
    integer value_errors = 0;
    string where;

    function automatic integer unknown_bits(input logic [21:0] outputs);
        unknown_bits = 0;
        for (int index = 0; index < 22; index++)
            if ($isunknown(outputs[index]))
                unknown_bits = unknown_bits + 1;
    endfunction

    task automatic check_known(input string moment);
        integer count;
        count = unknown_bits({dac_code, trim, cal, cal_n, cal_p, fb_open, cmp_clk, ref_cross, cal_done});
        if (count != 0) begin
            if (unknowns < REPORTED)
                $display("UNKNOWN %s, %s: %0d output bits (dac_code %b trim %b cal %b cal_n %b cal_p %b fb_open %b cmp_clk %b ref_cross %b cal_done %b)",
                         where, moment, count, dac_code, trim, cal, cal_n, cal_p, fb_open, cmp_clk, ref_cross, cal_done);
            unknowns = unknowns + count;
        end
    endtask

    task automatic check_reset_values(input string moment);
        check_known(moment);
        if (trim !== 5'b10000 || cal !== 1'b1 || cal_n !== 1'b1 || cal_p !== 1'b0 || fb_open !== 1'b0
                || cmp_clk !== 1'b0 || ref_cross !== 1'b0 || cal_done !== 1'b0 || dac_code !== CAL_CODE) begin
            value_errors = value_errors + 1;
            if (value_errors <= REPORTED)
                $display("WRONG %s, %s: dac_code %0d trim %b cal %b cal_n %b cal_p %b fb_open %b cmp_clk %b ref_cross %b cal_done %b",
                         where, moment, dac_code, trim, cal, cal_n, cal_p, fb_open, cmp_clk, ref_cross, cal_done);
        end
    endtask

    task automatic assert_reset(input string moment);
        rst_n = 1'b0;
        resets = resets + 1;
        #1ns;
        check_reset_values(moment);
    endtask

    // release rst_n between two edges and run a whole calibration with every output known
    task automatic release_and_run(input time release_delay);
        @(posedge clk);
        #(release_delay);
        rst_n = 1'b1;
        #1ns;
        check_reset_values("after release");
        repeat (RUN_EDGES) begin
            @(posedge clk);
            #1ns;
            check_known("after an edge");
            @(negedge clk);
            check_known("mid-period");
        end
        if (cal_done !== 1'b1) begin
            value_errors = value_errors + 1;
            $display("WRONG %s: no cal_done after the run", where);
        end
    endtask

    // a fresh calibration, stopped at a delay after clock edges_run
    task automatic run_to(input integer edges_run, input time assert_delay);
        assert_reset("before the interrupted run");
        @(posedge clk);
        #300ns;
        rst_n = 1'b1;
        repeat (edges_run) @(posedge clk);
        #(assert_delay);
    endtask

    // from a fresh release, assert rst_n at a delay after clock edges_run, hold it over
    // held_edges edges, then release it and run again
    task automatic reset_at(input string name, input integer edges_run, input time assert_delay,
                            input integer held_edges, input time release_delay);
        where = name;
        assert_reset("before the run");
        release_and_run(300ns);

        // the run above ended after its last edge, so start a new calibration to interrupt
        run_to(edges_run, assert_delay);
        assert_reset("1 ns after assertion");
        repeat (held_edges) begin
            @(posedge clk);
            #1ns;
            check_reset_values("held over an edge");
        end
        release_and_run(release_delay);
    endtask

    // a pulse between two edges, released before the next one
    task automatic pulse_at(input string name, input integer edges_run, input time assert_delay, input time width);
        where = name;
        run_to(edges_run, assert_delay);
        assert_reset("1 ns into the pulse");
        #(width - 1ns);
        rst_n = 1'b1;
        #1ns;
        check_reset_values("after the pulse");
        repeat (RUN_EDGES) begin
            @(posedge clk);
            #1ns;
            check_known("after an edge");
        end
    endtask

    // clock edges counted from the release: wait after 0 to 7, the n-pair bits from edge 8 and the
    // p-pair bits from edge 36, each 2 track, 2 integrate and 1 decide, swap wait after 33 to 35,
    // hand-over after 61 and cal_done on 62
    initial begin
        @(posedge clk);
        #300ns;
        where = "power-on";
        assert_reset("1 ns after assertion");
        release_and_run(200ns);

        reset_at("wait", 4, 600ns, HELD_EDGES, 450ns);
        reset_at("n track of bit 4", 9, 250ns, 1, 700ns);
        reset_at("n integrate of bit 4", 11, 500ns, 1, 100ns);
        reset_at("n decide of bit 4", 12, 400ns, 1, 300ns);
        reset_at("n strobe edge of bit 4", 13, 1ns, 1, 500ns);
        reset_at("on an edge in n track of bit 3", 14, 0ns, 1, 900ns);
        reset_at("n integrate of bit 2", 20, 150ns, 1, 250ns);
        reset_at("n decide of bit 1", 27, 650ns, 1, 50ns);
        reset_at("n decide of bit 0", 32, 350ns, 1, 600ns);
        reset_at("swap wait after the last n decision", 33, 1ns, 1, 200ns);
        reset_at("swap wait", 34, 500ns, HELD_EDGES, 750ns);
        reset_at("end of the swap wait", 35, 950ns, 1, 350ns);
        reset_at("p track of bit 4", 36, 200ns, 1, 800ns);
        reset_at("p integrate of bit 3", 43, 700ns, 1, 150ns);
        reset_at("p decide of bit 2", 50, 450ns, 1, 650ns);
        reset_at("p strobe edge of bit 1", 56, 1ns, 1, 400ns);
        reset_at("p decide of bit 0", 60, 250ns, 1, 550ns);
        reset_at("hand-over", 61, 900ns, 1, 150ns);
        reset_at("just after cal_done", 62, 100ns, 1, 400ns);
        reset_at("long after cal_done", 66, 550ns, HELD_EDGES, 850ns);
        reset_at("released on the next edge", 45, 700ns, 0, 0ns);
        pulse_at("short pulse in n integrate of bit 3", 16, 300ns, 20ns);
        pulse_at("short pulse in the swap wait", 34, 600ns, 10ns);
        pulse_at("short pulse in p decide of bit 2", 50, 700ns, 5ns);

        $display("resets = %0d", resets);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_value_errors = %0d", value_errors);
        $finish;
    end

endmodule
