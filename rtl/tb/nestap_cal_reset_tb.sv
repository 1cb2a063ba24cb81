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
    logic       cmp = 1'b0;
    logic [5:0] dac_code;
    logic [4:0] trim;
    logic       cal;
    logic       fb_open;
    logic       cmp_clk;
    logic       cal_done;

    nestap_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // comparator decisions from a fixed pseudo-random sequence
    logic [7:0] lfsr = 8'h5a;
    always @(negedge clk) begin
        lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        cmp <= lfsr[0];
    end

    integer resets = 0;
    integer unknowns = 0;
    integer value_errors = 0;
    string where;

    function automatic integer unknown_bits(input logic [18:0] outputs);
        unknown_bits = 0;
        for (int index = 0; index < 19; index++)
            if ($isunknown(outputs[index]))
                unknown_bits = unknown_bits + 1;
    endfunction

    task automatic check_known(input string moment);
        integer count;
        count = unknown_bits({dac_code, trim, cal, fb_open, cmp_clk, cal_done});
        if (count != 0) begin
            if (unknowns < REPORTED)
                $display("UNKNOWN %s, %s: %0d output bits (dac_code %b trim %b cal %b fb_open %b cmp_clk %b cal_done %b)",
                         where, moment, count, dac_code, trim, cal, fb_open, cmp_clk, cal_done);
            unknowns = unknowns + count;
        end
    endtask

    task automatic check_reset_values(input string moment);
        check_known(moment);
        if (trim !== 5'b10000 || cal !== 1'b1 || fb_open !== 1'b0 || cmp_clk !== 1'b0
                || cal_done !== 1'b0 || dac_code !== CAL_CODE) begin
            value_errors = value_errors + 1;
            if (value_errors <= REPORTED)
                $display("WRONG %s, %s: dac_code %0d trim %b cal %b fb_open %b cmp_clk %b cal_done %b",
                         where, moment, dac_code, trim, cal, fb_open, cmp_clk, cal_done);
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

    // clock edges counted from the release: wait 1 to 9, then 9 edges a bit from edge 10
    // (bit 4: track after 10 to 12, integrate after 13 to 17, decide after 18), cal_done on 56
    initial begin
        @(posedge clk);
        #300ns;
        where = "power-on";
        assert_reset("1 ns after assertion");
        release_and_run(200ns);

        reset_at("wait", 4, 600ns, HELD_EDGES, 450ns);
        reset_at("track of bit 4", 11, 250ns, 1, 700ns);
        reset_at("integrate of bit 4", 15, 500ns, 1, 100ns);
        reset_at("decide of bit 4", 18, 400ns, 1, 300ns);
        reset_at("strobe edge of bit 4", 19, 1ns, 1, 500ns);
        reset_at("on an edge in track of bit 3", 20, 0ns, 1, 900ns);
        reset_at("integrate of bit 2", 32, 150ns, 1, 250ns);
        reset_at("decide of bit 1", 45, 650ns, 1, 50ns);
        reset_at("decide of bit 0", 54, 350ns, 1, 600ns);
        reset_at("hand-over", 55, 900ns, 1, 150ns);
        reset_at("just after cal_done", 56, 100ns, 1, 400ns);
        reset_at("long after cal_done", 61, 550ns, HELD_EDGES, 850ns);
        reset_at("released on the next edge", 27, 700ns, 0, 0ns);
        pulse_at("short pulse in integrate of bit 3", 24, 300ns, 20ns);
        pulse_at("short pulse in decide of bit 2", 36, 700ns, 5ns);

        $display("resets = %0d", resets);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_value_errors = %0d", value_errors);
        $finish;
    end

endmodule
