* comparator trip points with the drawn bias, switches and both comparators, straight and crossed
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/bias.spice
.include ../build/netlist/tgate.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/preamp_p.spice
.include ../build/netlist/strongarm_p.spice
.include ../build/netlist/level_up.spice
.include ../build/netlist/level_down.spice

* string thevenin resistance at code 48
.param rstring=6.2k
.param vtap=2.42

* the same tap with the references crossed
.param vtap_p=0.58

* The bias takes about 1.5 us to start when the operating point leaves it
* off (tt and ss_cold), so the strobe comes at 4 us.
.param t_en=1u t_clk=4u t_edge=1n

vavdd avdd 0 {vdd}
vtap tap 0 {vtap}

* enable and strobe from the logic at dvdd, 1 ns edges
vdvdd dvdd 0 {vddd}
ven en_logic 0 pwl(0 0 {t_en} 0 {t_en + t_edge} {vddd})
vclk clk_logic 0 pwl(0 0 {t_clk} 0 {t_clk + t_edge} {vddd})

* input difference for each copy, set by the control block
vdiff_real diff_real 0 0
vdiff_stiff diff_stiff 0 0
vdiff_p_real diff_p_real 0 0
vdiff_p_stiff diff_p_stiff 0 0
vtap_p tap_p 0 {vtap_p}

* Each preamp has its own enable shifter, as cal_n and cal_p do in the channel, and each pair
* of n and p copies shares one strobe shifter, whose complement clocks the p latch. Every
* shifter input comes through 1k onto 20 fF, and every shifted line carries 30 fF of wire.
ren_real en_logic en_in_real 1k
ren_stiff en_logic en_in_stiff 1k
ren_p_real en_logic en_in_p_real 1k
ren_p_stiff en_logic en_in_p_stiff 1k
rclk_real clk_logic clk_in_real 1k
rclk_stiff clk_logic clk_in_stiff 1k
cen_in_real en_in_real 0 20f
cen_in_stiff en_in_stiff 0 20f
cen_in_p_real en_in_p_real 0 20f
cen_in_p_stiff en_in_p_stiff 0 20f
cclk_in_real clk_in_real 0 20f
cclk_in_stiff clk_in_stiff 0 20f
xup_en_real en_in_real en_real enb_real dvdd avdd 0 level_up
xup_en_stiff en_in_stiff en_stiff enb_stiff dvdd avdd 0 level_up
xup_en_p_real en_in_p_real en_p_real enb_p_real dvdd avdd 0 level_up
xup_en_p_stiff en_in_p_stiff en_p_stiff enb_p_stiff dvdd avdd 0 level_up
xup_clk_real clk_in_real clk_real clkb_p_real dvdd avdd 0 level_up
xup_clk_stiff clk_in_stiff clk_stiff clkb_p_stiff dvdd avdd 0 level_up
cw_en_real en_real 0 30f
cw_enb_real enb_real 0 30f
cw_en_stiff en_stiff 0 30f
cw_enb_stiff enb_stiff 0 30f
cw_en_p_real en_p_real 0 30f
cw_enb_p_real enb_p_real 0 30f
cw_en_p_stiff en_p_stiff 0 30f
cw_enb_p_stiff enb_p_stiff 0 30f
cw_clk_real clk_real 0 30f
cw_clkb_p_real clkb_p_real 0 30f
cw_clk_stiff clk_stiff 0 30f
cw_clkb_p_stiff clkb_p_stiff 0 30f

* each latch loaded as in the channel: qb into a level_down and its 18 fF of wire, q open

* real networks: string resistance, two tgates and the vp load; out on 30 pF
xrstring tap vp_a 0 rppd w=1e-6 l={(rstring - 70) * 1.006e-6 / 260} m=1 b=0
xtg1 vp_a vp_b avdd 0 avdd 0 tgate
xtg2 vp_b vp avdd 0 avdd 0 tgate
xcvp vp 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
bout out_src 0 v=v(tap) + v(diff_real)
rout out_src out 10k
cout out 0 30p
xbias_real avdd 0 ib_real vbp_real vbn_real vbpc_real vbnc_real vref_real bias
xpa_real out vp pa_p pa_n en_real enb_real ib_real avdd 0 preamp
xsa_real pa_p pa_n clk_real q_real qb_real avdd 0 strongarm
xdown_qb_real qb_real down_qb_real dvdd 0 level_down
cw_down_qb_real down_qb_real 0 18f
.ic v(q_real)=0 v(out)={vtap}

* stiff copy with its own bias
bout_stiff out_stiff 0 v=v(tap) + v(diff_stiff)
xbias_stiff avdd 0 ib_stiff vbp_stiff vbn_stiff vbpc_stiff vbnc_stiff vref_stiff bias
xpa_stiff out_stiff tap sp_p sp_n en_stiff enb_stiff ib_stiff avdd 0 preamp
xsa_stiff sp_p sp_n clk_stiff q_stiff qb_stiff avdd 0 strongarm
xdown_qb_stiff qb_stiff down_qb_stiff dvdd 0 level_down
cw_down_qb_stiff down_qb_stiff 0 18f
.ic v(q_stiff)=0

