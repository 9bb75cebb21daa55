nagsteer swspread: switching times of the twelve cells at the major carry, every port driven alike
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_swcore.spice
.include ../cells/nagsteer_bias.spice
.include ../cells/nagsteer_array.spice
.include host.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddh vddh 0 {vdd}                  $ drivers' supply, apart from VDD
Vrefs vrefs 0 {vdd}
Iiref vrefs iref 20u

* tails from the unit array and its bias, as in service
xhpd vss pd vddh vss host_logic
xbias vdd vss iref pd vbn vbc pds wakeb nagsteer_bias
xarray vss vbn vbc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 nagsteer_array

* ports: each Q and QB from its own kit inv_8, about the latch's output stage; code 127, 128 at 3 ns,
* 127 again at 13 ns
Vsq0 sq0 0 PWL(0 0 2.975n 0 3.025n {vdd} 12.975n {vdd} 13.025n 0)
Vsqb0 sqb0 0 PWL(0 {vdd} 2.975n {vdd} 3.025n 0 12.975n 0 13.025n {vdd})
Xiq0 sq0 vss vss vddh vddh q0 sky130_fd_sc_hd__inv_8
Xiqb0 sqb0 vss vss vddh vddh qb0 sky130_fd_sc_hd__inv_8
Vsq1 sq1 0 PWL(0 0 2.975n 0 3.025n {vdd} 12.975n {vdd} 13.025n 0)
Vsqb1 sqb1 0 PWL(0 {vdd} 2.975n {vdd} 3.025n 0 12.975n 0 13.025n {vdd})
Xiq1 sq1 vss vss vddh vddh q1 sky130_fd_sc_hd__inv_8
Xiqb1 sqb1 vss vss vddh vddh qb1 sky130_fd_sc_hd__inv_8
Vsq2 sq2 0 PWL(0 0 2.975n 0 3.025n {vdd} 12.975n {vdd} 13.025n 0)
Vsqb2 sqb2 0 PWL(0 {vdd} 2.975n {vdd} 3.025n 0 12.975n 0 13.025n {vdd})
Xiq2 sq2 vss vss vddh vddh q2 sky130_fd_sc_hd__inv_8
Xiqb2 sqb2 vss vss vddh vddh qb2 sky130_fd_sc_hd__inv_8
Vsq3 sq3 0 PWL(0 0 2.975n 0 3.025n {vdd} 12.975n {vdd} 13.025n 0)
Vsqb3 sqb3 0 PWL(0 {vdd} 2.975n {vdd} 3.025n 0 12.975n 0 13.025n {vdd})
Xiq3 sq3 vss vss vddh vddh q3 sky130_fd_sc_hd__inv_8
Xiqb3 sqb3 vss vss vddh vddh qb3 sky130_fd_sc_hd__inv_8
Vsq4 sq4 0 PWL(0 0 2.975n 0 3.025n {vdd} 12.975n {vdd} 13.025n 0)
Vsqb4 sqb4 0 PWL(0 {vdd} 2.975n {vdd} 3.025n 0 12.975n 0 13.025n {vdd})
Xiq4 sq4 vss vss vddh vddh q4 sky130_fd_sc_hd__inv_8
Xiqb4 sqb4 vss vss vddh vddh qb4 sky130_fd_sc_hd__inv_8
Vsq5 sq5 0 PWL(0 0 2.975n 0 3.025n {vdd} 12.975n {vdd} 13.025n 0)
Vsqb5 sqb5 0 PWL(0 {vdd} 2.975n {vdd} 3.025n 0 12.975n 0 13.025n {vdd})
Xiq5 sq5 vss vss vddh vddh q5 sky130_fd_sc_hd__inv_8
Xiqb5 sqb5 vss vss vddh vddh qb5 sky130_fd_sc_hd__inv_8
Vsq6 sq6 0 PWL(0 0 2.975n 0 3.025n {vdd} 12.975n {vdd} 13.025n 0)
Vsqb6 sqb6 0 PWL(0 {vdd} 2.975n {vdd} 3.025n 0 12.975n 0 13.025n {vdd})
Xiq6 sq6 vss vss vddh vddh q6 sky130_fd_sc_hd__inv_8
Xiqb6 sqb6 vss vss vddh vddh qb6 sky130_fd_sc_hd__inv_8
Vsq7 sq7 0 PWL(0 {vdd} 2.975n {vdd} 3.025n 0 12.975n 0 13.025n {vdd})
Vsqb7 sqb7 0 PWL(0 0 2.975n 0 3.025n {vdd} 12.975n {vdd} 13.025n 0)
Xiq7 sq7 vss vss vddh vddh q7 sky130_fd_sc_hd__inv_8
Xiqb7 sqb7 vss vss vddh vddh qb7 sky130_fd_sc_hd__inv_8
xhte vss ten vddh vss host_logic
xht0 vss t0 vddh vss host_logic
xht1 vss t1 vddh vss host_logic
xht2 vss t2 vddh vss host_logic
xht3 vss t3 vddh vss host_logic
xht4 vss t4 vddh vss host_logic
xht5 vss t5 vddh vss host_logic
xht6 vss t6 vddh vss host_logic
xht7 vss t7 vddh vss host_logic
xht8 vss t8 vddh vss host_logic
xht9 vss t9 vddh vss host_logic
xht10 vss t10 vddh vss host_logic
xht11 vss t11 vddh vss host_logic
xsw vdd vss pds wakeb ten q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ioutp ioutn nagsteer_swcore
Rlp vdd ioutp 50                   $ output load: 50 ohm || 2 pF to VDD on each side
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p

