nagsteer skew: switch-current timing at the major carry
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

* codes 127 (edges 0,1) 128 (edges 2,3) 127 (edges 4,5); D moves 1 ns after a falling CLK edge
Vd0 host_d0 0 PWL(0 {vdd} 30.975n {vdd} 31.025n 0 50.975n 0 51.025n {vdd})
Vd1 host_d1 0 PWL(0 {vdd} 30.975n {vdd} 31.025n 0 50.975n 0 51.025n {vdd})
Vd2 host_d2 0 PWL(0 {vdd} 30.975n {vdd} 31.025n 0 50.975n 0 51.025n {vdd})
Vd3 host_d3 0 PWL(0 {vdd} 30.975n {vdd} 31.025n 0 50.975n 0 51.025n {vdd})
Vd4 host_d4 0 PWL(0 {vdd} 30.975n {vdd} 31.025n 0 50.975n 0 51.025n {vdd})
Vd5 host_d5 0 PWL(0 {vdd} 30.975n {vdd} 31.025n 0 50.975n 0 51.025n {vdd})
Vd6 host_d6 0 PWL(0 {vdd} 30.975n {vdd} 31.025n 0 50.975n 0 51.025n {vdd})
Vd7 host_d7 0 PWL(0 0 30.975n 0 31.025n {vdd} 50.975n {vdd} 51.025n 0)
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