* p comparator, real networks at the crossed tap, with its own bias
xrstring_p tap_p vp_p_a 0 rppd w=1e-6 l={(rstring - 70) * 1.006e-6 / 260} m=1 b=0
xtg1_p vp_p_a vp_p_b avdd 0 avdd 0 tgate
xtg2_p vp_p_b vp_p avdd 0 avdd 0 tgate
xcvp_p vp_p 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
bout_p out_p_src 0 v=v(tap_p) + v(diff_p_real)
rout_p out_p_src out_p 10k
cout_p out_p 0 30p
xbias_p_real avdd 0 ib_p_real vbp_p_real vbn_p_real vbpc_p_real vbnc_p_real vref_p_real bias
xpa_p_real out_p vp_p pp_p pp_n en_p_real enb_p_real ib_p_real avdd 0 preamp_p
xsa_p_real pp_p pp_n clkb_p_real q_p_real qb_p_real avdd 0 strongarm_p
xdown_qb_p_real qb_p_real down_qb_p_real dvdd 0 level_down
cw_down_qb_p_real down_qb_p_real 0 18f
.ic v(q_p_real)=0 v(out_p)={vtap_p}

* p comparator, stiff copy with its own bias
bout_p_stiff out_p_stiff 0 v=v(tap_p) + v(diff_p_stiff)
xbias_p_stiff avdd 0 ib_p_stiff vbp_p_stiff vbn_p_stiff vbpc_p_stiff vbnc_p_stiff vref_p_stiff bias
xpa_p_stiff out_p_stiff tap_p sq_p sq_n en_p_stiff enb_p_stiff ib_p_stiff avdd 0 preamp_p
xsa_p_stiff sq_p sq_n clkb_p_stiff q_p_stiff qb_p_stiff avdd 0 strongarm_p
xdown_qb_p_stiff qb_p_stiff down_qb_p_stiff dvdd 0 level_down
cw_down_qb_p_stiff down_qb_p_stiff 0 18f
.ic v(q_p_stiff)=0

.control
set num_threads=1
* the default solver: on the lean extraction klu gave the same trip points in 30 percent more time
option method=gear reltol=1e-4
save v(vp) v(vp_p) v(avdd) v(q_real) v(q_stiff) v(q_p_real) v(q_p_stiff)

* bisection on all four copies, 14 steps from +-20 mV; each step is one row of comparator.dat
echo "diff_real decision_real diff_stiff decision_stiff dip diff_p_real decision_p_real diff_p_stiff decision_p_stiff dip_p" > comparator.dat
set low_real = -0.02
set high_real = 0.02
set low_stiff = -0.02
set high_stiff = 0.02
set low_p_real = -0.02
set high_p_real = 0.02
set low_p_stiff = -0.02
set high_p_stiff = 0.02
repeat 14
  let mid = ($low_real + $high_real) / 2
  set mid_real = "$&mid"
  let mid = ($low_stiff + $high_stiff) / 2
  set mid_stiff = "$&mid"
  let mid = ($low_p_real + $high_p_real) / 2
  set mid_p_real = "$&mid"
  let mid = ($low_p_stiff + $high_p_stiff) / 2
  set mid_p_stiff = "$&mid"
  alter vdiff_real dc = $mid_real
  alter vdiff_stiff dc = $mid_stiff
  alter vdiff_p_real dc = $mid_p_real
  alter vdiff_p_stiff dc = $mid_p_stiff
  tran 1n 4.5u 0 50n
  meas tran vp_before find v(vp) at=3.99u
  meas tran vp_low min v(vp) from=4u to=4.5u
  meas tran vp_p_before find v(vp_p) at=3.99u
  meas tran vp_p_low min v(vp_p) from=4u to=4.5u
  meas tran vp_p_high max v(vp_p) from=4u to=4.5u
  meas tran q_real_end find v(q_real) at=4.5u
  meas tran q_stiff_end find v(q_stiff) at=4.5u
  meas tran q_p_real_end find v(q_p_real) at=4.5u
  meas tran q_p_stiff_end find v(q_p_stiff) at=4.5u
  meas tran supply find v(avdd) at=4.5u
  let dip = vp_before - vp_low
  let rise_p = vp_p_high - vp_p_before
  let fall_p = vp_p_before - vp_p_low
  let dip_p = (rise_p + fall_p + abs(rise_p - fall_p)) / 2
  let decision_real = q_real_end gt supply / 2
  let decision_stiff = q_stiff_end gt supply / 2
  let decision_p_real = q_p_real_end gt supply / 2
  let decision_p_stiff = q_p_stiff_end gt supply / 2
  echo "$mid_real $&decision_real $mid_stiff $&decision_stiff $&dip $mid_p_real $&decision_p_real $mid_p_stiff $&decision_p_stiff $&dip_p" >> comparator.dat
  if decision_real
    set high_real = $mid_real
  else
    set low_real = $mid_real
  end
  if decision_stiff
    set high_stiff = $mid_stiff
  else
    set low_stiff = $mid_stiff
  end
  if decision_p_real
    set high_p_real = $mid_p_real
  else
    set low_p_real = $mid_p_real
  end
  if decision_p_stiff
    set high_p_stiff = $mid_p_stiff
  else
    set low_p_stiff = $mid_p_stiff
  end
end
.endc
.end
