nagsteer skew: each bit's CLK -> output delay, rising and falling, and each tail's dip
* Design bench (no locked row): for b = 0..7 the code goes 0 -> 2^b -> 0, each held two periods,
* then 0 -> 127 -> 128 -> 127 once more as a check. Post measure/skew.py takes each bit's step
* from vd(t) - vd(t - T), which takes out the clock feedthrough that repeats every period, and
* times its 50 % crossing from the CLK edge; the tail dips are min v(Ck) during the bit's edges
* against its level a period earlier. CLK high at t = 0, rising edges at 15 ns + 10 ns * j.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}
Iiref vrefs iref 20u
Vclk clk 0 PULSE({vdd} 0 10n 50p 50p 4.95n 10n)
Vpd pd 0 0
Vten ten 0 0
* bit b high from edge 2+4b to edge 4+4b (D moves at 11 ns + 10 ns * edge)
Vd0 d0 0 PWL(0 0 30.975n 0 31.025n {vdd} 50.975n {vdd} 51.025n 0)
Vd1 d1 0 PWL(0 0 70.975n 0 71.025n {vdd} 90.975n {vdd} 91.025n 0)
Vd2 d2 0 PWL(0 0 110.975n 0 111.025n {vdd} 130.975n {vdd} 131.025n 0)
Vd3 d3 0 PWL(0 0 150.975n 0 151.025n {vdd} 170.975n {vdd} 171.025n 0)
Vd4 d4 0 PWL(0 0 190.975n 0 191.025n {vdd} 210.975n {vdd} 211.025n 0)
Vd5 d5 0 PWL(0 0 230.975n 0 231.025n {vdd} 250.975n {vdd} 251.025n 0)
Vd6 d6 0 PWL(0 0 270.975n 0 271.025n {vdd} 290.975n {vdd} 291.025n 0)
Vd7 d7 0 PWL(0 0 310.975n 0 311.025n {vdd} 330.975n {vdd} 331.025n 0)
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 0 0 0 0 0 0 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50                   $ output load: 50 ohm || 2 pF to VDD on each side
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p
.control
set wr_singlescale
save v(clk) v(ioutn) v(ioutp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.c11)
tran 5p 356n 0 20p
wrdata skew.txt v(clk) v(ioutn) v(ioutp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.c11)
.endc
.end