* switch probes: a copy of each switch whose terminals follow the real one's nets, so that its drain
* current is the switch's own; the extracted core keeps the gate nets' names (xcK_gp, xcK_gn), not
* its devices'
Epp0d pp0_d 0 ioutp 0 1
Epp0g pp0_g 0 xdut.xsw.xc0_gp 0 1
Epp0s pp0_s 0 xdut.c0 0 1
xpp0 pp0_d pp0_g pp0_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=1
Epp1d pp1_d 0 ioutp 0 1
Epp1g pp1_g 0 xdut.xsw.xc1_gp 0 1
Epp1s pp1_s 0 xdut.c1 0 1
xpp1 pp1_d pp1_g pp1_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=1
Epp2d pp2_d 0 ioutp 0 1
Epp2g pp2_g 0 xdut.xsw.xc2_gp 0 1
Epp2s pp2_s 0 xdut.c2 0 1
xpp2 pp2_d pp2_g pp2_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=1
Epp3d pp3_d 0 ioutp 0 1
Epp3g pp3_g 0 xdut.xsw.xc3_gp 0 1
Epp3s pp3_s 0 xdut.c3 0 1
xpp3 pp3_d pp3_g pp3_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=2
Epp4d pp4_d 0 ioutp 0 1
Epp4g pp4_g 0 xdut.xsw.xc4_gp 0 1
Epp4s pp4_s 0 xdut.c4 0 1
xpp4 pp4_d pp4_g pp4_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=4
Epp5d pp5_d 0 ioutp 0 1
Epp5g pp5_g 0 xdut.xsw.xc5_gp 0 1
Epp5s pp5_s 0 xdut.c5 0 1
xpp5 pp5_d pp5_g pp5_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epp6d pp6_d 0 ioutp 0 1
Epp6g pp6_g 0 xdut.xsw.xc6_gp 0 1
Epp6s pp6_s 0 xdut.c6 0 1
xpp6 pp6_d pp6_g pp6_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epp7d pp7_d 0 ioutp 0 1
Epp7g pp7_g 0 xdut.xsw.xc7_gp 0 1
Epp7s pp7_s 0 xdut.c7 0 1
xpp7 pp7_d pp7_g pp7_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epp8d pp8_d 0 ioutp 0 1
Epp8g pp8_g 0 xdut.xsw.xc8_gp 0 1
Epp8s pp8_s 0 xdut.c8 0 1
xpp8 pp8_d pp8_g pp8_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epp9d pp9_d 0 ioutp 0 1
Epp9g pp9_g 0 xdut.xsw.xc9_gp 0 1
Epp9s pp9_s 0 xdut.c9 0 1
xpp9 pp9_d pp9_g pp9_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epp10d pp10_d 0 ioutp 0 1
Epp10g pp10_g 0 xdut.xsw.xc10_gp 0 1
Epp10s pp10_s 0 xdut.c10 0 1
xpp10 pp10_d pp10_g pp10_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epp11d pp11_d 0 ioutp 0 1
Epp11g pp11_g 0 xdut.xsw.xc11_gp 0 1
Epp11s pp11_s 0 xdut.c11 0 1
xpp11 pp11_d pp11_g pp11_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epn0d pn0_d 0 ioutn 0 1
Epn0g pn0_g 0 xdut.xsw.xc0_gn 0 1
Epn0s pn0_s 0 xdut.c0 0 1
xpn0 pn0_d pn0_g pn0_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=1
Epn1d pn1_d 0 ioutn 0 1
Epn1g pn1_g 0 xdut.xsw.xc1_gn 0 1
Epn1s pn1_s 0 xdut.c1 0 1
xpn1 pn1_d pn1_g pn1_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=1
Epn2d pn2_d 0 ioutn 0 1
Epn2g pn2_g 0 xdut.xsw.xc2_gn 0 1
Epn2s pn2_s 0 xdut.c2 0 1
xpn2 pn2_d pn2_g pn2_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=1
Epn3d pn3_d 0 ioutn 0 1
Epn3g pn3_g 0 xdut.xsw.xc3_gn 0 1
Epn3s pn3_s 0 xdut.c3 0 1
xpn3 pn3_d pn3_g pn3_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=2
Epn4d pn4_d 0 ioutn 0 1
Epn4g pn4_g 0 xdut.xsw.xc4_gn 0 1
Epn4s pn4_s 0 xdut.c4 0 1
xpn4 pn4_d pn4_g pn4_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=4
Epn5d pn5_d 0 ioutn 0 1
Epn5g pn5_g 0 xdut.xsw.xc5_gn 0 1
Epn5s pn5_s 0 xdut.c5 0 1
xpn5 pn5_d pn5_g pn5_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epn6d pn6_d 0 ioutn 0 1
Epn6g pn6_g 0 xdut.xsw.xc6_gn 0 1
Epn6s pn6_s 0 xdut.c6 0 1
xpn6 pn6_d pn6_g pn6_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epn7d pn7_d 0 ioutn 0 1
Epn7g pn7_g 0 xdut.xsw.xc7_gn 0 1
Epn7s pn7_s 0 xdut.c7 0 1
xpn7 pn7_d pn7_g pn7_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epn8d pn8_d 0 ioutn 0 1
Epn8g pn8_g 0 xdut.xsw.xc8_gn 0 1
Epn8s pn8_s 0 xdut.c8 0 1
xpn8 pn8_d pn8_g pn8_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epn9d pn9_d 0 ioutn 0 1
Epn9g pn9_g 0 xdut.xsw.xc9_gn 0 1
Epn9s pn9_s 0 xdut.c9 0 1
xpn9 pn9_d pn9_g pn9_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epn10d pn10_d 0 ioutn 0 1
Epn10g pn10_g 0 xdut.xsw.xc10_gn 0 1
Epn10s pn10_s 0 xdut.c10 0 1
xpn10 pn10_d pn10_g pn10_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Epn11d pn11_d 0 ioutn 0 1
Epn11g pn11_g 0 xdut.xsw.xc11_gn 0 1
Epn11s pn11_s 0 xdut.c11 0 1
xpn11 pn11_d pn11_g pn11_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8

