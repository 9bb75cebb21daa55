nagsteer linearity: DC transfer and weight walk
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../cells/nagsteer_core.spice
.include host.spice
.param vdd=1.8

* Speed aids for the points that still fall back to gmin stepping: gmin 1e-11 S across each
* junction (ten times the default) shortens each fallback; itl2 = 20 and noopiter give up a
* failing point sooner. rshunt: 1 GOhm from every node to ground gives the nodes between two off
* devices (the test selects' stacks) a defined level; without it some points failed every
* fallback and went on to a transient operating point (tt: 4 of 28 samples, up to 581 s a run).
* It moves the outputs by up to 0.0058 LSB, a gain, and by at most 3e-4 LSB off a straight line
* (tt, sample 3, first 176 steps)
.option gmin=1e-11 itl2=20 noopiter rshunt=1e9

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}                $ IREF from a source of its own, never from the measured VDD
Iiref vrefs iref 20u

* host side
Vlow host_low 0 0

* clock held high: the latches are transparent
Vclk host_clk 0 {vdd}
xhclk host_clk clk 0 host_clock
Rhpd host_low pd 1k

* code and walk state from two control sources (bench only); the sweep visits the codes in
* Gray order, code = s XOR (s >> 1) at step s, so one bit moves a step and fewer points need
* gmin stepping (116 s against 142 s in binary order, tt, sample 1, on an earlier netlist)
Vcode code 0 0
Vwk wk 0 -1                        $ -1 during the code sweep: TEST_EN low
Bten host_ten 0 V = v(wk) > -0.5 ? {vdd} : 0
Bd0 host_d0 0 V = {vdd}*abs((floor(v(code)/1+0.25) - 2*floor(v(code)/2+0.125)) - (floor(v(code)/2+0.125) - 2*floor(v(code)/4+0.0625)))
Bd1 host_d1 0 V = {vdd}*abs((floor(v(code)/2+0.125) - 2*floor(v(code)/4+0.0625)) - (floor(v(code)/4+0.0625) - 2*floor(v(code)/8+0.03125)))
Bd2 host_d2 0 V = {vdd}*abs((floor(v(code)/4+0.0625) - 2*floor(v(code)/8+0.03125)) - (floor(v(code)/8+0.03125) - 2*floor(v(code)/16+0.015625)))
Bd3 host_d3 0 V = {vdd}*abs((floor(v(code)/8+0.03125) - 2*floor(v(code)/16+0.015625)) - (floor(v(code)/16+0.015625) - 2*floor(v(code)/32+0.0078125)))
Bd4 host_d4 0 V = {vdd}*abs((floor(v(code)/16+0.015625) - 2*floor(v(code)/32+0.0078125)) - (floor(v(code)/32+0.0078125) - 2*floor(v(code)/64+0.00390625)))
Bd5 host_d5 0 V = {vdd}*abs((floor(v(code)/32+0.0078125) - 2*floor(v(code)/64+0.00390625)) - (floor(v(code)/64+0.00390625) - 2*floor(v(code)/128+0.00195312)))
Bd6 host_d6 0 V = {vdd}*abs((floor(v(code)/64+0.00390625) - 2*floor(v(code)/128+0.00195312)) - (floor(v(code)/128+0.00195312) - 2*floor(v(code)/256+0.000976562)))
Bd7 host_d7 0 V = {vdd}*abs((floor(v(code)/128+0.00195312) - 2*floor(v(code)/256+0.000976562)) - (floor(v(code)/256+0.000976562) - 2*floor(v(code)/512+0.000488281)))
* walk state wk: 0 all-off, i+1 cell i alone, 13 all-on
Bt0 host_t0 0 V = (abs(v(wk)-1) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt1 host_t1 0 V = (abs(v(wk)-2) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt2 host_t2 0 V = (abs(v(wk)-3) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt3 host_t3 0 V = (abs(v(wk)-4) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt4 host_t4 0 V = (abs(v(wk)-5) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt5 host_t5 0 V = (abs(v(wk)-6) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt6 host_t6 0 V = (abs(v(wk)-7) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt7 host_t7 0 V = (abs(v(wk)-8) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt8 host_t8 0 V = (abs(v(wk)-9) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt9 host_t9 0 V = (abs(v(wk)-10) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt10 host_t10 0 V = (abs(v(wk)-11) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt11 host_t11 0 V = (abs(v(wk)-12) < 0.5 || v(wk) > 12.5) ? {vdd} : 0

* pins through 1 kOhm, a host driver's output resistance
* At DC the pins draw no current, so a driver's output sits at its rail. With the kit's buf_2 on
* every pin, dynamic gmin stepping failed at most codes and a run passed 15 minutes (tt).
Rhten host_ten ten 1k
Rhd0 host_d0 d0 1k
Rhd1 host_d1 d1 1k
Rhd2 host_d2 d2 1k
Rhd3 host_d3 d3 1k
Rhd4 host_d4 d4 1k
Rhd5 host_d5 d5 1k
Rhd6 host_d6 d6 1k
Rhd7 host_d7 d7 1k
Rht0 host_t0 t0 1k
Rht1 host_t1 t1 1k
Rht2 host_t2 t2 1k
Rht3 host_t3 t3 1k
Rht4 host_t4 t4 1k
Rht5 host_t5 t5 1k
Rht6 host_t6 t6 1k
Rht7 host_t7 t7 1k
Rht8 host_t8 t8 1k
Rht9 host_t9 t9 1k
Rht10 host_t10 t10 1k
Rht11 host_t11 t11 1k

* macro and its loads: 50 ohm || 2 pF to VDD on each side (open at DC)
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p

.control
* Step each point from the one before. The kit is read under signoff's ngbehavior=hsa, and in
* that mode ngspice solves every .dc point from scratch (a full operating point, so gmin stepping
* at 267 of 270 points; ss_cold, sample 1). A blank circuit read after dropping hs sets the flag
* back for the sweep; the netlist, as read, is unchanged.
set ngbehavior=a
circbyline * continuation
circbyline .end
remcirc

shell rm -f linearity.txt
set appendwrite
set wr_singlescale
dc vcode 0 255 1
wrdata linearity.txt v(ioutn) v(ioutp)
alter vcode dc = 0
dc vwk 0 13 1
wrdata linearity.txt v(ioutn) v(ioutp)
.endc
.end
