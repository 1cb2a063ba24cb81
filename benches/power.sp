nestap channel: supply current settled after calibration
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.param ref_start=0 reset_time=10u
.include common/channel_top.sp

* display code 48 and POL low throughout
vpol pol 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 {vddd}
vd5 d5 0 {vddd}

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
save i(vavdd) i(vdvdd) i(vrefh)
* xspice devices hold trtol at 1, ten times tighter than this run needs, so xtrtol raises it.
* The 20 ns step limit is a workaround: with 50 ns steps the solver strode into the level
* shifters' power-up flip and stopped with timestep too small, whether xtrtol was set
* before the supply ramp or after it
set xtrtol=7
echo "truncation: xtrtol $xtrtol from 0 s, step limit 20 ns"
tran 10n 86u 0 20n
* average over the last 10 us, after calibration ends at 71.5 us
let i_avdd = i(vavdd)
let i_dvdd = i(vdvdd)
let i_vrefh = i(vrefh)
wrdata power.dat i_avdd i_dvdd i_vrefh
.endc
.end
