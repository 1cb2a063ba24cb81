buffer full-scale step in unity gain
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.temp 27

.include ../build/netlist/bias.spice
.include ../build/netlist/trimdac.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/tgate.spice

* separate supplies for the current of each block
vsup avdd 0 {vdd}
vbias avdd_bias 0 {vdd}
vtrim avdd_trim 0 {vdd}
vbuf avdd_buf 0 {vdd}

xbias avdd_bias 0 ipre vbp vbn vbpc vbnc vref bias
xpre ipre ipre 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* trim code 16, half off
xtrim 0 0 0 0 avdd avdd avdd avdd avdd 0 0 avdd vbp avdd_trim 0 suma sumb trimdac
xbuf vp vn avdd_buf 0 vbp vbpc vbnc vref out suma sumb buffer
xsw out vn avdd 0 avdd 0 tgate

* gamma tap stand-in, a step source behind about 7 kOhm and 0.2 pF
vstep src 0 pulse(0.3 2.7 2u 10n 10n 18u 40u)
xrs src vp 0 rppd w=1u l=27u m=1 b=0
cvp vp 0 0.2p
cload out 0 30p

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5n 38u 0 10n

meas tran i_bias avg i(vbias) from=0.5u to=1.9u
meas tran i_trim avg i(vtrim) from=0.5u to=1.9u
meas tran i_buf avg i(vbuf) from=0.5u to=1.9u

meas tran vhigh find v(out) at=19.9u
meas tran vlow find v(out) at=37.9u
let err_rise = abs(v(out) - vhigh)
let err_fall = abs(v(out) - vlow)
meas tran t_rise when err_rise=0.005 cross=last from=2u to=19.9u
meas tran t_fall when err_fall=0.005 cross=last from=20u to=37.9u

meas tran tr10 when v(out)=0.54 rise=1
meas tran tr90 when v(out)=2.46 rise=1
meas tran tf90 when v(out)=2.46 fall=1
meas tran tf10 when v(out)=0.54 fall=1

let rise_us = (t_rise - 2u)/1u
let fall_us = (t_fall - 20u)/1u
let settle_us = rise_us
if fall_us > rise_us
  let settle_us = fall_us
end
let slew_rise = 1.92/(tr90 - tr10)/1e6
let slew_fall = 1.92/(tf10 - tf90)/1e6
let ibias_ua = -i_bias*1e6
let itrim_ua = -i_trim*1e6
let ibuf_ua = -i_buf*1e6
echo "settle_rise_us = $&rise_us"
echo "settle_fall_us = $&fall_us"
echo "settle_us = $&settle_us"
echo "slew_rise_v_per_us = $&slew_rise"
echo "slew_fall_v_per_us = $&slew_fall"
echo "bias_current_ua = $&ibias_ua"
echo "trimdac_current_ua = $&itrim_ua"
echo "buffer_current_ua = $&ibuf_ua"
.endc
.end
