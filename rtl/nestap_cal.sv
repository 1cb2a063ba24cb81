module nestap_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] code_in,
    input  logic       cmp,
    output logic [5:0] dac_code,
    output logic [4:0] trim,
    output logic       cal,
    output logic       fb_open,
    output logic       cmp_clk,
    output logic       cal_done
);

    localparam logic [5:0] CAL_CODE = 6'd48;
    localparam logic [5:0] WAIT_END = 6'd10;
    localparam logic [5:0] SEARCH_END = 6'd55;
    localparam logic [5:0] DONE_COUNT = 6'd56;
    localparam logic [3:0] INTEGRATE_START = 4'd3;
    localparam logic [3:0] DECIDE_PHASE = 4'd8;

    // count holds the number of rising edges since reset release
    logic [5:0] count;
    logic [3:0] phase;
    logic [2:0] bit_index;

    logic [5:0] count_next;
    logic [3:0] phase_next;
    logic       search_next;

    always_comb begin
        count_next = count + 6'd1;
        search_next = (count_next >= WAIT_END) && (count_next < SEARCH_END);
        if (count < WAIT_END || phase == DECIDE_PHASE)
            phase_next = 4'd0;
        else
            phase_next = phase + 4'd1;
    end

    // outputs are registered so that no decode glitch reaches the analog switches
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 6'd0;
            phase <= 4'd0;
            bit_index <= 3'd4;
            trim <= 5'b10000;
            cal <= 1'b1;
            fb_open <= 1'b0;
            cmp_clk <= 1'b0;
            cal_done <= 1'b0;
        end else if (!cal_done) begin
            count <= count_next;
            phase <= phase_next;
            fb_open <= search_next && (phase_next >= INTEGRATE_START);
            cmp_clk <= search_next && (phase_next == DECIDE_PHASE);
            cal_done <= (count_next == DONE_COUNT);
            cal <= (count_next != DONE_COUNT);

            // decision taken on the edge that ends decide
            if (cmp_clk) begin
                if (cmp)
                    trim[bit_index] <= 1'b0;
                if (bit_index != 3'd0) begin
                    trim[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

    assign dac_code = cal ? CAL_CODE : code_in;

endmodule