.control
set wr_singlescale
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.c11)
save i(epp0d) i(epn0d) @m.xpp0.msky130_fd_pr__nfet_01v8[id] @m.xpn0.msky130_fd_pr__nfet_01v8[id]
save i(epp1d) i(epn1d) @m.xpp1.msky130_fd_pr__nfet_01v8[id] @m.xpn1.msky130_fd_pr__nfet_01v8[id]
save i(epp2d) i(epn2d) @m.xpp2.msky130_fd_pr__nfet_01v8[id] @m.xpn2.msky130_fd_pr__nfet_01v8[id]
save i(epp3d) i(epn3d) @m.xpp3.msky130_fd_pr__nfet_01v8[id] @m.xpn3.msky130_fd_pr__nfet_01v8[id]
save i(epp4d) i(epn4d) @m.xpp4.msky130_fd_pr__nfet_01v8[id] @m.xpn4.msky130_fd_pr__nfet_01v8[id]
save i(epp5d) i(epn5d) @m.xpp5.msky130_fd_pr__nfet_01v8[id] @m.xpn5.msky130_fd_pr__nfet_01v8[id]
save i(epp6d) i(epn6d) @m.xpp6.msky130_fd_pr__nfet_01v8[id] @m.xpn6.msky130_fd_pr__nfet_01v8[id]
save i(epp7d) i(epn7d) @m.xpp7.msky130_fd_pr__nfet_01v8[id] @m.xpn7.msky130_fd_pr__nfet_01v8[id]
save i(epp8d) i(epn8d) @m.xpp8.msky130_fd_pr__nfet_01v8[id] @m.xpn8.msky130_fd_pr__nfet_01v8[id]
save i(epp9d) i(epn9d) @m.xpp9.msky130_fd_pr__nfet_01v8[id] @m.xpn9.msky130_fd_pr__nfet_01v8[id]
save i(epp10d) i(epn10d) @m.xpp10.msky130_fd_pr__nfet_01v8[id] @m.xpn10.msky130_fd_pr__nfet_01v8[id]
save i(epp11d) i(epn11d) @m.xpp11.msky130_fd_pr__nfet_01v8[id] @m.xpn11.msky130_fd_pr__nfet_01v8[id]
tran 2p 70n 0 5p

* each cell's differential current, P switch minus N switch: at the drain terminal (the probe's
* source current, sign turned) and in the channel alone
let terminal0 = i(epn0d) - i(epp0d)
let channel0 = @m.xpp0.msky130_fd_pr__nfet_01v8[id] - @m.xpn0.msky130_fd_pr__nfet_01v8[id]
let terminal1 = i(epn1d) - i(epp1d)
let channel1 = @m.xpp1.msky130_fd_pr__nfet_01v8[id] - @m.xpn1.msky130_fd_pr__nfet_01v8[id]
let terminal2 = i(epn2d) - i(epp2d)
let channel2 = @m.xpp2.msky130_fd_pr__nfet_01v8[id] - @m.xpn2.msky130_fd_pr__nfet_01v8[id]
let terminal3 = i(epn3d) - i(epp3d)
let channel3 = @m.xpp3.msky130_fd_pr__nfet_01v8[id] - @m.xpn3.msky130_fd_pr__nfet_01v8[id]
let terminal4 = i(epn4d) - i(epp4d)
let channel4 = @m.xpp4.msky130_fd_pr__nfet_01v8[id] - @m.xpn4.msky130_fd_pr__nfet_01v8[id]
let terminal5 = i(epn5d) - i(epp5d)
let channel5 = @m.xpp5.msky130_fd_pr__nfet_01v8[id] - @m.xpn5.msky130_fd_pr__nfet_01v8[id]
let terminal6 = i(epn6d) - i(epp6d)
let channel6 = @m.xpp6.msky130_fd_pr__nfet_01v8[id] - @m.xpn6.msky130_fd_pr__nfet_01v8[id]
let terminal7 = i(epn7d) - i(epp7d)
let channel7 = @m.xpp7.msky130_fd_pr__nfet_01v8[id] - @m.xpn7.msky130_fd_pr__nfet_01v8[id]
let terminal8 = i(epn8d) - i(epp8d)
let channel8 = @m.xpp8.msky130_fd_pr__nfet_01v8[id] - @m.xpn8.msky130_fd_pr__nfet_01v8[id]
let terminal9 = i(epn9d) - i(epp9d)
let channel9 = @m.xpp9.msky130_fd_pr__nfet_01v8[id] - @m.xpn9.msky130_fd_pr__nfet_01v8[id]
let terminal10 = i(epn10d) - i(epp10d)
let channel10 = @m.xpp10.msky130_fd_pr__nfet_01v8[id] - @m.xpn10.msky130_fd_pr__nfet_01v8[id]
let terminal11 = i(epn11d) - i(epp11d)
let channel11 = @m.xpp11.msky130_fd_pr__nfet_01v8[id] - @m.xpn11.msky130_fd_pr__nfet_01v8[id]
wrdata skew.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.c11) terminal0 terminal1 terminal2 terminal3 terminal4 terminal5 terminal6 terminal7 terminal8 terminal9 terminal10 terminal11 channel0 channel1 channel2 channel3 channel4 channel5 channel6 channel7 channel8 channel9 channel10 channel11
.endc
.end
