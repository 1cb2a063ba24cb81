* row and column decoders and the fold gates behind six level shifters, stepping through every code
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/level_up.spice
.include ../build/netlist/inv_hv.spice
.include ../build/netlist/nand3_hv.spice
.include ../build/netlist/xor2_hv.spice
.include ../build/netlist/tgate.spice
.include ../spice/decoder3to8.sp
.include ../spice/tap_array.sp
.include ../spice/dac.sp

.param t_code=100n t_edge=1n

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* Code 63 until the first step, then 0 to 63, one code every t_code. Bit b
* is a square wave of period 2^(b+1) t_code that starts low, so every bit
* switches at the same instants with 1 ns edges.
vd0 d0_src 0 pulse({vddd} 0 {t_code} {t_edge} {t_edge} {1 * t_code - t_edge} {2 * t_code})
vd1 d1_src 0 pulse({vddd} 0 {t_code} {t_edge} {t_edge} {2 * t_code - t_edge} {4 * t_code})
vd2 d2_src 0 pulse({vddd} 0 {t_code} {t_edge} {t_edge} {4 * t_code - t_edge} {8 * t_code})
vd3 d3_src 0 pulse({vddd} 0 {t_code} {t_edge} {t_edge} {8 * t_code - t_edge} {16 * t_code})
vd4 d4_src 0 pulse({vddd} 0 {t_code} {t_edge} {t_edge} {16 * t_code - t_edge} {32 * t_code})
vd5 d5_src 0 pulse({vddd} 0 {t_code} {t_edge} {t_edge} {32 * t_code - t_edge} {64 * t_code})

* logic outputs through 1k onto the 20 fF code wires
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k
cw_d0 d0 0 20f
cw_d1 d1 0 20f
cw_d2 d2 0 20f
cw_d3 d3 0 20f
cw_d4 d4 0 20f
cw_d5 d5 0 20f

xup0 d0 da0 dab0 dvdd avdd 0 level_up
xup1 d1 da1 dab1 dvdd avdd 0 level_up
xup2 d2 da2 dab2 dvdd avdd 0 level_up
xup3 d3 da3 dab3 dvdd avdd 0 level_up
xup4 d4 da4 dab4 dvdd avdd 0 level_up
xup5 d5 da5 dab5 dvdd avdd 0 level_up

* row select
xrow da3 da4 da5 r0 r1 r2 r3 r4 r5 r6 r7 rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 avdd 0 decoder3to8

* column address, odd rows run backwards
xfold0 da0 da3 x0 avdd 0 xor2_hv
xfold1 da1 da3 x1 avdd 0 xor2_hv
xfold2 da2 da3 x2 avdd 0 xor2_hv
xcol x0 x1 x2 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7 avdd 0 decoder3to8

* The tap array and the column mux load the selects with their gates.
* Without the string every switch has both ends on one node at mid scale.
vtaps taps 0 1.5
xtaps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ r0 r1 r2 r3 r4 r5 r6 r7 rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7
+ taps taps taps taps taps taps taps taps avdd 0 tap_array
xmux0 taps taps cs0 csb0 avdd 0 tgate
xmux1 taps taps cs1 csb1 avdd 0 tgate
xmux2 taps taps cs2 csb2 avdd 0 tgate
xmux3 taps taps cs3 csb3 avdd 0 tgate
xmux4 taps taps cs4 csb4 avdd 0 tgate
xmux5 taps taps cs5 csb5 avdd 0 tgate
xmux6 taps taps cs6 csb6 avdd 0 tgate
xmux7 taps taps cs7 csb7 avdd 0 tgate

* select wires, as in the dac
xwires da0 da1 da2 da3 da4 da5 r0 r1 r2 r3 r4 r5 r6 r7 rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7 0 select_wires

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu method=gear reltol=1e-4 numdgt=7
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(avdd) v(dvdd)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(rb0) v(rb1) v(rb2) v(rb3) v(rb4) v(rb5) v(rb6) v(rb7)
+ v(cs0) v(cs1) v(cs2) v(cs3) v(cs4) v(cs5) v(cs6) v(cs7) v(csb0) v(csb1) v(csb2) v(csb3) v(csb4) v(csb5) v(csb6) v(csb7)
tran 0.1n 6.5u 0 1n
let vdd = v(avdd)
let vddd = v(dvdd)
wrdata decoder.dat d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7 vdd vddd
.endc
.end
