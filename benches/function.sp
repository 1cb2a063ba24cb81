nestap channel: power-up calibration, then a code sequence into 30 pF
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.param ref_start=0 reset_time=10u
.include common/channel_top.sp

* display code: 0, then 63 48 1 62 20 every 10 us after calibration ends at 66 us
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
