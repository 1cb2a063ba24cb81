nestap channel: power-up calibration, then a code sequence into 30 pF
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.temp 27

.include ../build/netlist/inv_hv.spice
.include ../build/netlist/tgate.spice
.include ../build/netlist/nand3_hv.spice
.include ../build/netlist/xor2_hv.spice
.include ../build/netlist/rstring.spice
.include ../build/netlist/level_up.spice
.include ../build/netlist/level_down.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/trimdac.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/strongarm.spice
.include ../spice/decoder3to8.sp
.include ../spice/tap_array.sp
.include ../spice/dac.sp
.include ../spice/channel.sp
.include ../spice/logic.sp

* supplies ramp over 10 us, reset released at the ramp's end
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {vddd})
vrst rst_src 0 pwl(0 0 10u 0 10.005u {vddd})
rrst rst_src rst_n 1k

* references, each through 50 ohm
vrefh refh_src 0 pwl(0 0 10u 2.7)
rrefh refh_src vrefh 50
vrefl refl_src 0 pwl(0 0 10u 0.3)
rrefl refl_src vrefl 50

* 1 MHz clock with 5 ns edges through 100 ohm
vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
rclk clk_src clk 100
cclk clk 0 50f

* display code: 0 from the start, then 63 48 1 62 20 every 10 us after calibration ends at 66 us
vd0 d0_src 0 pwl(0 0 76u 0 76.005u {vddd} 86u {vddd} 86.005u 0 96u 0 96.005u {vddd} 106u {vddd} 106.005u 0)
vd1 d1_src 0 pwl(0 0 76u 0 76.005u {vddd} 86u {vddd} 86.005u 0 106u 0 106.005u {vddd} 116u {vddd} 116.005u 0)
vd2 d2_src 0 pwl(0 0 76u 0 76.005u {vddd} 86u {vddd} 86.005u 0 106u 0 106.005u {vddd})
vd3 d3_src 0 pwl(0 0 76u 0 76.005u {vddd} 86u {vddd} 86.005u 0 106u 0 106.005u {vddd} 116u {vddd} 116.005u 0)
vd4 d4_src 0 pwl(0 0 76u 0 76.005u {vddd} 96u {vddd} 96.005u 0 106u 0 106.005u {vddd})
vd5 d5_src 0 pwl(0 0 76u 0 76.005u {vddd} 96u {vddd} 96.005u 0 106u 0 106.005u {vddd} 116u {vddd} 116.005u 0)
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k

xlogic clk rst_n d0 d1 d2 d3 d4 d5 cmp code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 trim4 cal fb_open cmp_clk cal_done nestap_logic
xch code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 cal fb_open cmp_clk cmp
+ vrefh vrefl out avdd dvdd 0 channel

* panel column
cpanel out 0 30p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell ln -sf `printenv ROOT || echo ../../..`/build/rtl/nestap_cal.vvp nestap_cal.vvp
option method=gear reltol=1e-4 numdgt=7
save v(out) v(cal_done) v(avdd) v(dvdd) v(xch.da0) v(xch.da1) v(xch.da2) v(xch.da3) v(xch.da4) v(xch.da5)
tran 10n 126u 0 50n
let vdd = v(avdd)
let vddd = v(dvdd)
let out = v(out)
let cal_done = v(cal_done)
let code0 = v(xch.da0)
let code1 = v(xch.da1)
let code2 = v(xch.da2)
let code3 = v(xch.da3)
let code4 = v(xch.da4)
let code5 = v(xch.da5)
wrdata function.dat out cal_done vdd vddd code0 code1 code2 code3 code4 code5
.endc
.end