* switch-current probes: a device of each switch's size whose terminals copy the switch's nodes
Edp0 dp0 0 ioutp 0 1
Egp0 gp0 0 xsw.xc0.gp 0 1
Esp0 sp0 0 c0 0 1
Xpp0 dp0 gp0 sp0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn0 dn0 0 ioutn 0 1
Egn0 gn0 0 xsw.xc0.gn 0 1
Esn0 sn0 0 c0 0 1
Xpn0 dn0 gn0 sn0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp1 dp1 0 ioutp 0 1
Egp1 gp1 0 xsw.xc1.gp 0 1
Esp1 sp1 0 c1 0 1
Xpp1 dp1 gp1 sp1 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn1 dn1 0 ioutn 0 1
Egn1 gn1 0 xsw.xc1.gn 0 1
Esn1 sn1 0 c1 0 1
Xpn1 dn1 gn1 sn1 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp2 dp2 0 ioutp 0 1
Egp2 gp2 0 xsw.xc2.gp 0 1
Esp2 sp2 0 c2 0 1
Xpp2 dp2 gp2 sp2 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn2 dn2 0 ioutn 0 1
Egn2 gn2 0 xsw.xc2.gn 0 1
Esn2 sn2 0 c2 0 1
Xpn2 dn2 gn2 sn2 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp3 dp3 0 ioutp 0 1
Egp3 gp3 0 xsw.xc3.gp 0 1
Esp3 sp3 0 c3 0 1
Xpp3 dp3 gp3 sp3 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=2
Edn3 dn3 0 ioutn 0 1
Egn3 gn3 0 xsw.xc3.gn 0 1
Esn3 sn3 0 c3 0 1
Xpn3 dn3 gn3 sn3 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=2
Edp4 dp4 0 ioutp 0 1
Egp4 gp4 0 xsw.xc4.gp 0 1
Esp4 sp4 0 c4 0 1
Xpp4 dp4 gp4 sp4 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=4
Edn4 dn4 0 ioutn 0 1
Egn4 gn4 0 xsw.xc4.gn 0 1
Esn4 sn4 0 c4 0 1
Xpn4 dn4 gn4 sn4 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=4
Edp5 dp5 0 ioutp 0 1
Egp5 gp5 0 xsw.xc5.gp 0 1
Esp5 sp5 0 c5 0 1
Xpp5 dp5 gp5 sp5 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edn5 dn5 0 ioutn 0 1
Egn5 gn5 0 xsw.xc5.gn 0 1
Esn5 sn5 0 c5 0 1
Xpn5 dn5 gn5 sn5 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edp6 dp6 0 ioutp 0 1
Egp6 gp6 0 xsw.xc6.gp 0 1
Esp6 sp6 0 c6 0 1
Xpp6 dp6 gp6 sp6 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edn6 dn6 0 ioutn 0 1
Egn6 gn6 0 xsw.xc6.gn 0 1
Esn6 sn6 0 c6 0 1
Xpn6 dn6 gn6 sn6 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edp7 dp7 0 ioutp 0 1
Egp7 gp7 0 xsw.xc7.gp 0 1
Esp7 sp7 0 c7 0 1
Xpp7 dp7 gp7 sp7 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edn7 dn7 0 ioutn 0 1
Egn7 gn7 0 xsw.xc7.gn 0 1
Esn7 sn7 0 c7 0 1
Xpn7 dn7 gn7 sn7 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edp8 dp8 0 ioutp 0 1
Egp8 gp8 0 xsw.xc8.gp 0 1
Esp8 sp8 0 c8 0 1
Xpp8 dp8 gp8 sp8 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edn8 dn8 0 ioutn 0 1
Egn8 gn8 0 xsw.xc8.gn 0 1
Esn8 sn8 0 c8 0 1
Xpn8 dn8 gn8 sn8 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edp9 dp9 0 ioutp 0 1
Egp9 gp9 0 xsw.xc9.gp 0 1
Esp9 sp9 0 c9 0 1
Xpp9 dp9 gp9 sp9 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edn9 dn9 0 ioutn 0 1
Egn9 gn9 0 xsw.xc9.gn 0 1
Esn9 sn9 0 c9 0 1
Xpn9 dn9 gn9 sn9 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edp10 dp10 0 ioutp 0 1
Egp10 gp10 0 xsw.xc10.gp 0 1
Esp10 sp10 0 c10 0 1
Xpp10 dp10 gp10 sp10 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edn10 dn10 0 ioutn 0 1
Egn10 gn10 0 xsw.xc10.gn 0 1
Esn10 sn10 0 c10 0 1
Xpn10 dn10 gn10 sn10 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edp11 dp11 0 ioutp 0 1
Egp11 gp11 0 xsw.xc11.gp 0 1
Esp11 sp11 0 c11 0 1
Xpp11 dp11 gp11 sp11 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8
Edn11 dn11 0 ioutn 0 1
Egn11 gn11 0 xsw.xc11.gn 0 1
Esn11 sn11 0 c11 0 1
Xpn11 dn11 gn11 sn11 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8

