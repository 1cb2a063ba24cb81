nestap channel: DVDD first, AVDD over 1 ms, calibration from AVDD valid
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.param avdd_start=20u avdd_ramp=1m
* reset released where AVDD crosses 3.0 V, the bottom of its range
.param reset_time={avdd_start + avdd_ramp * 3.0 / vdd}

* cells and levels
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
.include ../build/netlist/refswap.spice
.include ../build/netlist/preamp_p.spice
.include ../build/netlist/strongarm_p.spice
.include ../spice/decoder3to8.sp
.include ../spice/tap_array.sp
.include ../spice/dac.sp
.include ../spice/channel.sp
.include ../spice/logic.sp

* DVDD over 10 us, then AVDD over avdd_ramp
vdvdd dvdd 0 pwl(0 0 10u {vddd})
vavdd avdd 0 pwl(0 0 {avdd_start} 0 {avdd_start + avdd_ramp} {vdd})

* references rise with AVDD until they reach 2.7 V and 0.3 V, so both have settled before reset ends
vrefh refh_src 0 pwl(0 0 {avdd_start} 0 {avdd_start + avdd_ramp * 2.7 / vdd} 2.7)
rrefh refh_src vrefh 50
vrefl refl_src 0 pwl(0 0 {avdd_start} 0 {avdd_start + avdd_ramp * 0.3 / vdd} 0.3)
rrefl refl_src vrefl 50

vrst rst_src 0 pwl(0 0 {reset_time} 0 {reset_time + 5n} {vddd})
rrst rst_src rst_n 1k

* 1 MHz clock with 5 ns edges through 100 ohm, running from the start
vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
rclk clk_src clk 100
cclk clk 0 50f

* display code 48 throughout; POL rises 6 us after calibration ends
vpol pol_src 0 pwl(0 0 {reset_time + 68u} 0 {reset_time + 68.005u} {vddd})
rpol pol_src pol 1k
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 {vddd}
vd5 d5 0 {vddd}

xlogic clk rst_n d0 d1 d2 d3 d4 d5 pol cmp cmp_p code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 trim4 cal cal_n cal_p fb_open cmp_clk cross cal_done nestap_logic
xch code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 cal cal_n cal_p fb_open cmp_clk cross
+ cmp cmp_p vrefh vrefl out avdd dvdd 0 channel

* panel column
cpanel out 0 30p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice idles for ever when d_cosim cannot open its image, so stop here instead
shell test -f $ROOT/build/rtl/nestap_cal.vvp
if $shellstatus <> 0
  echo "error: Icarus image $ROOT/build/rtl/nestap_cal.vvp is missing; run make rtl"
  quit 1
end
shell ln -sf $ROOT/build/rtl/nestap_cal.vvp nestap_cal.vvp
* 1 TOhm from every node to ground lets the supply ramp converge at every sample
option method=gear reltol=1e-4 numdgt=7 rshunt=1e12
save v(out) v(xch.vp) v(clk) v(rst_n) v(cal_done) v(avdd) v(dvdd) v(xch.fba) v(xch.crossa) v(pol)
+ v(xch.ta0) v(xch.ta1) v(xch.ta2) v(xch.ta3) v(xch.ta4)
* xspice devices hold trtol at 1, ten times tighter than this run needs
set xtrtol=7
echo "truncation: xtrtol $xtrtol from 0 s"
* the stop time covers AVDD valid plus 80 clocks at 3.0 V, the latest of the corners
tran 10n 1.11m 0 100n
let vdd = v(avdd)
let vddd = v(dvdd)
let out = v(out)
let vp = v(xch.vp)
let clk = v(clk)
let rst_n = v(rst_n)
let cal_done = v(cal_done)
let fb_open = v(xch.fba)
let cross = v(xch.crossa)
let pol = v(pol)
let trim0 = v(xch.ta0)
let trim1 = v(xch.ta1)
let trim2 = v(xch.ta2)
let trim3 = v(xch.ta3)
let trim4 = v(xch.ta4)
wrdata supply_order.dat out vp clk rst_n cal_done fb_open cross pol trim0 trim1 trim2 trim3 trim4 vdd vddd
.endc
.end
