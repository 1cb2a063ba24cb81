* comparator: both comparators between the buffer output and the code-48 tap, straight and crossed
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/preamp.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/preamp_p.spice
.include ../build/netlist/strongarm_p.spice
.include ../build/netlist/level_up.spice
.include ../build/netlist/level_down.spice
.include ../build/netlist/tgate.spice

* string thevenin resistance at code 48
.param rstring=6.2k
.param vtap=2.42

* the same tap with the references crossed
.param vtap_p=0.58

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vavdd_cmp avdd_cmp 0 {vdd}

* cal and strobe from dvdd through the real shifters
vcal cal 0 pwl(0 0 0.2u 0 0.201u {vddd} 4u {vddd} 4.001u 0)
vstrobe strobe 0 pwl(0 0 3u 0 3.001u {vddd} 4u {vddd} 4.001u 0)
xup_cal cal en enb dvdd avdd 0 level_up
xup_clk strobe clk clkb dvdd avdd 0 level_up

* 5 uA from a pmos mirror, as in the bias block
iref bias_ref 0 5u
xpm_ref bias_ref bias_ref avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xpm_real ib_real bias_ref avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xpm_stiff ib_stiff bias_ref avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xpm_p_real ib_p_real bias_ref avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xpm_p_stiff ib_p_stiff bias_ref avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1

* input difference for each copy, set by the control block
vdiff_real diff_real 0 0
vdiff_stiff diff_stiff 0 0
vdiff_p_real diff_p_real 0 0
vdiff_p_stiff diff_p_stiff 0 0
vtap tap 0 {vtap}
vtap_p tap_p 0 {vtap_p}

* real networks: string resistance, two tgates and the vp load; out on 30 pF
xrstring tap vp_a 0 rppd w=1e-6 l={(rstring - 70) * 1.006e-6 / 260} m=1 b=0
xtg1 vp_a vp_b avdd 0 avdd 0 tgate
xtg2 vp_b vp avdd 0 avdd 0 tgate
xcvp vp 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
bout out_src 0 v=v(tap) + v(diff_real)
rout out_src out 10k
cout out 0 30p
xpa_real out vp pa_p pa_n en enb ib_real avdd_cmp 0 preamp
xsa_real pa_p pa_n clk q_real qb_real avdd_cmp 0 strongarm
xdown_real qb_real cmp_real dvdd 0 level_down
.ic v(q_real)=0 v(out)={vtap}

* stiff copy
bout_stiff out_stiff 0 v=v(tap) + v(diff_stiff)
xpa_stiff out_stiff tap sp_p sp_n en enb ib_stiff avdd 0 preamp
xsa_stiff sp_p sp_n clk q_stiff qb_stiff avdd 0 strongarm
xdown_stiff qb_stiff cmp_stiff dvdd 0 level_down
.ic v(q_stiff)=0

* p comparator, real networks at the crossed tap
xrstring_p tap_p vp_p_a 0 rppd w=1e-6 l={(rstring - 70) * 1.006e-6 / 260} m=1 b=0
xtg1_p vp_p_a vp_p_b avdd 0 avdd 0 tgate
xtg2_p vp_p_b vp_p avdd 0 avdd 0 tgate
xcvp_p vp_p 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
bout_p out_p_src 0 v=v(tap_p) + v(diff_p_real)
rout_p out_p_src out_p 10k
cout_p out_p 0 30p
xpa_p_real out_p vp_p pp_p pp_n en enb ib_p_real avdd_cmp 0 preamp_p
xsa_p_real pp_p pp_n clkb q_p_real qb_p_real avdd_cmp 0 strongarm_p
xdown_p_real qb_p_real cmp_p_real dvdd 0 level_down
.ic v(q_p_real)=0 v(out_p)={vtap_p}

* p comparator, stiff copy
bout_p_stiff out_p_stiff 0 v=v(tap_p) + v(diff_p_stiff)
xpa_p_stiff out_p_stiff tap_p sq_p sq_n en enb ib_p_stiff avdd 0 preamp_p
xsa_p_stiff sq_p sq_n clkb q_p_stiff qb_p_stiff avdd 0 strongarm_p
xdown_p_stiff qb_p_stiff cmp_p_stiff dvdd 0 level_down
.ic v(q_p_stiff)=0

.control
set num_threads=1
option method=gear reltol=1e-4

save v(out) v(vp) v(out_p) v(vp_p) v(clk) v(avdd) v(sp_p) v(sp_n) v(sq_p) v(sq_n) v(q_real) v(q_stiff) v(q_p_real) v(q_p_stiff) i(vavdd_cmp)

* preamp gains from the stiff copies at +-10 mV
alter vdiff_stiff dc = 0.01
alter vdiff_p_stiff dc = 0.01
tran 1n 3u 0 50n
meas tran pos_p find v(sp_p) at=2.99u
meas tran pos_n find v(sp_n) at=2.99u
meas tran pos_p_p find v(sq_p) at=2.99u
meas tran pos_p_n find v(sq_n) at=2.99u
set split_pos = "$&pos_p - $&pos_n"
set split_p_pos = "$&pos_p_p - $&pos_p_n"
alter vdiff_stiff dc = -0.01
alter vdiff_p_stiff dc = -0.01
tran 1n 3u 0 50n
meas tran neg_p find v(sp_p) at=2.99u
meas tran neg_n find v(sp_n) at=2.99u
meas tran neg_p_p find v(sq_p) at=2.99u
meas tran neg_p_n find v(sq_n) at=2.99u
let gain = ($split_pos - neg_p + neg_n) / 0.02
let gain_p = ($split_p_pos - neg_p_p + neg_p_n) / 0.02
echo "preamp_gain = $&gain"
echo "preamp_p_gain = $&gain_p"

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
  tran 1n 3.9u 0 50n
  meas tran vp_before find v(vp) at=2.99u
  meas tran vp_low min v(vp) from=3u to=3.9u
  meas tran vp_p_before find v(vp_p) at=2.99u
  meas tran vp_p_low min v(vp_p) from=3u to=3.9u
  meas tran vp_p_high max v(vp_p) from=3u to=3.9u
  meas tran q_real_end find v(q_real) at=3.9u
  meas tran q_stiff_end find v(q_stiff) at=3.9u
  meas tran q_p_real_end find v(q_p_real) at=3.9u
  meas tran q_p_stiff_end find v(q_p_stiff) at=3.9u
  meas tran supply find v(avdd) at=3.9u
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

* latch resolve time 1 mV above the stiff trip point, then idle current after cal
let over = ($low_stiff + $high_stiff) / 2 + 0.001
set over = "$&over"
let over = ($low_p_stiff + $high_p_stiff) / 2 + 0.001
set over_p = "$&over"
alter vdiff_stiff dc = $over
alter vdiff_p_stiff dc = $over_p
alter vdiff_real dc = 0
alter vdiff_p_real dc = 0
tran 1n 6u 0 50n
meas tran resolve trig v(clk) val=1.65 rise=1 targ v(q_stiff) val=1.65 rise=1
meas tran resolve_p trig v(clk) val=1.65 rise=1 targ v(q_p_stiff) val=1.65 rise=1
meas tran idle avg i(vavdd_cmp) from=5u to=6u
let resolve_ns = resolve * 1e9
let resolve_p_ns = resolve_p * 1e9
let idle_na = -idle * 1e9
echo "resolve_ns = $&resolve_ns"
echo "resolve_p_ns = $&resolve_p_ns"
echo "idle_na = $&idle_na"
.endc
.end
