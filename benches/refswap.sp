reference crossbar: on resistance, off leakage and break-before-make
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/refswap.spice
.include ../build/netlist/level_up.spice

* 60 kOhm string of one rppd, head resistance taken off its length
.param rstring=60k
.param lstring={(rstring - 70) * 1.006e-6 / 260}

* selects from drawn level_up cells, as in the channel: the logic's output
* through 1k onto 15 fF, each select onto 27 fF of wire
.param t_cross=1u t_straight=4u t_edge=1n
.csparam t_cross={t_cross} t_straight={t_straight}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* crossbar that flips, crossed at t_cross and straight again at t_straight
vcross cross_src 0 pwl(0 0 {t_cross} 0 {t_cross + t_edge} {vddd} {t_straight} {vddd} {t_straight + t_edge} 0)
rcross cross_src cross_in 1k
cw_cross cross_in 0 15f
xup cross_in cross crossb dvdd avdd 0 level_up
cw_sel cross 0 27f
cw_selb crossb 0 27f
vrefh refh 0 2.7
vrefl refl 0 0.3
rrefh refh vrefh 50
rrefl refl vrefl 50
xflip vrefh vrefl t0 t63 cross crossb avdd 0 refswap
xstring t0 t63 0 rppd w=1u l={lstring} m=1 b=0

* static copies with the string, straight and crossed, each from its own
* level_up held low
xup_s 0 sel_low_s sel_high_s dvdd avdd 0 level_up
xup_c 0 sel_low_c sel_high_c dvdd avdd 0 level_up
vrefh_s refh_s 0 2.7
vrefl_s refl_s 0 0.3
rrefh_s refh_s vrefh_s 50
rrefl_s refl_s vrefl_s 50
xstraight vrefh_s vrefl_s t0_s t63_s sel_low_s sel_high_s avdd 0 refswap
xstring_s t0_s t63_s 0 rppd w=1u l={lstring} m=1 b=0
vrefh_c refh_c 0 2.7
vrefl_c refl_c 0 0.3
rrefh_c refh_c vrefh_c 50
rrefl_c refl_c vrefl_c 50
xcrossed vrefh_c vrefl_c t0_c t63_c sel_high_c sel_low_c avdd 0 refswap
xstring_c t0_c t63_c 0 rppd w=1u l={lstring} m=1 b=0

* static copies with open ends: whatever a reference then carries flows
* through the two off switches (2.4 V across) and their junctions
xup_so 0 sel_low_so sel_high_so dvdd avdd 0 level_up
xup_co 0 sel_low_co sel_high_co dvdd avdd 0 level_up
vrefh_so refh_so 0 2.7
vrefl_so refl_so 0 0.3
rrefh_so refh_so vrefh_so 50
rrefl_so refl_so vrefl_so 50
xstraight_open vrefh_so vrefl_so t0_so t63_so sel_low_so sel_high_so avdd 0 refswap
vrefh_co refh_co 0 2.7
vrefl_co refl_co 0 0.3
rrefh_co refh_co vrefh_co 50
rrefl_co refl_co vrefl_co 50
xcrossed_open vrefh_co vrefl_co t0_co t63_co sel_high_co sel_low_co avdd 0 refswap

* One finger of each switch, outside the cell, gives the gate voltage at
* which a switch conducts, taken as 1 uA through the whole switch with
* 0.1 V across, at the switch's own source voltage and body.
vgp_unit gp_unit 0 2.7
vsp_unit sp_unit 0 2.7
vdp_unit dp_unit 0 2.6
xp_unit dp_unit gp_unit sp_unit avdd sg13_hv_pmos w=20u l=0.45u ng=1 m=1
vgn_unit gn_unit 0 0.3
vsn_unit sn_unit 0 0.3
vdn_unit dn_unit 0 0.4
xn_unit dn_unit gn_unit sn_unit 0 sg13_hv_nmos w=12u l=0.45u ng=1 m=1

* The gate interlock is a loop of eight stages, and Newton steps around it
* drive the MOS models to nan at some corners, so every copy's switch gates
* start from their select state.
.nodeset v(xflip.gn0)={vdd} v(xflip.gp0)={vdd} v(xflip.gn63)=0 v(xflip.gp63)=0
.nodeset v(xstraight.gn0)={vdd} v(xstraight.gp0)={vdd} v(xstraight.gn63)=0 v(xstraight.gp63)=0
.nodeset v(xstraight_open.gn0)={vdd} v(xstraight_open.gp0)={vdd} v(xstraight_open.gn63)=0 v(xstraight_open.gp63)=0
.nodeset v(xcrossed.gn0)=0 v(xcrossed.gp0)=0 v(xcrossed.gn63)={vdd} v(xcrossed.gp63)={vdd}
.nodeset v(xcrossed_open.gn0)=0 v(xcrossed_open.gp0)=0 v(xcrossed_open.gn63)={vdd} v(xcrossed_open.gp63)={vdd}

.control
set num_threads=1
option klu method=gear reltol=1e-4
set failed = 0

