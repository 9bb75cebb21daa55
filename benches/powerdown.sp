nagsteer powerdown: supply current in power-down (architecture, section 4, powerdown)
* PD high, CLK running, D ramping as in the power bench, TEST_EN low. The run starts from the
* power-down operating point (latch states set by .ic to code 0, so no latch is left metastable),
* and idd_pd_ua is the mean of I(VDD) over 200 ns from 100 ns on. IREF comes from its own source.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../cells/nagsteer_core.spice

.param vdd=1.98
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}                $ IREF from a source of its own, excluded
Iiref vrefs iref 20u
Vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Vpd pd 0 {vdd}
Vten ten 0 0
Vd0 d0 0 PULSE(0 {vdd} 20.975n 50p 50p 9.95n 20n)
Vd1 d1 0 PULSE(0 {vdd} 30.975n 50p 50p 19.95n 40n)
Vd2 d2 0 PULSE(0 {vdd} 50.975n 50p 50p 39.95n 80n)
Vd3 d3 0 PULSE(0 {vdd} 90.975n 50p 50p 79.95n 160n)
Vd4 d4 0 PULSE(0 {vdd} 170.975n 50p 50p 159.95n 320n)
Vd5 d5 0 PULSE(0 {vdd} 330.975n 50p 50p 319.95n 640n)
Vd6 d6 0 PULSE(0 {vdd} 650.975n 50p 50p 639.95n 1280n)
Vd7 d7 0 PULSE(0 {vdd} 1290.975n 50p 50p 1279.95n 2560n)
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 0 0 0 0 0 0 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50                   $ output load: 50 ohm || 2 pF to VDD on each side
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p
.ic v(xdut.xl0.qi)=0 v(xdut.xl0.qbi)={vdd}
.ic v(xdut.xl1.qi)=0 v(xdut.xl1.qbi)={vdd}
.ic v(xdut.xl2.qi)=0 v(xdut.xl2.qbi)={vdd}
.ic v(xdut.xl3.qi)=0 v(xdut.xl3.qbi)={vdd}
.ic v(xdut.xl4.qi)=0 v(xdut.xl4.qbi)={vdd}
.ic v(xdut.xl5.qi)=0 v(xdut.xl5.qbi)={vdd}
.ic v(xdut.xl6.qi)=0 v(xdut.xl6.qbi)={vdd}
.ic v(xdut.xl7.qi)=0 v(xdut.xl7.qbi)={vdd}
.save i(vdd)
.tran 20p 300n 0 100p
.meas tran ivdd_pd AVG i(vdd) from=100n to=300n
.meas tran idd_pd_ua param='-ivdd_pd*1e6'
.end
