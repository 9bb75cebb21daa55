nagsteer seqwalk: the weight walk made by the sequencer on tester clocks

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}                $ IREF from a source of its own, never from the measured VDD
Iiref vrefs iref 20u

* host side, on a supply of its own
Vhost vhost 0 {vdd}
Vlow host_low 0 0

* tester clock: 100 MHz, rising at 20 ns + 10 ns * j, so each walk state holds one period
Vclk host_clk 0 PULSE(0 {vdd} 20n 50p 50p 4.95n 10n)
xhclk host_clk clk 0 host_clock

* TEST_EN rises at 46 ns and drops for one period at 386 ns; PD pulses from 266 to 306 ns;
* each moves 1 ns after a falling CLK edge
Vten host_ten 0 PWL(0 0 45.975n 0 46.025n {vdd} 385.975n {vdd} 386.025n 0 395.975n 0 396.025n {vdd})
Vpd host_pd 0 PWL(0 0 265.975n 0 266.025n {vdd} 305.975n {vdd} 306.025n 0)
xhten host_ten ten vhost 0 host_logic
xhpd host_pd pd vhost 0 host_logic
xhd0 host_low d0 vhost 0 host_logic
xhd1 host_low d1 vhost 0 host_logic
xhd2 host_low d2 vhost 0 host_logic
xhd3 host_low d3 vhost 0 host_logic
xhd4 host_low d4 vhost 0 host_logic
xhd5 host_low d5 vhost 0 host_logic
xhd6 host_low d6 vhost 0 host_logic
xhd7 host_low d7 vhost 0 host_logic

* macro and its loads: 50 ohm || 2 pF to VDD on each side
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 ioutp ioutn nagsteer
Rlp vdd ioutp 50
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p

.control
set wr_singlescale
save v(clk) v(ten) v(pd) v(ioutn) v(ioutp) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11)
tran 20p 460n 0 200p
wrdata seqwalk.txt v(clk) v(ten) v(pd) v(ioutn) v(ioutp) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11)
.endc
.end
