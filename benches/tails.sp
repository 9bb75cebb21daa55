nagsteer tails: each tail's dip at the major carry and at test-mode steps, and test-mode settling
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
xhpd host_low pd vhost 0 host_logic

* service: 127 (edges at 15, 25 ns), 128 (35, 45), 127; D moves 1 ns after a falling CLK edge
Vd0 host_d0 0 PWL(0 {vdd} 30.975n {vdd} 31.025n 0 50.975n 0 51.025n {vdd})
Vd7 host_d7 0 PWL(0 0 30.975n 0 31.025n {vdd} 50.975n {vdd} 51.025n 0)
xhd0 host_d0 d0 vhost 0 host_logic
xhd1 host_d0 d1 vhost 0 host_logic
xhd2 host_d0 d2 vhost 0 host_logic
xhd3 host_d0 d3 vhost 0 host_logic
xhd4 host_d0 d4 vhost 0 host_logic
xhd5 host_d0 d5 vhost 0 host_logic
xhd6 host_d0 d6 vhost 0 host_logic
xhd7 host_d7 d7 vhost 0 host_logic

* DC state of the test pins for the operating points; 0 during the run
.param sten=0 s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0 s9=0 s10=0 s11=0

* test mode: TEST_EN rises at 71 ns and falls at 136 ns; T moves 0.3 ns after a rising CLK edge, as
* the sequencer's flops drive it: all-on at 85.3 ns, all-off, cell 6 alone, cell 7 alone, all-on,
* and all-off 0.3 ns after TEST_EN falls (the sequencer's clear)
Vten host_ten 0 DC {vdd*sten} PWL(0 0 70.975n 0 71.025n {vdd} 135.975n {vdd} 136.025n 0)
xhten host_ten ten vhost 0 host_logic
Vt0 host_t0 0 DC {vdd*s0} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt1 host_t1 0 DC {vdd*s1} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt2 host_t2 0 DC {vdd*s2} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt3 host_t3 0 DC {vdd*s3} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt4 host_t4 0 DC {vdd*s4} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt5 host_t5 0 DC {vdd*s5} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt6 host_t6 0 DC {vdd*s6} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 105.275n 0 105.325n {vdd} 115.275n {vdd} 115.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt7 host_t7 0 DC {vdd*s7} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 115.275n 0 115.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt8 host_t8 0 DC {vdd*s8} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt9 host_t9 0 DC {vdd*s9} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt10 host_t10 0 DC {vdd*s10} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
Vt11 host_t11 0 DC {vdd*s11} PWL(0 0 85.275n 0 85.325n {vdd} 95.275n {vdd} 95.325n 0 125.275n 0 125.325n {vdd} 136.275n {vdd} 136.325n 0)
xht0 host_t0 t0 vhost 0 host_logic
xht1 host_t1 t1 vhost 0 host_logic
xht2 host_t2 t2 vhost 0 host_logic
xht3 host_t3 t3 vhost 0 host_logic
xht4 host_t4 t4 vhost 0 host_logic
xht5 host_t5 t5 vhost 0 host_logic
xht6 host_t6 t6 vhost 0 host_logic
xht7 host_t7 t7 vhost 0 host_logic
xht8 host_t8 t8 vhost 0 host_logic
xht9 host_t9 t9 vhost 0 host_logic
xht10 host_t10 t10 vhost 0 host_logic
xht11 host_t11 t11 vhost 0 host_logic

* macro and its loads: 50 ohm || 2 pF to VDD on each side
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p

.control
set wr_singlescale
save v(clk) v(ten) v(ioutn) v(ioutp) v(t0) v(t6) v(t7) v(d0) v(d7)
save v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.c11)
tran 5p 150n 0 20p
wrdata tails.txt v(clk) v(ten) v(ioutn) v(ioutp) v(t0) v(t6) v(t7) v(d0) v(d7) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.c11)

* DC level of each test-mode state: all-off, all-on, cell 6 alone, cell 7 alone
alterparam sten = 1
reset
op
wrdata tails_off.txt v(ioutn) v(ioutp)
alterparam s0 = 1
alterparam s1 = 1
alterparam s2 = 1
alterparam s3 = 1
alterparam s4 = 1
alterparam s5 = 1
alterparam s6 = 1
alterparam s7 = 1
alterparam s8 = 1
alterparam s9 = 1
alterparam s10 = 1
alterparam s11 = 1
reset
op
wrdata tails_on.txt v(ioutn) v(ioutp)
alterparam s0 = 0
alterparam s1 = 0
alterparam s2 = 0
alterparam s3 = 0
alterparam s4 = 0
alterparam s5 = 0
alterparam s7 = 0
alterparam s8 = 0
alterparam s9 = 0
alterparam s10 = 0
alterparam s11 = 0
reset
op
wrdata tails_c6.txt v(ioutn) v(ioutp)
alterparam s6 = 0
alterparam s7 = 1
reset
op
wrdata tails_c7.txt v(ioutn) v(ioutp)

* DC level of code 127 in service, the state after TEST_EN falls
alterparam s7 = 0
alterparam sten = 0
reset
op
wrdata tails_127.txt v(ioutn) v(ioutp)
.endc
.end
