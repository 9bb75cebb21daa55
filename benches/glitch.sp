nagsteer glitch: major carry 127 <-> 128
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.include host.spice
.param vdd=1.8

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}                $ IREF from a source of its own, never from the measured VDD
Iiref vrefs iref 20u

* host side, on a supply of its own so that VDD never carries the pin drivers
Vhost vhost 0 {vdd}
Vlow host_low 0 0

* clock: high at t = 0 so the operating point loads the latches; rising edges at 15 ns + 10 ns * j
Vclk host_clk 0 PULSE({vdd} 0 10n 50p 50p 4.95n 10n)
xhclk host_clk clk 0 host_clock

* static pins
xhpd host_low pd vhost 0 host_logic
xhten host_low ten vhost 0 host_logic
xht0 host_low t0 vhost 0 host_logic
xht1 host_low t1 vhost 0 host_logic
xht2 host_low t2 vhost 0 host_logic
xht3 host_low t3 vhost 0 host_logic
xht4 host_low t4 vhost 0 host_logic
xht5 host_low t5 vhost 0 host_logic
xht6 host_low t6 vhost 0 host_logic
xht7 host_low t7 vhost 0 host_logic
xht8 host_low t8 vhost 0 host_logic
xht9 host_low t9 vhost 0 host_logic
xht10 host_low t10 vhost 0 host_logic
xht11 host_low t11 vhost 0 host_logic

* codes 0 -> 255 -> 127 -> 128 -> 127, two periods each; D moves 1 ns after a falling CLK edge
* bits 0..6: 0 (edges 0,1) 1 (255: 2,3) 1 (127: 4,5) 0 (128: 6,7) 1 (127: 8,9)
Vd0 host_d0 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd1 host_d1 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd2 host_d2 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd3 host_d3 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd4 host_d4 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd5 host_d5 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
Vd6 host_d6 0 PWL(0 0 30.975n 0 31.025n {vdd} 70.975n {vdd} 71.025n 0 90.975n 0 91.025n {vdd})
* bit 7: 0 (edges 0,1) 1 (255) 0 (127) 1 (128) 0 (127)
Vd7 host_d7 0 PWL(0 0 30.975n 0 31.025n {vdd} 50.975n {vdd} 51.025n 0 70.975n 0 71.025n {vdd} 90.975n {vdd} 91.025n 0)
xhd0 host_d0 d0 vhost 0 host_logic
xhd1 host_d1 d1 vhost 0 host_logic
xhd2 host_d2 d2 vhost 0 host_logic
xhd3 host_d3 d3 vhost 0 host_logic
xhd4 host_d4 d4 vhost 0 host_logic
xhd5 host_d5 d5 vhost 0 host_logic
xhd6 host_d6 d6 vhost 0 host_logic
xhd7 host_d7 d7 vhost 0 host_logic

* macro and its loads: 50 ohm || 2 pF to VDD on each side
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50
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
