nagsteer settle: full-scale step 0 -> 255 -> 0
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

* every bit 0 (edges 0,1) 1 (edges 2,3,4) 0 (edges 5,6,7); D moves 1 ns after a falling CLK edge;
* sd sets D for the awake operating points
.param sd=0
Vd host_d 0 DC {vdd*sd} PWL(0 0 30.975n 0 31.025n {vdd} 60.975n {vdd} 61.025n 0)
xhd0 host_d d0 vhost 0 host_logic
xhd1 host_d d1 vhost 0 host_logic
xhd2 host_d d2 vhost 0 host_logic
xhd3 host_d d3 vhost 0 host_logic
xhd4 host_d d4 vhost 0 host_logic
xhd5 host_d d5 vhost 0 host_logic
xhd6 host_d d6 vhost 0 host_logic
xhd7 host_d d7 vhost 0 host_logic

* macro and its loads: 50 ohm || 2 pF to VDD on each side
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p

.control
set wr_singlescale
save v(clk) v(ioutn) v(ioutp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save v(vdd) v(xdut.xsw.xc8_gp) v(xdut.xsw.xc8_gn)
tran 5p 96n 0 20p
wrdata settle.txt v(clk) v(ioutn) v(ioutp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)

* CLK pin to bit 7's on-going switch gate, at the 0 -> 255 edge (35 ns) and the 255 -> 0 edge (65 ns)
let vh = v(vdd)[0] / 2
meas tran clk_up when v(clk)=$&vh rise=1 td=34n
meas tran gate_up when v(xdut.xsw.xc8_gp)=$&vh rise=1 td=34n
meas tran clk_down when v(clk)=$&vh rise=1 td=64n
meas tran gate_down when v(xdut.xsw.xc8_gn)=$&vh rise=1 td=64n
let up = (gate_up - clk_up) * 1e12
let down = (gate_down - clk_down) * 1e12
let worst = (up + down + abs(up - down)) / 2
echo "clk_gate_ps = $&worst"

* awake operating points of codes 255 and 0, CLK held high: the finals of the steps
alterparam sd = 1
reset
op
wrdata settle_255.txt v(ioutn) v(ioutp)
alterparam sd = 0
reset
op
wrdata settle_0.txt v(ioutn) v(ioutp)
.endc
.end
