gamma string taps between both references
.lib cornerRES.lib res_typ

.include ../build/netlist/rstring.spice

* each reference through its 50 Ohm source
vrefh refh 0 2.7
vrefl refl 0 0.3
rrefh refh t63 50
rrefl refl t0 50
xstring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 0 rstring

.control
set num_threads=1
op
let string_ua = -i(vrefh) * 1e6

* the taps against their codes, at full precision
let code = vector(64)
let volts = vector(64)
let index = 0
while index < 64
  let volts[index] = v(t$&index)
  let index = index + 1
end
setscale code
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata string.dat volts
echo "string_ua = $&string_ua"
.endc
.end
