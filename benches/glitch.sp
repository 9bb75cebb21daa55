nagsteer glitch: major carry 127 <-> 128 (architecture, section 4, glitch)
* Codes 0 -> 255 -> 127 -> 128 -> 127, each held two clock periods. CLK 100 MHz with 50 ps edges,
* high at t = 0 so the operating point loads the latches; rising edges at 15 ns + 10 ns * j.
* D changes 1 ns after each falling CLK edge (11 ns + 10 ns * j). Post: measure/glitch.py.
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
* bits 0..6: 0 (edges 0,1) 1 (255: 2,3) 1 (127: 4,5) 0 (128: 6,7) 1 (127: 8,9)
Vd0 d0 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd1 d1 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd2 d2 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd3 d3 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd4 d4 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd5 d5 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd6 d6 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
* bit 7: 0 (edges 0,1) 1 (255) 0 (127) 1 (128) 0 (127)
Vd7 d7 0 PWL(0 0 30.975n 0 31.025n {vdd} 50.975n {vdd} 51.025n 0 70.975n 0 71.025n {vdd} 90.975n {vdd} 91.025n 0)
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 0 0 0 0 0 0 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50                   $ output load: 50 ohm || 2 pF to VDD on each side
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p
.control
set wr_singlescale
save v(clk) v(ioutn) v(ioutp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 5p 116n 0 20p
wrdata glitch.txt v(clk) v(ioutn) v(ioutp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
