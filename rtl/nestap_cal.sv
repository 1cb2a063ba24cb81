module nestap_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] code_in,
    input  logic       pol,
    input  logic       cmp,
    input  logic       cmp_p,
    output logic [5:0] dac_code,
    output logic [4:0] trim,
    output logic       cal,
    output logic       cal_n,
    output logic       cal_p,
    output logic       fb_open,
    output logic       cmp_clk,
    output logic       ref_cross,
    output logic       cal_done
);

    localparam logic [5:0] CAL_CODE = 6'd48;
    localparam logic [4:0] MID_SCALE = 5'b10000;

    // edges after reset release
    localparam logic [5:0] N_SEARCH_START = 6'd8;
    localparam logic [5:0] N_SEARCH_END = 6'd33;
    localparam logic [5:0] P_SEARCH_START = 6'd36;
    localparam logic [5:0] P_SEARCH_END = 6'd61;
    localparam logic [5:0] DONE_COUNT = 6'd62;

    localparam logic [2:0] INTEGRATE_START = 3'd2;
    localparam logic [2:0] DECIDE_PHASE = 3'd4;

    // codes whose target lies below the input pairs' hand-over
    localparam logic [5:0] P_PAIR_MAX_STRAIGHT = 6'd9;
    localparam logic [5:0] P_PAIR_MIN_CROSSED = 6'd20;

    logic [5:0] count;
    logic [2:0] phase;
    logic [2:0] bit_index;
    logic [4:0] trim_n;
    logic [4:0] trim_p;
    logic [4:0] trial;
    logic       crossed;

    // next state
    logic [5:0] count_next;
    logic [2:0] phase_next;
    logic       searching;
    logic       searching_next;
    logic       p_side_next;
    logic       decision;
    logic [4:0] trim_n_next;
    logic [4:0] trim_p_next;
    logic [2:0] bit_index_next;

    function automatic logic in_search(input logic [5:0] edges);
        in_search = (edges >= N_SEARCH_START && edges < N_SEARCH_END)
                 || (edges >= P_SEARCH_START && edges < P_SEARCH_END);
    endfunction

    always_comb begin
        count_next = count + 6'd1;
        searching = in_search(count);
        searching_next = in_search(count_next);
        p_side_next = count_next >= N_SEARCH_END;

        if (searching && searching_next && phase != DECIDE_PHASE)
            phase_next = phase + 3'd1;
        else
            phase_next = 3'd0;

        // the decision is taken on the edge that ends decide
        decision = cal_n ? cmp : cmp_p;
        trim_n_next = trim_n;
        trim_p_next = trim_p;
        bit_index_next = bit_index;
        if (cmp_clk) begin
            if (cal_n) begin
                if (decision)
                    trim_n_next[bit_index] = 1'b0;
                if (bit_index != 3'd0)
                    trim_n_next[bit_index - 3'd1] = 1'b1;
            end else begin
                if (decision)
                    trim_p_next[bit_index] = 1'b0;
                if (bit_index != 3'd0)
                    trim_p_next[bit_index - 3'd1] = 1'b1;
            end
            bit_index_next = (bit_index == 3'd0) ? 3'd4 : bit_index - 3'd1;
        end
    end

    // outputs are registered so that no decode glitch reaches the analog switches
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 6'd0;
            phase <= 3'd0;
            bit_index <= 3'd4;
            trim_n <= MID_SCALE;
            trim_p <= MID_SCALE;
            trial <= MID_SCALE;
            crossed <= 1'b0;
            cal <= 1'b1;
            cal_n <= 1'b1;
            cal_p <= 1'b0;
            fb_open <= 1'b0;
            cmp_clk <= 1'b0;
            cal_done <= 1'b0;
        end else if (!cal_done) begin
            count <= count_next;
            phase <= phase_next;
            bit_index <= bit_index_next;
            trim_n <= trim_n_next;
            trim_p <= trim_p_next;
            trial <= p_side_next ? trim_p_next : trim_n_next;
            crossed <= p_side_next;
            fb_open <= searching_next && (phase_next >= INTEGRATE_START);
            cmp_clk <= searching_next && (phase_next == DECIDE_PHASE);
            cal_n <= !p_side_next;
            cal_p <= p_side_next && (count_next != DONE_COUNT);
            cal <= (count_next != DONE_COUNT);
            cal_done <= (count_next == DONE_COUNT);
        end
    end

    // Once cal_done is high the clock may stop, so the trim choice and the crossbar follow
    // pol and code_in without a register.
    logic use_p;
    assign use_p = pol ? (code_in >= P_PAIR_MIN_CROSSED) : (code_in <= P_PAIR_MAX_STRAIGHT);

    assign trim = cal_done ? (use_p ? trim_p : trim_n) : trial;
    assign ref_cross = cal_done ? pol : crossed;
    assign dac_code = cal ? CAL_CODE : code_in;

endmodule
