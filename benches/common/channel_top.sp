* cells and levels
.include ../../build/netlist/inv_hv.spice
.include ../../build/netlist/tgate.spice
.include ../../build/netlist/nand3_hv.spice
.include ../../build/netlist/xor2_hv.spice
.include ../../build/netlist/rstring.spice
.include ../../build/netlist/level_up.spice
.include ../../build/netlist/level_down.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/buffer.spice
.include ../../build/netlist/trimdac.spice
.include ../../build/netlist/preamp.spice
.include ../../build/netlist/strongarm.spice
.include ../../build/netlist/refswap.spice
.include ../../build/netlist/preamp_p.spice
.include ../../build/netlist/strongarm_p.spice
.include ../../spice/decoder3to8.sp
.include ../../spice/tap_array.sp
.include ../../spice/dac.sp
.include ../../spice/channel.sp
.include ../../spice/logic.sp

* supplies ramp over 10 us
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {vddd})

* references, each through 50 ohm, ramping from ref_start for 10 us
vrefh refh_src 0 pwl(0 0 {ref_start} 0 {ref_start + 10u} 2.7)
rrefh refh_src vrefh 50
vrefl refl_src 0 pwl(0 0 {ref_start} 0 {ref_start + 10u} 0.3)
rrefl refl_src vrefl 50

* reset released at reset_time
vrst rst_src 0 pwl(0 0 {reset_time} 0 {reset_time + 5n} {vddd})
rrst rst_src rst_n 1k

* 1 MHz clock with 5 ns edges through 100 ohm
vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
rclk clk_src clk 100
cclk clk 0 50f

xlogic clk rst_n d0 d1 d2 d3 d4 d5 pol cmp cmp_p code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 trim4 cal cal_n cal_p fb_open cmp_clk cross cal_done nestap_logic
xch code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 cal cal_n cal_p fb_open cmp_clk cross
+ cmp cmp_p vrefh vrefl out avdd dvdd 0 channel

* panel column
cpanel out 0 30p
