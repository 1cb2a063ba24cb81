nestap channel: power-up calibration at code 48
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.param ref_start=0 reset_time=10u pol_time=78u
.include common/channel_top.sp

* display code 48 throughout; after calibration POL low, then high from pol_time
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 {vddd}
vd5 d5 0 {vddd}
vpol pol_src 0 pwl(0 0 {pol_time} 0 {pol_time + 5n} {vddd})
rpol pol_src pol 1k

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
option klu method=gear reltol=1e-4 numdgt=7 rshunt=1e12
save v(out) v(xch.vp) v(clk) v(rst_n) v(cal_done) v(avdd) v(dvdd) v(xch.fba) v(xch.crossa) v(pol)
+ v(xch.ta0) v(xch.ta1) v(xch.ta2) v(xch.ta3) v(xch.ta4)
* xspice devices hold trtol at 1, ten times tighter than this run needs, so xtrtol raises it.
* The 20 ns step limit is a workaround: with 50 ns steps the solver strode into the level
* shifters' power-up flip and stopped with timestep too small, whether xtrtol was set
* before the supply ramp or after it
set xtrtol=7
echo "truncation: xtrtol $xtrtol from 0 s, step limit 20 ns"
tran 10n 86u 0 20n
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
wrdata calibration.dat out vp clk rst_n cal_done fb_open cross pol trim0 trim1 trim2 trim3 trim4 vdd vddd
.endc
.end
