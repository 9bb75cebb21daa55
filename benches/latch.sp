nagsteer latch: load-dependent CLK -> Q delay on the switch core
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.include host.spice
.param vdd=1.8

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}                $ IREF from a source of its own, never from the measured VDD
Iiref vrefs iref 20u

* host side, on a supply of its own
Vhost vhost 0 {vdd}
Vlow host_low 0 0

* clock: high at t = 0 so the operating point loads the latches; rising edges at 15 ns and 25 ns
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

* codes 127 (edge 15 ns loads 128) 127 again at 25 ns; D moves 1 ns after a falling CLK edge
Vdl host_dl 0 PWL(0 {vdd} 10.975n {vdd} 11.025n 0 20.975n 0 21.025n {vdd})
Vdh host_dh 0 PWL(0 0 10.975n 0 11.025n {vdd} 20.975n {vdd} 21.025n 0)
xhd0 host_dl d0 vhost 0 host_logic
xhd1 host_dl d1 vhost 0 host_logic
xhd2 host_dl d2 vhost 0 host_logic
xhd3 host_dl d3 vhost 0 host_logic
xhd4 host_dl d4 vhost 0 host_logic
xhd5 host_dl d5 vhost 0 host_logic
xhd6 host_dl d6 vhost 0 host_logic
xhd7 host_dh d7 vhost 0 host_logic

* macro and its loads: 50 ohm || 2 pF to VDD on each side
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p

* reference latches on the macro's own CK, their outputs unloaded: one follows bits 0..6, one bit 7
xrl vdd vss xdut.ck d0 rq_low rqb_low nagsteer_latch
xrh vdd vss xdut.ck d7 rq_high rqb_high nagsteer_latch

.control
save v(vdd) v(clk) v(xdut.ck) v(rq_low) v(rqb_low) v(rq_high) v(rqb_high)
save v(xdut.q0) v(xdut.qb0) v(xdut.q1) v(xdut.qb1) v(xdut.q2) v(xdut.qb2) v(xdut.q7) v(xdut.qb7)
tran 2p 30n 0 5p
let half = v(vdd)[0] / 2

* reference latches: bit 7's Q rises at 15 ns and falls at 25 ns, bits 0..6 the other way
meas tran r7_q_rise when v(rq_high)=$&half rise=1
meas tran r7_q_fall when v(rq_high)=$&half fall=1
meas tran r7_qb_fall when v(rqb_high)=$&half fall=1
meas tran r7_qb_rise when v(rqb_high)=$&half rise=1
meas tran r0_q_fall when v(rq_low)=$&half fall=1
meas tran r0_q_rise when v(rq_low)=$&half rise=1
meas tran r0_qb_rise when v(rqb_low)=$&half rise=1
meas tran r0_qb_fall when v(rqb_low)=$&half fall=1

* latch 7, full load
meas tran l7_q_rise when v(xdut.q7)=$&half rise=1
meas tran l7_q_fall when v(xdut.q7)=$&half fall=1
meas tran l7_qb_fall when v(xdut.qb7)=$&half fall=1
meas tran l7_qb_rise when v(xdut.qb7)=$&half rise=1

* latches 0, 1 and 2: quarter, half and full load
meas tran l0_q_fall when v(xdut.q0)=$&half fall=1
meas tran l0_q_rise when v(xdut.q0)=$&half rise=1
meas tran l0_qb_rise when v(xdut.qb0)=$&half rise=1
meas tran l0_qb_fall when v(xdut.qb0)=$&half fall=1
meas tran l1_q_fall when v(xdut.q1)=$&half fall=1
meas tran l1_q_rise when v(xdut.q1)=$&half rise=1
meas tran l1_qb_rise when v(xdut.qb1)=$&half rise=1
meas tran l1_qb_fall when v(xdut.qb1)=$&half fall=1
meas tran l2_q_fall when v(xdut.q2)=$&half fall=1
meas tran l2_q_rise when v(xdut.q2)=$&half rise=1
meas tran l2_qb_rise when v(xdut.qb2)=$&half rise=1
meas tran l2_qb_fall when v(xdut.qb2)=$&half fall=1
meas tran ck_first when v(xdut.ck)=$&half rise=1
meas tran ck_second when v(xdut.ck)=$&half rise=2
meas tran clk_first when v(clk)=$&half rise=1

