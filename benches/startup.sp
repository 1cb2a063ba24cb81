bias start-up from a fast and a slow supply ramp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.temp 27

.include ../build/netlist/bias.spice
.include ../build/netlist/trimdac.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/tgate.spice

.subckt channel_load avdd avdd_bias
xbias avdd_bias 0 ipre vbp vbn vbpc vbnc vref bias
xpre ipre ipre 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xtrim 0 0 0 0 avdd avdd avdd avdd avdd 0 0 avdd vbp avdd 0 suma sumb trimdac
xbuf vp vn avdd 0 vbp vbpc vbnc vref out suma sumb buffer
xsw out vn avdd 0 avdd 0 tgate
xr1 avdd vp 0 rppd w=1u l=100u m=1 b=0
xr2 vp 0 0 rppd w=1u l=100u m=1 b=0
cload out 0 30p
.ends

* fast ramp, bias supply current through vfast
vrf avdd_f 0 pwl(0 0 10u {vdd})
vfast avdd_f bias_f 0
xfast avdd_f bias_f channel_load

* slow ramp
vrs avdd_s 0 pwl(0 0 1m {vdd})
vslow avdd_s bias_s 0
xslow avdd_s bias_s channel_load

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20n 1.06m 0 0.2u

meas tran ifast_end avg i(vfast) from=50u to=60u
meas tran islow_end avg i(vslow) from=1.05m to=1.06m
let rf = i(vfast)/ifast_end
let rs = i(vslow)/islow_end
meas tran rf_ramp find rf at=10u
meas tran rs_ramp find rs at=1m

let tf = 0
if rf_ramp < 0.95
  meas tran tf95 when rf=0.95 rise=last from=10u to=60u
  let tf = (tf95 - 10u)/1u
end
let ts = 0
if rs_ramp < 0.95
  meas tran ts95 when rs=0.95 rise=last from=1m to=1.06m
  let ts = (ts95 - 1m)/1u
end
* a dead core also gives a steady final value, so treat a final current under 1 uA as no start
if ifast_end < 1u
  let tf = 999
end
if islow_end < 1u
  let ts = 999
end
let settled_us = tf
if ts > tf
  let settled_us = ts
end
let iff = ifast_end*1e6
let iss = islow_end*1e6
echo "bias_current_fast_ua = $&iff"
echo "bias_current_slow_ua = $&iss"
echo "settled_fast_us = $&tf"
echo "settled_slow_us = $&ts"
echo "settled_us = $&settled_us"
.endc
.end
