v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 660 60 660 {}
L 4 -60 -20 -60 660 {}
L 4 60 -20 60 660 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=T0 dir=inout}
T {T0} -55 -5 0 0 0.1 0.1 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=T1 dir=inout}
T {T1} -55 15 0 0 0.1 0.1 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=T2 dir=inout}
T {T2} -55 35 0 0 0.1 0.1 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=T3 dir=inout}
T {T3} -55 55 0 0 0.1 0.1 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T4 dir=inout}
T {T4} -55 75 0 0 0.1 0.1 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=T5 dir=inout}
T {T5} -55 95 0 0 0.1 0.1 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=T6 dir=inout}
T {T6} -55 115 0 0 0.1 0.1 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=T7 dir=inout}
T {T7} -55 135 0 0 0.1 0.1 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=T8 dir=inout}
T {T8} -55 155 0 0 0.1 0.1 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=T9 dir=inout}
T {T9} -55 175 0 0 0.1 0.1 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=T10 dir=inout}
T {T10} -55 195 0 0 0.1 0.1 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=T11 dir=inout}
T {T11} -55 215 0 0 0.1 0.1 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=T12 dir=inout}
T {T12} -55 235 0 0 0.1 0.1 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=T13 dir=inout}
T {T13} -55 255 0 0 0.1 0.1 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=T14 dir=inout}
T {T14} -55 275 0 0 0.1 0.1 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=T15 dir=inout}
T {T15} -55 295 0 0 0.1 0.1 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=T16 dir=inout}
T {T16} -55 315 0 0 0.1 0.1 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=T17 dir=inout}
T {T17} -55 335 0 0 0.1 0.1 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=T18 dir=inout}
T {T18} -55 355 0 0 0.1 0.1 {}
L 4 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=T19 dir=inout}
T {T19} -55 375 0 0 0.1 0.1 {}
L 4 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=T20 dir=inout}
T {T20} -55 395 0 0 0.1 0.1 {}
L 4 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=T21 dir=inout}
T {T21} -55 415 0 0 0.1 0.1 {}
L 4 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=T22 dir=inout}
T {T22} -55 435 0 0 0.1 0.1 {}
L 4 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=T23 dir=inout}
T {T23} -55 455 0 0 0.1 0.1 {}
L 4 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=T24 dir=inout}
T {T24} -55 475 0 0 0.1 0.1 {}
L 4 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=T25 dir=inout}
T {T25} -55 495 0 0 0.1 0.1 {}
L 4 -80 520 -60 520 {}
B 5 -82.5 517.5 -77.5 522.5 {name=T26 dir=inout}
T {T26} -55 515 0 0 0.1 0.1 {}
L 4 -80 540 -60 540 {}
B 5 -82.5 537.5 -77.5 542.5 {name=T27 dir=inout}
T {T27} -55 535 0 0 0.1 0.1 {}
L 4 -80 560 -60 560 {}
B 5 -82.5 557.5 -77.5 562.5 {name=T28 dir=inout}
T {T28} -55 555 0 0 0.1 0.1 {}
L 4 -80 580 -60 580 {}
B 5 -82.5 577.5 -77.5 582.5 {name=T29 dir=inout}
T {T29} -55 575 0 0 0.1 0.1 {}
L 4 -80 600 -60 600 {}
B 5 -82.5 597.5 -77.5 602.5 {name=T30 dir=inout}
T {T30} -55 595 0 0 0.1 0.1 {}
L 4 -80 620 -60 620 {}
B 5 -82.5 617.5 -77.5 622.5 {name=T31 dir=inout}
T {T31} -55 615 0 0 0.1 0.1 {}
L 4 80 620 60 620 {}
B 5 77.5 617.5 82.5 622.5 {name=T32 dir=inout}
T {T32} 55 615 0 1 0.1 0.1 {}
L 4 80 600 60 600 {}
B 5 77.5 597.5 82.5 602.5 {name=T33 dir=inout}
T {T33} 55 595 0 1 0.1 0.1 {}
L 4 80 580 60 580 {}
B 5 77.5 577.5 82.5 582.5 {name=T34 dir=inout}
T {T34} 55 575 0 1 0.1 0.1 {}
L 4 80 560 60 560 {}
B 5 77.5 557.5 82.5 562.5 {name=T35 dir=inout}
T {T35} 55 555 0 1 0.1 0.1 {}
L 4 80 540 60 540 {}
B 5 77.5 537.5 82.5 542.5 {name=T36 dir=inout}
T {T36} 55 535 0 1 0.1 0.1 {}
L 4 80 520 60 520 {}
B 5 77.5 517.5 82.5 522.5 {name=T37 dir=inout}
T {T37} 55 515 0 1 0.1 0.1 {}
L 4 80 500 60 500 {}
B 5 77.5 497.5 82.5 502.5 {name=T38 dir=inout}
T {T38} 55 495 0 1 0.1 0.1 {}
L 4 80 480 60 480 {}
B 5 77.5 477.5 82.5 482.5 {name=T39 dir=inout}
T {T39} 55 475 0 1 0.1 0.1 {}
L 4 80 460 60 460 {}
B 5 77.5 457.5 82.5 462.5 {name=T40 dir=inout}
T {T40} 55 455 0 1 0.1 0.1 {}
L 4 80 440 60 440 {}
B 5 77.5 437.5 82.5 442.5 {name=T41 dir=inout}
T {T41} 55 435 0 1 0.1 0.1 {}
L 4 80 420 60 420 {}
B 5 77.5 417.5 82.5 422.5 {name=T42 dir=inout}
T {T42} 55 415 0 1 0.1 0.1 {}
L 4 80 400 60 400 {}
B 5 77.5 397.5 82.5 402.5 {name=T43 dir=inout}
T {T43} 55 395 0 1 0.1 0.1 {}
L 4 80 380 60 380 {}
B 5 77.5 377.5 82.5 382.5 {name=T44 dir=inout}
T {T44} 55 375 0 1 0.1 0.1 {}
L 4 80 360 60 360 {}
B 5 77.5 357.5 82.5 362.5 {name=T45 dir=inout}
T {T45} 55 355 0 1 0.1 0.1 {}
L 4 80 340 60 340 {}
B 5 77.5 337.5 82.5 342.5 {name=T46 dir=inout}
T {T46} 55 335 0 1 0.1 0.1 {}
L 4 80 320 60 320 {}
B 5 77.5 317.5 82.5 322.5 {name=T47 dir=inout}
T {T47} 55 315 0 1 0.1 0.1 {}
L 4 80 300 60 300 {}
B 5 77.5 297.5 82.5 302.5 {name=T48 dir=inout}
T {T48} 55 295 0 1 0.1 0.1 {}
L 4 80 280 60 280 {}
B 5 77.5 277.5 82.5 282.5 {name=T49 dir=inout}
T {T49} 55 275 0 1 0.1 0.1 {}
L 4 80 260 60 260 {}
B 5 77.5 257.5 82.5 262.5 {name=T50 dir=inout}
T {T50} 55 255 0 1 0.1 0.1 {}
L 4 80 240 60 240 {}
B 5 77.5 237.5 82.5 242.5 {name=T51 dir=inout}
T {T51} 55 235 0 1 0.1 0.1 {}
L 4 80 220 60 220 {}
B 5 77.5 217.5 82.5 222.5 {name=T52 dir=inout}
T {T52} 55 215 0 1 0.1 0.1 {}
L 4 80 200 60 200 {}
B 5 77.5 197.5 82.5 202.5 {name=T53 dir=inout}
T {T53} 55 195 0 1 0.1 0.1 {}
L 4 80 180 60 180 {}
B 5 77.5 177.5 82.5 182.5 {name=T54 dir=inout}
T {T54} 55 175 0 1 0.1 0.1 {}
L 4 80 160 60 160 {}
B 5 77.5 157.5 82.5 162.5 {name=T55 dir=inout}
T {T55} 55 155 0 1 0.1 0.1 {}
L 4 80 140 60 140 {}
B 5 77.5 137.5 82.5 142.5 {name=T56 dir=inout}
T {T56} 55 135 0 1 0.1 0.1 {}
L 4 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=T57 dir=inout}
T {T57} 55 115 0 1 0.1 0.1 {}
L 4 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=T58 dir=inout}
T {T58} 55 95 0 1 0.1 0.1 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=T59 dir=inout}
T {T59} 55 75 0 1 0.1 0.1 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=T60 dir=inout}
T {T60} 55 55 0 1 0.1 0.1 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=T61 dir=inout}
T {T61} 55 35 0 1 0.1 0.1 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=T62 dir=inout}
T {T62} 55 15 0 1 0.1 0.1 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=T63 dir=inout}
T {T63} 55 -5 0 1 0.1 0.1 {}
L 4 0 660 0 680 {}
B 5 -2.5 677.5 2.5 682.5 {name=VSS dir=inout}
T {@symname} -30 325 0 0 0.2 0.2 {}