.control
set wr_singlescale
save @m.xpp0.msky130_fd_pr__nfet_01v8[id] @m.xpn0.msky130_fd_pr__nfet_01v8[id] @m.xpp1.msky130_fd_pr__nfet_01v8[id] @m.xpn1.msky130_fd_pr__nfet_01v8[id] @m.xpp2.msky130_fd_pr__nfet_01v8[id] @m.xpn2.msky130_fd_pr__nfet_01v8[id] @m.xpp3.msky130_fd_pr__nfet_01v8[id] @m.xpn3.msky130_fd_pr__nfet_01v8[id] @m.xpp4.msky130_fd_pr__nfet_01v8[id] @m.xpn4.msky130_fd_pr__nfet_01v8[id] @m.xpp5.msky130_fd_pr__nfet_01v8[id] @m.xpn5.msky130_fd_pr__nfet_01v8[id] @m.xpp6.msky130_fd_pr__nfet_01v8[id] @m.xpn6.msky130_fd_pr__nfet_01v8[id] @m.xpp7.msky130_fd_pr__nfet_01v8[id] @m.xpn7.msky130_fd_pr__nfet_01v8[id] @m.xpp8.msky130_fd_pr__nfet_01v8[id] @m.xpn8.msky130_fd_pr__nfet_01v8[id] @m.xpp9.msky130_fd_pr__nfet_01v8[id] @m.xpn9.msky130_fd_pr__nfet_01v8[id] @m.xpp10.msky130_fd_pr__nfet_01v8[id] @m.xpn10.msky130_fd_pr__nfet_01v8[id] @m.xpp11.msky130_fd_pr__nfet_01v8[id] @m.xpn11.msky130_fd_pr__nfet_01v8[id]
tran 2p 23n 0 10p
wrdata swspread.txt @m.xpp0.msky130_fd_pr__nfet_01v8[id] @m.xpn0.msky130_fd_pr__nfet_01v8[id] @m.xpp1.msky130_fd_pr__nfet_01v8[id] @m.xpn1.msky130_fd_pr__nfet_01v8[id] @m.xpp2.msky130_fd_pr__nfet_01v8[id] @m.xpn2.msky130_fd_pr__nfet_01v8[id] @m.xpp3.msky130_fd_pr__nfet_01v8[id] @m.xpn3.msky130_fd_pr__nfet_01v8[id] @m.xpp4.msky130_fd_pr__nfet_01v8[id] @m.xpn4.msky130_fd_pr__nfet_01v8[id] @m.xpp5.msky130_fd_pr__nfet_01v8[id] @m.xpn5.msky130_fd_pr__nfet_01v8[id] @m.xpp6.msky130_fd_pr__nfet_01v8[id] @m.xpn6.msky130_fd_pr__nfet_01v8[id] @m.xpp7.msky130_fd_pr__nfet_01v8[id] @m.xpn7.msky130_fd_pr__nfet_01v8[id] @m.xpp8.msky130_fd_pr__nfet_01v8[id] @m.xpn8.msky130_fd_pr__nfet_01v8[id] @m.xpp9.msky130_fd_pr__nfet_01v8[id] @m.xpn9.msky130_fd_pr__nfet_01v8[id] @m.xpp10.msky130_fd_pr__nfet_01v8[id] @m.xpn10.msky130_fd_pr__nfet_01v8[id] @m.xpp11.msky130_fd_pr__nfet_01v8[id] @m.xpn11.msky130_fd_pr__nfet_01v8[id]
.endc
.end
