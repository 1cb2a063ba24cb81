* latch: both drawn StrongARMs alone, trip point after either decision and memory at 5 mV
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/strongarm.spice
.include ../build/netlist/strongarm_p.spice
.include ../build/netlist/level_up.spice
.include ../build/netlist/level_down.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/preamp_p.spice

* the code-48 tap in either polarity, and latch input levels until the preamps have set them
.param vtap=2.42 vtap_p=0.58
.param vcm=2.42 vcm_p=0.58

* one strobe of 1 us every 5 us, as the logic gives it
.param t_high=1u t_period=5u

vavdd avdd 0 {vdd}
vcm cm 0 {vcm}
vcm_p cm_p 0 {vcm_p}

* enabled preamps, each fed by a drawn bias and with both inputs on its tap, whose output
* level at this corner becomes the latches' common mode
vtap tap 0 {vtap}
vtap_p tap_p 0 {vtap_p}
xbias_level avdd 0 ib_level vbp_level vbn_level vbpc_level vbnc_level vref_level bias
xbias_level_p avdd 0 ib_level_p vbp_level_p vbn_level_p vbpc_level_p vbnc_level_p vref_level_p bias
xpre_level tap tap level_outp level_outn avdd 0 ib_level avdd 0 preamp
xpre_level_p tap_p tap_p level_p_outp level_p_outn avdd 0 ib_level_p avdd 0 preamp_p

* strobe from the logic at DVDD through a drawn up shifter, 30 fF of wire on each line
vdvdd dvdd 0 {vddd}
vclk clk_logic 0 pulse(0 {vddd} 1u 1n 1n {t_high} {t_period})
rclk clk_logic clk_in 1k
cclk_in clk_in 0 20f
xup_clk clk_in clk clkb dvdd avdd 0 level_up
cclk clk 0 30f
cclkb clkb 0 30f

* Every input is fed through a copy of its preamp's load resistor. INP is
* the common mode plus the step's difference plus a forcing term that
* sets the first decision (50 mV up to 3.5 us, then zero), INN the common
* mode alone.

* n latch, first decision high
vdiff_nh nh_a cm 0
vforce_nh nh_b nh_a pwl(0 0.05 3.5u 0.05 3.51u 0)
xrp_nh nh_b inp_nh 0 rppd w=0.5e-6 l=380u m=1 b=0
xrn_nh cm inn_nh 0 rppd w=0.5e-6 l=380u m=1 b=0
xsa_nh inp_nh inn_nh clk q_nh qb_nh avdd 0 strongarm
xload_nh qb_nh cmp_nh dvdd 0 level_down

* n latch, first decision low
vdiff_nl nl_a cm 0
vforce_nl nl_b nl_a pwl(0 -0.05 3.5u -0.05 3.51u 0)
xrp_nl nl_b inp_nl 0 rppd w=0.5e-6 l=380u m=1 b=0
xrn_nl cm inn_nl 0 rppd w=0.5e-6 l=380u m=1 b=0
xsa_nl inp_nl inn_nl clk q_nl qb_nl avdd 0 strongarm
xload_nl qb_nl cmp_nl dvdd 0 level_down

* p latch, first decision high
vdiff_ph ph_a cm_p 0
vforce_ph ph_b ph_a pwl(0 0.05 3.5u 0.05 3.51u 0)
xrp_ph ph_b inp_ph 0 rppd w=0.5e-6 l=500u m=1 b=0
xrn_ph cm_p inn_ph 0 rppd w=0.5e-6 l=500u m=1 b=0
xsa_ph inp_ph inn_ph clkb q_ph qb_ph avdd 0 strongarm_p
xload_ph qb_ph cmp_ph dvdd 0 level_down

* p latch, first decision low
vdiff_pl pl_a cm_p 0
vforce_pl pl_b pl_a pwl(0 -0.05 3.5u -0.05 3.51u 0)
xrp_pl pl_b inp_pl 0 rppd w=0.5e-6 l=500u m=1 b=0
xrn_pl cm_p inn_pl 0 rppd w=0.5e-6 l=500u m=1 b=0
xsa_pl inp_pl inn_pl clkb q_pl qb_pl avdd 0 strongarm_p
xload_pl qb_pl cmp_pl dvdd 0 level_down

* Memory: decisions at -5, -5, +5, +5 and -5 mV from a start state high,
* so each sign follows a decision of either sign once.
vmem mem_a cm pwl(0 -5m 8.5u -5m 8.51u 5m 18.5u 5m 18.51u -5m)
xrp_m mem_a inp_m 0 rppd w=0.5e-6 l=380u m=1 b=0
xrn_m cm inn_m 0 rppd w=0.5e-6 l=380u m=1 b=0
xsa_m inp_m inn_m clk q_m qb_m avdd 0 strongarm
xload_m qb_m cmp_m dvdd 0 level_down
vmem_p mem_p_a cm_p pwl(0 -5m 8.5u -5m 8.51u 5m 18.5u 5m 18.51u -5m)
xrp_pm mem_p_a inp_pm 0 rppd w=0.5e-6 l=500u m=1 b=0
xrn_pm cm_p inn_pm 0 rppd w=0.5e-6 l=500u m=1 b=0
xsa_pm inp_pm inn_pm clkb q_pm qb_pm avdd 0 strongarm_p
xload_pm qb_pm cmp_pm dvdd 0 level_down

.ic v(q_nh)=0 v(qb_nh)={vdd} v(q_nl)={vdd} v(qb_nl)=0
.ic v(q_ph)=0 v(qb_ph)={vdd} v(q_pl)={vdd} v(qb_pl)=0
.ic v(q_m)={vdd} v(qb_m)=0 v(q_pm)={vdd} v(qb_pm)=0

