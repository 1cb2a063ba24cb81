buffer offset at code 48 over mismatch, dc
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

* trim 10000 with the half-step cell on: mid-scale and half step cancel
xtrim 0 0 0 0 avdd avdd avdd avdd avdd 0 avdd 0 vbp avdd 0 suma sumb trimdac
xbuf vp vn avdd 0 vbp vbpc vbnc vref out suma sumb buffer

* code-48 tap behind the string's thevenin resistance
vtap src 0 dc 2.41942
xrs src vp 0 rppd w=1u l=27u m=1 b=0
xfb out vn avdd 0 avdd 0 tgate
cload out 0 30p

.control
set num_threads=1
option numdgt=9 rshunt=1e12
op
let offset = (v(out) - v(vp)) * 1e3
echo "offset_mv = $&offset"
.endc
.end
