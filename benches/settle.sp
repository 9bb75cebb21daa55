nagsteer settle: full-scale step 0 -> 255 -> 0 (architecture, section 4, settle)
* Each code held three periods. CLK high at t = 0 (the operating point loads the latches), rising
* edges at 15 ns + 10 ns * j; D changes 1 ns after each falling edge. Post: measure/settle.py.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}                $ IREF from a source of its own, never from the measured VDD
Iiref vrefs iref 20u
Vclk clk 0 PULSE({vdd} 0 10n 50p 50p 4.95n 10n)
Vpd pd 0 0
Vten ten 0 0
* every bit: 0 (edges 0,1) 1 (edges 2,3,4) 0 (edges 5,6,7)
Vd0 d0 0 PWL(0 0 30.975n 0 31.025n {vdd} 60.975n {vdd} 61.025n 0)
Vd1 d1 0 PWL(0 0 30.975n 0 31.025n {vdd} 60.975n {vdd} 61.025n 0)
Vd2 d2 0 PWL(0 0 30.975n 0 31.025n {vdd} 60.975n {vdd} 61.025n 0)
Vd3 d3 0 PWL(0 0 30.975n 0 31.025n {vdd} 60.975n {vdd} 61.025n 0)
Vd4 d4 0 PWL(0 0 30.975n 0 31.025n {vdd} 60.975n {vdd} 61.025n 0)
Vd5 d5 0 PWL(0 0 30.975n 0 31.025n {vdd} 60.975n {vdd} 61.025n 0)
Vd6 d6 0 PWL(0 0 30.975n 0 31.025n {vdd} 60.975n {vdd} 61.025n 0)
Vd7 d7 0 PWL(0 0 30.975n 0 31.025n {vdd} 60.975n {vdd} 61.025n 0)
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 0 0 0 0 0 0 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50                   $ output load: 50 ohm || 2 pF to VDD on each side
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p
.control
set wr_singlescale
save v(clk) v(ioutn) v(ioutp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 5p 96n 0 20p
wrdata settle.txt v(clk) v(ioutn) v(ioutp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
