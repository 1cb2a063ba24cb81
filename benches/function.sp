nestap channel: power-up calibration, then a code sequence into 30 pF
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.param ref_start=0 reset_time=10u
.include common/channel_top.sp

* lines of 6 us after calibration ends at 71.5 us, each flipping POL: codes 0 63 48 1 62 20 at
* alternate polarities, then the same codes at the other polarity
vd0 d0_src 0 pwl(0 0 78u 0 78.005u {vddd} 84u {vddd} 84.005u 0 90u 0 90.005u {vddd} 96u {vddd} 96.005u 0 108u 0 108.005u {vddd} 114u {vddd} 114.005u 0 120u 0 120.005u {vddd} 126u {vddd} 126.005u 0)
vd1 d1_src 0 pwl(0 0 78u 0 78.005u {vddd} 84u {vddd} 84.005u 0 96u 0 96.005u {vddd} 102u {vddd} 102.005u 0 108u 0 108.005u {vddd} 114u {vddd} 114.005u 0 138u 0 138.005u {vddd})
vd2 d2_src 0 pwl(0 0 78u 0 78.005u {vddd} 84u {vddd} 84.005u 0 96u 0 96.005u {vddd} 114u {vddd} 114.005u 0 132u 0 132.005u {vddd})
vd3 d3_src 0 pwl(0 0 78u 0 78.005u {vddd} 84u {vddd} 84.005u 0 96u 0 96.005u {vddd} 102u {vddd} 102.005u 0 108u 0 108.005u {vddd} 114u {vddd} 114.005u 0 138u 0 138.005u {vddd})
vd4 d4_src 0 pwl(0 0 78u 0 78.005u {vddd} 90u {vddd} 90.005u 0 96u 0 96.005u {vddd} 114u {vddd} 114.005u 0 126u 0 126.005u {vddd})
vd5 d5_src 0 pwl(0 0 78u 0 78.005u {vddd} 90u {vddd} 90.005u 0 96u 0 96.005u {vddd} 102u {vddd} 102.005u 0 108u 0 108.005u {vddd} 114u {vddd} 114.005u 0 126u 0 126.005u {vddd} 132u {vddd} 132.005u 0 138u 0 138.005u {vddd})
vpol pol_src 0 pwl(0 0 78u 0 78.005u {vddd} 84u {vddd} 84.005u 0 90u 0 90.005u {vddd} 96u {vddd} 96.005u 0 102u 0 102.005u {vddd} 108u {vddd} 108.005u 0 114u 0 114.005u {vddd} 120u {vddd} 120.005u 0 126u 0 126.005u {vddd} 132u {vddd} 132.005u 0 138u 0 138.005u {vddd})
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k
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
save v(out) v(cal_done) v(avdd) v(dvdd) v(xch.crossa) v(xch.da0) v(xch.da1) v(xch.da2) v(xch.da3) v(xch.da4) v(xch.da5)
* xspice devices hold trtol at 1, ten times tighter than this run needs, so xtrtol raises it.
* The 20 ns step limit is a workaround: with 50 ns steps the solver strode into the level
* shifters' power-up flip and stopped with timestep too small, whether xtrtol was set
* before the supply ramp or after it
set xtrtol=7
echo "truncation: xtrtol $xtrtol from 0 s, step limit 20 ns"
tran 10n 144u 0 20n
let vdd = v(avdd)
let vddd = v(dvdd)
let out = v(out)
let cal_done = v(cal_done)
let cross = v(xch.crossa)
let code0 = v(xch.da0)
let code1 = v(xch.da1)
let code2 = v(xch.da2)
let code3 = v(xch.da3)
let code4 = v(xch.da4)
let code5 = v(xch.da5)
wrdata function.dat out cal_done cross vdd vddd code0 code1 code2 code3 code4 code5
.endc
.end
