* level shifter delays with the loads they drive in the channel
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/level_up.spice
.include ../build/netlist/level_down.spice
.include ../build/netlist/inv_hv.spice
.include ../build/netlist/nand3_hv.spice
.include ../build/netlist/xor2_hv.spice
.include ../build/netlist/tgate.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/strongarm_p.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_rise=20n t_fall=220n t_stop=420n t_edge=1n

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* logic outputs at dvdd, each through 1k onto 20 fF of wire
vlogic logic 0 pwl(0 0 {t_rise} 0 {t_rise + t_edge} {vddd} {t_fall} {vddd} {t_fall + t_edge} 0)
rcode logic code 1k
rfb logic fb 1k
rstrobe logic strobe 1k
rdecision logic decision 1k
ccode code 0 20f
cfb fb 0 20f
cstrobe strobe 0 20f
cdecision decision 0 20f

* code bit 3: the row decoder's first address bit and the fold gates' common input, with the
* other inputs tied so that every loading gate switches
xup_code code da dab dvdd avdd 0 level_up
xrow_inv da row_an avdd 0 inv_hv
xrow_nand1 da avdd avdd row_y1 avdd 0 nand3_hv
xrow_nand3 da avdd avdd row_y3 avdd 0 nand3_hv
xrow_nand5 da avdd avdd row_y5 avdd 0 nand3_hv
xrow_nand7 da avdd avdd row_y7 avdd 0 nand3_hv
xfold0 0 da fold_x0 avdd 0 xor2_hv
xfold1 0 da fold_x1 avdd 0 xor2_hv
xfold2 0 da fold_x2 avdd 0 xor2_hv
cw_da da 0 20f

* feedback select: true and complement each on one gate of both feedback switches
xup_fb fb fba fbab dvdd avdd 0 level_up
vfb_node node 0 2.42
xfb_close node node fbab fba avdd 0 tgate
xfb_open node node fba fbab avdd 0 tgate
cw_fba fba 0 30f
cw_fbab fbab 0 30f

* strobe: the true output clocks the n latch and the complement the p latch, as in the channel;
* the latch inputs sit 10 mV apart at the preamps' enabled output levels at tt, behind the
* preamps' 200 kOhm loads
xup_strobe strobe strobe_h strobe_hb dvdd avdd 0 level_up
vlevel_n level_n 0 2.83
vlevel_np level_np 0 2.82
vlevel_p level_p 0 0.62
vlevel_pp level_pp 0 0.63
rlatch_n level_n latch_n 200k
rlatch_np level_np latch_np 200k
rlatch_p level_p latch_p 200k
rlatch_pp level_pp latch_pp 200k
xsa latch_n latch_np strobe_h sa_q sa_qb avdd 0 strongarm
xsa_p latch_p latch_pp strobe_hb sa_p_q sa_p_qb avdd 0 strongarm_p
cw_strobe_h strobe_h 0 30f
cw_strobe_hb strobe_hb 0 30f

* decision back into the logic: level_down from a level_up output, into a kit buffer on 20 fF
xup_decision decision dec_h dec_hb dvdd avdd 0 level_up
xdown dec_h cmp dvdd 0 level_down
cw_cmp cmp 0 20f
xlogic_in logic_out cmp dvdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu method=gear reltol=1e-4 numdgt=7
tran 0.02n 420n 0 0.2n
let vdd = v(avdd)
let vddd = v(dvdd)
let code = v(code)
let da = v(da)
let dab = v(dab)
let fb = v(fb)
let fba = v(fba)
let fbab = v(fbab)
let strobe = v(strobe)
let strobe_h = v(strobe_h)
let strobe_hb = v(strobe_hb)
let decision = v(decision)
let dec_h = v(dec_h)
let dec_hb = v(dec_hb)
let cmp = v(cmp)
wrdata shifters.dat code da dab fb fba fbab strobe strobe_h strobe_hb decision dec_h dec_hb cmp vdd vddd
.endc
.end
