nestap crossbar, dac and buffer: full-scale code steps and polarity flips into 30 pF
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/inv_hv.spice
.include ../build/netlist/tgate.spice
.include ../build/netlist/nand3_hv.spice
.include ../build/netlist/xor2_hv.spice
.include ../build/netlist/rstring.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/trimdac.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/preamp_p.spice
.include ../build/netlist/refswap.spice
.include ../spice/decoder3to8.sp
.include ../spice/tap_array.sp
.include ../spice/dac.sp

vavdd avdd 0 {vdd}
vrefh refh_src 0 2.7
rrefh refh_src vrefh 50
vrefl refl_src 0 0.3
rrefl refl_src vrefl 50

* code 0 to 63 at 2 us and back at 22 us, then at code 0 the references crossed at 42 us and
* straight again at 62 us; AVDD-level edges of 1 ns through 1 kOhm
vcode code_src 0 pwl(0 0 2u 0 2.001u {vdd} 22u {vdd} 22.001u 0)
rcode code_src code 1k
vcross cross_src 0 pwl(0 0 42u 0 42.001u {vdd} 62u {vdd} 62.001u 0)
rcross cross_src cross 1k
vcrossb crossb_src 0 pwl(0 {vdd} 42u {vdd} 42.001u 0 62u 0 62.001u {vdd})
rcrossb crossb_src crossb 1k
xswap vrefh vrefl str0 str63 cross crossb avdd 0 refswap
* the crossbar's interlock loop leaves Newton at NaN unless its gates start where the selects put them
.nodeset v(xswap.gn0)={vdd} v(xswap.gp0)={vdd} v(xswap.gn63)=0 v(xswap.gp63)=0
xdac code code code code code code str63 str0 vp avdd 0 dac

* trim at mid-scale, half-step off, feedback closed, preamps off as after calibration
xbias avdd 0 ipre vbp vbn vbpc vbnc vref bias
xtrim 0 0 0 0 avdd avdd avdd avdd avdd 0 0 avdd vbp avdd 0 suma sumb trimdac
xbuf vp vn avdd 0 vbp vbpc vbnc vref out suma sumb buffer
xfb out vn avdd 0 avdd 0 tgate
xfbo vp vn 0 avdd avdd 0 tgate
xpre out vp prep pren 0 avdd ipre avdd 0 preamp
xpre_p out vp ppp ppn 0 avdd ipre avdd 0 preamp_p
cw_vp vp 0 20f
cw_vn vn 0 10f
cw_out out 0 20f

* panel column
cpanel out 0 30p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu method=gear reltol=1e-4 numdgt=7
save v(out) v(code) v(cross) v(avdd)
tran 5n 82u 0 10n
let vdd = v(avdd)
let out = v(out)
let step = v(code)
let pol = v(cross)
wrdata settling.dat out step pol vdd
.endc
.end
