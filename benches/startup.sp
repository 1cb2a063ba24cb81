bias start-up from a fast and a slow supply ramp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/bias.spice
.include ../build/netlist/trimdac.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/tgate.spice
.include ../build/netlist/preamp.spice

.subckt channel_load avdd avdd_bias
xbias avdd_bias 0 ipre vbp vbn vbpc vbnc vref bias
xpre out vp prep pren avdd 0 ipre avdd 0 preamp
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

* full supply from the start, for the operating point only
vop_supply avdd_o 0 {vdd}
vop avdd_o bias_o 0
xop avdd_o bias_o channel_load

* slow ramp
vrs avdd_s 0 pwl(0 0 1m {vdd})
vslow avdd_s bias_s 0
xslow avdd_s bias_s channel_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the default solver: with klu the fast ramp's start-up at ff_cold stopped with timestep
* too small on the lean extraction, where the default solver ran through
option method=gear reltol=1e-4 numdgt=7

* the reference current, then that copy switched off for the ramps
op
let iop = i(vop)
echo "ibias $&iop" > startup_op.dat
alter vop_supply dc = 0

tran 20n 1.06m 0 0.2u
let vdd = v(avdd_f)
let ibias = i(vfast)
wrdata startup_fast.dat vdd ibias
let vdd = v(avdd_s)
let ibias = i(vslow)
wrdata startup_slow.dat vdd ibias
.endc
.end
