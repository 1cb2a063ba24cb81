dac dc transfer, all 64 codes
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

.include ../build/netlist/inv_hv.spice
.include ../build/netlist/tgate.spice
.include ../build/netlist/nand3_hv.spice
.include ../build/netlist/xor2_hv.spice
.include ../build/netlist/rstring.spice
.include ../spice/decoder3to8.sp
.include ../spice/tap_array.sp
.include ../spice/dac.sp

* 2 us per code, binary count from 0 at t=0 to 63 at 126 us
.param tcode=2u tedge=10n

vavdd avdd 0 {vdd}

* references
vrefh refh 0 2.7
rrefh refh vrefh 50
vrefl refl 0 0.3
rrefl refl vrefl 50

* code inputs
vd0 sd0 0 pulse(0 {vdd} {1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
vd1 sd1 0 pulse(0 {vdd} {2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vd2 sd2 0 pulse(0 {vdd} {4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vd3 sd3 0 pulse(0 {vdd} {8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vd4 sd4 0 pulse(0 {vdd} {16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vd5 sd5 0 pulse(0 {vdd} {32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
rd0 sd0 d0 1k
rd1 sd1 d1 1k
rd2 sd2 d2 1k
rd3 sd3 d3 1k
rd4 sd4 d4 1k
rd5 sd5 d5 1k

xdac d0 d1 d2 d3 d4 d5 vrefh vrefl vp avdd 0 dac

* buffer input
cload vp 0 0.2p

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5n 128u 0 20n

* string current and decoder idle current, quiet part of code 62
meas tran istring avg i(vrefh) from=124.5u to=125.9u
meas tran iavdd avg i(vavdd) from=124.5u to=125.9u

* decoding delay: row select on 31 to 32, column select through the xor on 8 to 9 and 62 to 63
let half = v(avdd)[0]/2
meas tran trow trig v(d5) val=$&half rise=1 targ v(xdac.r4) val=$&half rise=1
meas tran tcol trig v(d0) val=$&half rise=5 targ v(xdac.cs6) val=$&half rise=1 td=17.9u
meas tran tcolb trig v(d0) val=$&half rise=32 targ v(xdac.cs0) val=$&half rise=1 td=125.9u

let string_ua = -istring*1e6
let avdd_static_ua = -iavdd*1e6
let decode_ns = trow*1e9
if tcol*1e9 > decode_ns
  let decode_ns = tcol*1e9
end
if tcolb*1e9 > decode_ns
  let decode_ns = tcolb*1e9
end
echo "string_ua = $&string_ua"
echo "avdd_static_ua = $&avdd_static_ua"
echo "decode_ns = $&decode_ns"

* sample each code 50 ns before the next edge, steps shrink with code so the upper one is the local lsb
linearize v(vp)
let k = 0
let worst = 0
let worstmv = 0
let worstcode = 0
while k < 64
  let vtap = v(vp)[(k + 1)*400 - 10]
  echo "tap_$&k = $&vtap"
  let ideal = 0.3 + 2.4*(k/63)^(1/2.2)
  if k < 63
    let lsb = 0.3 + 2.4*((k + 1)/63)^(1/2.2) - ideal
  else
    let lsb = ideal - 0.3 - 2.4*((k - 1)/63)^(1/2.2)
  end
  let err = abs(vtap - ideal)
  if err/lsb > worst
    let worst = err/lsb
    let worstmv = err*1e3
    let worstcode = k
  end
  let k = k + 1
end

echo "worst_error_lsb = $&worst"
echo "worst_error_mv = $&worstmv"
echo "worst_error_code = $&worstcode"
.endc
.end
