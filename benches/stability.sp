buffer loop gain over the input common-mode range
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/bias.spice
.include ../build/netlist/trimdac.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/tgate.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/preamp_p.spice

vsup avdd 0 {vdd}
xbias avdd 0 ipre vbp vbn vbpc vbnc vref bias
xpre out vp prep pren 0 avdd ipre avdd 0 preamp
xpre_p out vp ppp ppn 0 avdd ipre avdd 0 preamp_p

* trim code 16, half off
xtrim 0 0 0 0 avdd avdd avdd avdd avdd 0 0 avdd vbp avdd 0 suma sumb trimdac
xbuf vp vn avdd 0 vbp vbpc vbnc vref out suma sumb buffer

vcm src 0 dc 1.5
xrs src vp 0 rppd w=1u l=27u m=1 b=0
cvp vp 0 0.2p
cload out 0 30p

* loop broken at VN, closed at DC through lbrk and driven at AC through cbrk
xsw out fb avdd 0 avdd 0 tgate
lbrk fb vn 1e6
cbrk vn inj 1
vinj inj 0 dc 0 ac 1

.control
set num_threads=1
* 0.58 and 2.42 are the two calibration points
let cm = vector(18)
let cm[0]=0.3
let cm[1]=0.5
let cm[2]=0.58
let cm[3]=0.7
let cm[4]=0.9
let cm[5]=1.1
let cm[6]=1.2
let cm[7]=1.3
let cm[8]=1.4
let cm[9]=1.5
let cm[10]=1.7
let cm[11]=1.9
let cm[12]=2.1
let cm[13]=2.3
let cm[14]=2.42
let cm[15]=2.5
let cm[16]=2.6
let cm[17]=2.7
set wr_singlescale
set wr_vecnames
option numdgt=7
let k = 0
while k < 18
  let vset = cm[k]
  alter vcm dc = vset
  ac dec 20 1 100meg
  let loop = -v(out)/v(vn)
  set file = stability_{$&vset}.dat
  wrdata $file loop
  destroy
  let k = k + 1
end
.endc
.end