.control
set num_threads=1
option klu method=gear reltol=1e-4
save v(avdd) v(q_nh) v(q_nl) v(q_ph) v(q_pl) v(q_m) v(q_pm) v(level_outp) v(level_outn) v(level_p_outp) v(level_p_outn)

* the bias can take a few us to start, so the levels are read from a transient
tran 10n 8u 0 50n
meas tran level_n_outp find v(level_outp) at=8u
meas tran level_n_outn find v(level_outn) at=8u
meas tran level_p_outp find v(level_p_outp) at=8u
meas tran level_p_outn find v(level_p_outn) at=8u
let level_n = (level_n_outp + level_n_outn) / 2
let level_p = (level_p_outp + level_p_outn) / 2
alter vcm dc = $&level_n
alter vcm_p dc = $&level_p
echo "latch_level_v = $&level_n"
echo "latch_level_p_v = $&level_p"
* the searches' own vectors belong to no transient
setplot const

* bisection on the four copies, 14 steps from +-20 mV, the decision of the second strobe
set low_nh = -0.02
set high_nh = 0.02
set low_nl = -0.02
set high_nl = 0.02
set low_ph = -0.02
set high_ph = 0.02
set low_pl = -0.02
set high_pl = 0.02
let wrong_first = 0
repeat 14
  let mid = ($low_nh + $high_nh) / 2
  set mid_nh = "$&mid"
  let mid = ($low_nl + $high_nl) / 2
  set mid_nl = "$&mid"
  let mid = ($low_ph + $high_ph) / 2
  set mid_ph = "$&mid"
  let mid = ($low_pl + $high_pl) / 2
  set mid_pl = "$&mid"
  alter vdiff_nh dc = $mid_nh
  alter vdiff_nl dc = $mid_nl
  alter vdiff_ph dc = $mid_ph
  alter vdiff_pl dc = $mid_pl
  tran 1n 7u 0 50n
  meas tran supply find v(avdd) at=6.9u
  meas tran first_nh find v(q_nh) at=1.9u
  meas tran first_nl find v(q_nl) at=1.9u
  meas tran first_ph find v(q_ph) at=1.9u
  meas tran first_pl find v(q_pl) at=1.9u
  meas tran end_nh find v(q_nh) at=6.9u
  meas tran end_nl find v(q_nl) at=6.9u
  meas tran end_ph find v(q_ph) at=6.9u
  meas tran end_pl find v(q_pl) at=6.9u
  let wrong_first = wrong_first + (first_nh lt supply / 2) + (first_nl gt supply / 2)
  let wrong_first = wrong_first + (first_ph lt supply / 2) + (first_pl gt supply / 2)
  let decision_nh = end_nh gt supply / 2
  let decision_nl = end_nl gt supply / 2
  let decision_ph = end_ph gt supply / 2
  let decision_pl = end_pl gt supply / 2
  if decision_nh
    set high_nh = $mid_nh
  else
    set low_nh = $mid_nh
  end
  if decision_nl
    set high_nl = $mid_nl
  else
    set low_nl = $mid_nl
  end
  if decision_ph
    set high_ph = $mid_ph
  else
    set low_ph = $mid_ph
  end
  if decision_pl
    set high_pl = $mid_pl
  else
    set low_pl = $mid_pl
  end
end

* A search that never left its range had no trip point inside it.
let trip_after_high = 500 * ($low_nh + $high_nh)
let trip_after_low = 500 * ($low_nl + $high_nl)
let trip_p_after_high = 500 * ($low_ph + $high_ph)
let trip_p_after_low = 500 * ($low_pl + $high_pl)
let railed = (abs(trip_after_high) gt 19.9) + (abs(trip_after_low) gt 19.9)
let railed = railed + (abs(trip_p_after_high) gt 19.9) + (abs(trip_p_after_low) gt 19.9)
if railed + wrong_first > 0
  echo "error: a search ran to its end or a forcing decision went wrong"
  quit 1
end

* the trip point farther from zero of the two start states
let pick = abs(trip_after_high) ge abs(trip_after_low)
let trip = pick * trip_after_high + (1 - pick) * trip_after_low
let pick = abs(trip_p_after_high) ge abs(trip_p_after_low)
let trip_p = pick * trip_p_after_high + (1 - pick) * trip_p_after_low
let hysteresis = trip_after_low - trip_after_high
let hysteresis_p = trip_p_after_low - trip_p_after_high
echo "trip_after_high_mv = $&trip_after_high"
echo "trip_after_low_mv = $&trip_after_low"
echo "trip_mv = $&trip"
echo "hysteresis_mv = $&hysteresis"
echo "trip_p_after_high_mv = $&trip_p_after_high"
echo "trip_p_after_low_mv = $&trip_p_after_low"
echo "trip_p_mv = $&trip_p"
echo "hysteresis_p_mv = $&hysteresis_p"

* memory: the five strobes' decisions against the pattern's signs
tran 1n 22u 0 50n
let wrong = 0
let wrong_p = 0
let expect = 0 * vector(5)
let expect[2] = 1
let expect[3] = 1
let strobe = 0
repeat 5
  let at = 1.9e-6 + 5e-6 * strobe
  meas tran level find v(avdd) at=$&at
  meas tran decision find v(q_m) at=$&at
  meas tran decision_p find v(q_pm) at=$&at
  let wrong = wrong + ((decision gt level / 2) ne expect[strobe])
  let wrong_p = wrong_p + ((decision_p gt level / 2) ne expect[strobe])
  let strobe = strobe + 1
end
echo "wrong_decisions = $&wrong"
echo "wrong_decisions_p = $&wrong_p"
.endc
.end