* threshold of each switch, the whole switch's 1 uA shared over its fingers
dc vgp_unit 2.7 0 -2m
let vp_on = -1
meas dc vp_on when i(vdp_unit)=50n
let vt_p = 2.7 - vp_on
set vp_on = "$&vp_on"
set vt_p = "$&vt_p"
dc vgn_unit 0.3 3 2m
let vn_on = -1
meas dc vn_on when i(vdn_unit)=-125n
let vt_n = vn_on - 0.3
set vn_on = "$&vn_on"
set vt_n = "$&vt_n"
if ($vp_on < 0) | ($vn_on < 0)
  echo "error: no conduction point"
  set failed = 1
end

* on resistance and leakage from the operating point
op
let supply = v(avdd)
let states = (v(xstraight.gn0) gt 0.9 * supply) * (v(xstraight.gp63) lt 0.1 * supply)
let states = states * (v(xstraight.gp0) gt 0.9 * supply) * (v(xstraight.gn63) lt 0.1 * supply)
let states = states * (v(xcrossed.gn63) gt 0.9 * supply) * (v(xcrossed.gp0) lt 0.1 * supply)
let states = states * (v(xcrossed.gp63) gt 0.9 * supply) * (v(xcrossed.gn0) lt 0.1 * supply)
let states = states * (v(xflip.gn0) gt 0.9 * supply) * (v(xflip.gp63) lt 0.1 * supply)
if states = 0
  echo "error: a static copy is not in its select state"
  set failed = 1
end
let i_h_s = -i(vrefh_s)
let i_l_s = i(vrefl_s)
let i_h_c = -i(vrefh_c)
let i_l_c = i(vrefl_c)
if (i_h_s lt 30u) | (i_l_s lt 30u) | (i_h_c lt 30u) | (i_l_c lt 30u)
  echo "error: no string current"
  set failed = 1
end
let r_ph63 = (v(vrefh_s) - v(t63_s)) / i_h_s
let r_nl0 = (v(t0_s) - v(vrefl_s)) / i_l_s
let r_ph0 = (v(vrefh_c) - v(t0_c)) / i_h_c
let r_nl63 = (v(t63_c) - v(vrefl_c)) / i_l_c
let r_all = vector(4)
let r_all[0] = r_ph63
let r_all[1] = r_nl0
let r_all[2] = r_ph0
let r_all[3] = r_nl63
let r_on = vecmax(r_all)
let string_ua = i_h_s * 1e6
let leaks = vector(4)
let leaks[0] = abs(i(vrefh_so))
let leaks[1] = abs(i(vrefl_so))
let leaks[2] = abs(i(vrefh_co))
let leaks[3] = abs(i(vrefl_co))
let leak = vecmax(leaks)
let leak_na = leak * 1e9
set r_on = "$&r_on"
set leak_na = "$&leak_na"
set string_ua = "$&string_ua"

* two flips
tran 0.1n 7u 0 10n

* A switch conducts once its gate passes the point found above. Its source
* is whichever side is nearer the rail, so it is taken as the larger (pmos)
* or smaller (nmos) of the reference and the string end.
let sp0 = (v(vrefh) + v(t0) + abs(v(vrefh) - v(t0))) / 2
let sp63 = (v(vrefh) + v(t63) + abs(v(vrefh) - v(t63))) / 2
let sn0 = (v(vrefl) + v(t0) - abs(v(vrefl) - v(t0))) / 2
let sn63 = (v(vrefl) + v(t63) - abs(v(vrefl) - v(t63))) / 2
let on_p0 = sp0 - v(xflip.gp0) - $vt_p
let on_p63 = sp63 - v(xflip.gp63) - $vt_p
let on_n0 = v(xflip.gn0) - sn0 - $vt_n
let on_n63 = v(xflip.gn63) - sn63 - $vt_n

* a measure that fails keeps the -1 set here
foreach name n0_off p0_on p63_off n63_on p0_off n0_on n63_off p63_on
  let $name = -1
end

* to crossed: mnl0 and mph63 off, then mph0 and mnl63 on
meas tran n0_off when on_n0=0 fall=1 from=$&t_cross
meas tran p0_on when on_p0=0 rise=1 from=$&t_cross
meas tran p63_off when on_p63=0 fall=1 from=$&t_cross
meas tran n63_on when on_n63=0 rise=1 from=$&t_cross

* back to straight
meas tran p0_off when on_p0=0 fall=1 from=$&t_straight
meas tran n0_on when on_n0=0 rise=1 from=$&t_straight
meas tran n63_off when on_n63=0 fall=1 from=$&t_straight
meas tran p63_on when on_p63=0 rise=1 from=$&t_straight

foreach name n0_off p0_on p63_off n63_on p0_off n0_on n63_off p63_on
  if $name < 0
    echo "error: $name not measured"
    set failed = 1
  end
end
let gaps = vector(4)
let gaps[0] = p0_on - n0_off
let gaps[1] = n63_on - p63_off
let gaps[2] = n0_on - p0_off
let gaps[3] = p63_on - n63_off
let dead = vecmin(gaps)
let dead_ns = dead * 1e9

if $failed = 0
  echo "pmos switch conducts $vt_p V below its source"
  echo "nmos switch conducts $vt_n V above its source"
  echo "string current $string_ua uA"
  echo "r_on_ohm = $r_on"
  echo "leak_na = $leak_na"
  echo "dead_ns = $&dead_ns"
end
.endc
.end