* load delays: each output's delay behind its unloaded twin
let d7_q_rise = (l7_q_rise - r7_q_rise) * 1e12
let d7_q_fall = (l7_q_fall - r7_q_fall) * 1e12
let d7_qb_rise = (l7_qb_rise - r7_qb_rise) * 1e12
let d7_qb_fall = (l7_qb_fall - r7_qb_fall) * 1e12
let d0_q_rise = (l0_q_rise - r0_q_rise) * 1e12
let d0_q_fall = (l0_q_fall - r0_q_fall) * 1e12
let d0_qb_rise = (l0_qb_rise - r0_qb_rise) * 1e12
let d0_qb_fall = (l0_qb_fall - r0_qb_fall) * 1e12
let d1_q_rise = (l1_q_rise - r0_q_rise) * 1e12
let d1_q_fall = (l1_q_fall - r0_q_fall) * 1e12
let d1_qb_rise = (l1_qb_rise - r0_qb_rise) * 1e12
let d1_qb_fall = (l1_qb_fall - r0_qb_fall) * 1e12
let d2_q_rise = (l2_q_rise - r0_q_rise) * 1e12
let d2_q_fall = (l2_q_fall - r0_q_fall) * 1e12
let d2_qb_rise = (l2_qb_rise - r0_qb_rise) * 1e12
let d2_qb_fall = (l2_qb_fall - r0_qb_fall) * 1e12

* worst of the four edges, max(a, b) = (a + b + |a - b|) / 2
let w7a = (d7_q_rise + d7_q_fall + abs(d7_q_rise - d7_q_fall)) / 2
let w7b = (d7_qb_rise + d7_qb_fall + abs(d7_qb_rise - d7_qb_fall)) / 2
let worst7 = (w7a + w7b + abs(w7a - w7b)) / 2
let w2a = (d2_q_rise + d2_q_fall + abs(d2_q_rise - d2_q_fall)) / 2
let w2b = (d2_qb_rise + d2_qb_fall + abs(d2_qb_rise - d2_qb_fall)) / 2
let worst2 = (w2a + w2b + abs(w2a - w2b)) / 2
let worst = (worst7 + worst2 + abs(worst7 - worst2)) / 2

* CLK pin to Q of the full-load latch, the slower output
let ckq_q = (l7_q_rise - clk_first) * 1e12
let ckq_qb = (l7_qb_fall - clk_first) * 1e12
let ckq = (ckq_q + ckq_qb + abs(ckq_q - ckq_qb)) / 2

* lead of the partly loaded latches 0 and 1 on bit 7, mean of the four edges
let lead0 = (d7_q_rise + d7_q_fall + d7_qb_rise + d7_qb_fall - d0_q_rise - d0_q_fall - d0_qb_rise - d0_qb_fall) / 4
let lead1 = (d7_q_rise + d7_q_fall + d7_qb_rise + d7_qb_fall - d1_q_rise - d1_q_fall - d1_qb_rise - d1_qb_fall) / 4

echo "load_q7_rise_ps = $&d7_q_rise"
echo "load_q7_fall_ps = $&d7_q_fall"
echo "load_qb7_rise_ps = $&d7_qb_rise"
echo "load_qb7_fall_ps = $&d7_qb_fall"
echo "load_q2_rise_ps = $&d2_q_rise"
echo "load_q2_fall_ps = $&d2_q_fall"
echo "load_qb2_rise_ps = $&d2_qb_rise"
echo "load_qb2_fall_ps = $&d2_qb_fall"
echo "load_q1_rise_ps = $&d1_q_rise"
echo "load_q1_fall_ps = $&d1_q_fall"
echo "load_qb1_rise_ps = $&d1_qb_rise"
echo "load_qb1_fall_ps = $&d1_qb_fall"
echo "load_q0_rise_ps = $&d0_q_rise"
echo "load_q0_fall_ps = $&d0_q_fall"
echo "load_qb0_rise_ps = $&d0_qb_rise"
echo "load_qb0_fall_ps = $&d0_qb_fall"
echo "lead_b0_ps = $&lead0"
echo "lead_b1_ps = $&lead1"
echo "clk_q7_ps = $&ckq"
echo "latch_load_delay_ps = $&worst"
.endc
.end
