* calibration logic under co-simulation with the level shifters and both latches
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/level_up.spice
.include ../build/netlist/level_down.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/strongarm_p.spice
.include ../build/netlist/inv_hv.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/preamp_p.spice

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vvdd_half avdd_half 0 {vdd/2}
vvddd_half dvdd_half 0 {vddd/2}

* clock, reset, polarity and display code at dvdd levels, each through 1k with 5 ns edges
* pol is high and ignored during calibration. After cal_done, code 21 at pol low shows trim_n
* and then code 42 at pol high shows trim_p.
vclk clk 0 pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u)
vrst rst_n 0 pwl(0 0 2.51u 0 2.511u {vddd})
vpol pol_src 0 pwl(0 {vddd} 66u {vddd} 66.005u 0 71u 0 71.005u {vddd})
vcode_5 code5_src 0 pwl(0 0 71u 0 71.005u {vddd})
vcode_4 code4_src 0 pwl(0 0 66u 0 66.005u {vddd} 71u {vddd} 71.005u 0)
vcode_3 code3_src 0 pwl(0 0 71u 0 71.005u {vddd})
vcode_2 code2_src 0 pwl(0 {vddd} 71u {vddd} 71.005u 0)
vcode_1 code1_src 0 pwl(0 0 71u 0 71.005u {vddd})
vcode_0 code0_src 0 pwl(0 {vddd} 71u {vddd} 71.005u 0)
rpol pol_src pol 1k
rcode_5 code5_src code5 1k
rcode_4 code4_src code4 1k
rcode_3 code3_src code3 1k
rcode_2 code2_src code2 1k
rcode_1 code1_src code1 1k
rcode_0 code0_src code0 1k
cpol pol 0 20f
ccode_5 code5 0 20f
ccode_4 code4 0 20f
ccode_3 code3 0 20f
ccode_2 code2 0 20f
ccode_1 code1 0 20f
ccode_0 code0 0 20f
aclk_in [clk cmp_a cmp_p_a pol code5 code4 code3 code2 code1 code0 rst_n]
+ [d_clk d_cmp d_cmp_p d_pol d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_rst_n] to_digital
.model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2}

* calibration logic; the image is linked into the run folder before the transient
acal [d_clk d_cmp d_cmp_p d_pol d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_rst_n]
+ [d_cal_done d_cross d_cal_p d_cal_n d_cmp_clk d_fb_open d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] nestap_cal
.model nestap_cal d_cosim simulation="ivlng" sim_args=["nestap_cal.vvp"]

aout [d_cal_done d_cross d_cal_p d_cal_n d_cmp_clk d_fb_open d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0]
+ [cal_done cross cal_p cal_n cmp_clk fb_open cal trim4 trim3 trim2 trim1 trim0 dac5 dac4 dac3 dac2 dac1 dac0] to_dvdd
.model to_dvdd dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* level shifters into avdd, each output loaded by an hv inverter, the preamp enables by the preamps
xup_cmp_clk cmp_clk h_cmp_clk hb_cmp_clk dvdd avdd 0 level_up
xup_fb_open fb_open h_fb_open hb_fb_open dvdd avdd 0 level_up
xup_cal cal h_cal hb_cal dvdd avdd 0 level_up
xup_cal_n cal_n h_cal_n hb_cal_n dvdd avdd 0 level_up
xup_cal_p cal_p h_cal_p hb_cal_p dvdd avdd 0 level_up
xup_cross cross h_cross hb_cross dvdd avdd 0 level_up
xup_trim4 trim4 h_trim4 hb_trim4 dvdd avdd 0 level_up
xup_trim3 trim3 h_trim3 hb_trim3 dvdd avdd 0 level_up
xup_trim2 trim2 h_trim2 hb_trim2 dvdd avdd 0 level_up
xup_trim1 trim1 h_trim1 hb_trim1 dvdd avdd 0 level_up
xup_trim0 trim0 h_trim0 hb_trim0 dvdd avdd 0 level_up
xup_dac5 dac5 h_dac5 hb_dac5 dvdd avdd 0 level_up
xup_dac4 dac4 h_dac4 hb_dac4 dvdd avdd 0 level_up
xup_dac3 dac3 h_dac3 hb_dac3 dvdd avdd 0 level_up
xup_dac2 dac2 h_dac2 hb_dac2 dvdd avdd 0 level_up
xup_dac1 dac1 h_dac1 hb_dac1 dvdd avdd 0 level_up
xup_dac0 dac0 h_dac0 hb_dac0 dvdd avdd 0 level_up

