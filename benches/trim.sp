trim dac transfer in unity gain at the code-48 tap
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/bias.spice
.include ../build/netlist/trimdac.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/tgate.spice
.include ../build/netlist/preamp.spice

vsup avdd 0 {vdd}
xbias avdd 0 ipre vbp vbn vbpc vbnc vref bias
xpre out vp prep pren 0 avdd ipre avdd 0 preamp

vs0 s0 0 0
et0 t0 0 vol='v(avdd)*v(s0)'
vs1 s1 0 0
et1 t1 0 vol='v(avdd)*v(s1)'
vs2 s2 0 0
et2 t2 0 vol='v(avdd)*v(s2)'
vs3 s3 0 0
et3 t3 0 vol='v(avdd)*v(s3)'
vs4 s4 0 0
et4 t4 0 vol='v(avdd)*v(s4)'
etb0 tb0 0 vol='v(avdd)*(1-v(s0))'
etb1 tb1 0 vol='v(avdd)*(1-v(s1))'
etb2 tb2 0 vol='v(avdd)*(1-v(s2))'
etb3 tb3 0 vol='v(avdd)*(1-v(s3))'
etb4 tb4 0 vol='v(avdd)*(1-v(s4))'
vsh sh 0 0
eh half 0 vol='v(avdd)*v(sh)'
ehb halfb 0 vol='v(avdd)*(1-v(sh))'
xtrim t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 half halfb vbp avdd 0 suma sumb trimdac
xbuf vp vn avdd 0 vbp vbpc vbnc vref out suma sumb buffer
xsw out vn avdd 0 avdd 0 tgate

vtap src 0 2.42
xrs src vp 0 rppd w=1u l=27u m=1 b=0
cload out 0 30p

.control
set num_threads=1
let code = 0
let vout = vector(32)
while code < 32
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  let b4 = floor(code/16) % 2
  alter vs0 dc = b0
  alter vs1 dc = b1
  alter vs2 dc = b2
  alter vs3 dc = b3
  alter vs4 dc = b4
  op
  let vout[code] = (v(out) - v(vp))*1000
  let vk = vout[code]
  echo "code $&code: offset $&vk mV"
  destroy
  let code = code + 1
end
alter vsh dc = 1
op
let half_on = (v(out) - v(vp))*1000
let half_step_mv = half_on - vout[31]
let trim_step_mv = (vout[31] - vout[0])/31
let dnl_max = 0
let k = 1
while k < 32
  let d = abs(vout[k] - vout[k-1] - trim_step_mv)/trim_step_mv
  if d > dnl_max
    let dnl_max = d
  end
  let k = k + 1
end
let mid = vout[16]
echo "trim_step_mv = $&trim_step_mv"
echo "half_step_mv = $&half_step_mv"
echo "offset_code16_mv = $&mid"
echo "dnl_max_lsb = $&dnl_max"
.endc
.end
