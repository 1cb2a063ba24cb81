`timescale 1ns / 1ps

// d_cosim vector order, msb first as listed on the ngspice instance line:
//   digital_in  = {clk, cmp, cmp_p, pol, code_in[5:0], rst_n}
//   digital_out = {cal_done, ref_cross, cal_p, cal_n, cmp_clk, fb_open, cal, trim[4:0], dac_code[5:0]}
module nestap_cal_cosim (
    input  wire [10:0] digital_in,
    output wire [17:0] digital_out
);

    nestap_cal core (
        .clk      (digital_in[10]),
        .cmp      (digital_in[9]),
        .cmp_p    (digital_in[8]),
        .pol      (digital_in[7]),
        .code_in  (digital_in[6:1]),
        .rst_n    (digital_in[0]),
        .dac_code (digital_out[5:0]),
        .trim     (digital_out[10:6]),
        .cal      (digital_out[11]),
        .fb_open  (digital_out[12]),
        .cmp_clk  (digital_out[13]),
        .cal_n    (digital_out[14]),
        .cal_p    (digital_out[15]),
        .ref_cross(digital_out[16]),
        .cal_done (digital_out[17])
    );

endmodule