xld_fb_open h_fb_open ld_fb_open avdd 0 inv_hv
xldb_fb_open hb_fb_open ldb_fb_open avdd 0 inv_hv
xld_cal h_cal ld_cal avdd 0 inv_hv
xldb_cal hb_cal ldb_cal avdd 0 inv_hv
xld_cross h_cross ld_cross avdd 0 inv_hv
xldb_cross hb_cross ldb_cross avdd 0 inv_hv
xld_trim4 h_trim4 ld_trim4 avdd 0 inv_hv
xldb_trim4 hb_trim4 ldb_trim4 avdd 0 inv_hv
xld_trim3 h_trim3 ld_trim3 avdd 0 inv_hv
xldb_trim3 hb_trim3 ldb_trim3 avdd 0 inv_hv
xld_trim2 h_trim2 ld_trim2 avdd 0 inv_hv
xldb_trim2 hb_trim2 ldb_trim2 avdd 0 inv_hv
xld_trim1 h_trim1 ld_trim1 avdd 0 inv_hv
xldb_trim1 hb_trim1 ldb_trim1 avdd 0 inv_hv
xld_trim0 h_trim0 ld_trim0 avdd 0 inv_hv
xldb_trim0 hb_trim0 ldb_trim0 avdd 0 inv_hv
xld_dac5 h_dac5 ld_dac5 avdd 0 inv_hv
xldb_dac5 hb_dac5 ldb_dac5 avdd 0 inv_hv
xld_dac4 h_dac4 ld_dac4 avdd 0 inv_hv
xldb_dac4 hb_dac4 ldb_dac4 avdd 0 inv_hv
xld_dac3 h_dac3 ld_dac3 avdd 0 inv_hv
xldb_dac3 hb_dac3 ldb_dac3 avdd 0 inv_hv
xld_dac2 h_dac2 ld_dac2 avdd 0 inv_hv
xldb_dac2 hb_dac2 ldb_dac2 avdd 0 inv_hv
xld_dac1 h_dac1 ld_dac1 avdd 0 inv_hv
xldb_dac1 hb_dac1 ldb_dac1 avdd 0 inv_hv
xld_dac0 h_dac0 ld_dac0 avdd 0 inv_hv
xldb_dac0 hb_dac0 ldb_dac0 avdd 0 inv_hv

* latches strobed by the shifted cmp_clk, the n latch on its true output and the p latch on its
* complement, each fed by its drawn preamp, which cal_n or cal_p enables through its shifter; the
* preamps share one drawn bias, as in the channel. Each preamp's inputs sit on the code-48 tap of
* its search with the pattern on its INP, 0.7 us ahead of every strobe and far beyond the
* comparator's own trip point: the n search's strobes at 14.5u to 34.5u make the decisions
* 1 0 1 1 0 (trim_n 01001), the p search's at 42.5u to 62.5u make 0 0 1 0 1 (trim_p 11010).
vtap tap 0 2.42
vtap_p tap_p 0 0.58
xbias avdd 0 ipre vbp vbn vbpc vbnc vref bias
cw_ipre ipre 0 20f
cw_cal_n h_cal_n 0 27f
cw_cal_nb hb_cal_n 0 27f
cw_cal_p h_cal_p 0 27f
cw_cal_pb hb_cal_p 0 27f

vpattern inp tap pwl(0 -5m 13.8u -5m 13.81u 5m 18.8u 5m 18.81u -5m 23.8u -5m 23.81u 5m
+ 33.8u 5m 33.81u -5m)
xpre inp tap pre_p pre_n h_cal_n hb_cal_n ipre avdd 0 preamp
xsa pre_p pre_n h_cmp_clk sa_q sa_qb avdd 0 strongarm
.ic v(sa_q)=0

vpattern_p inp_p tap_p pwl(0 -5m 51.8u -5m 51.81u 5m 56.8u 5m 56.81u -5m 61.8u -5m 61.81u 5m)
xpre_p inp_p tap_p pre_pp pre_pn h_cal_p hb_cal_p ipre avdd 0 preamp_p
xsa_p pre_pp pre_pn hb_cmp_clk sa_p_q sa_p_qb avdd 0 strongarm_p
.ic v(sa_p_q)=0

* decisions back into dvdd; qb gives a decision high when the input is above its reference
xdown sa_qb cmp_a dvdd 0 level_down
xdown_p sa_p_qb cmp_p_a dvdd 0 level_down
ccmp_load cmp_a 0 5f
ccmp_p_load cmp_p_a 0 5f

.control
set num_threads=1
* ngspice idles for ever when d_cosim cannot open its image, so stop here instead
shell test -f $ROOT/build/rtl/nestap_cal.vvp
if $shellstatus <> 0
  echo "error: Icarus image $ROOT/build/rtl/nestap_cal.vvp is missing; run make rtl"
  quit 1
end
shell ln -sf $ROOT/build/rtl/nestap_cal.vvp nestap_cal.vvp
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 numdgt=7
* xspice devices hold trtol at 1, ten times tighter than this run needs. The 20 ns step
* limit replaces the 1 ns one that the print step set by default
set xtrtol=7
echo "truncation: xtrtol $xtrtol from 0 s, step limit 20 ns"
tran 1n 76u 0 20n

let clk = v(clk)
let rst_n = v(rst_n)
let cal_done = v(cal_done)
let cmp_clk = v(cmp_clk)
let vdd = v(avdd)
let vddd = v(dvdd)
let strobe = v(h_cmp_clk)
let strobe_bar = v(hb_cmp_clk)
let latch_qb = v(sa_qb)
let cmp = v(cmp_a)
let cmp_p = v(cmp_p_a)
let pol = v(pol)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
let trim0 = v(h_trim0)
let trim1 = v(h_trim1)
let trim2 = v(h_trim2)
let trim3 = v(h_trim3)
let trim4 = v(h_trim4)
wrdata cosim.dat clk rst_n cal_done cmp_clk strobe strobe_bar latch_qb cmp cmp_p pol code0 code1 code2 code3
+ code4 code5 trim0 trim1 trim2 trim3 trim4 vdd vddd
.endc
.end
