nagsteer powerdown: supply current in power-down
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../cells/nagsteer.spice
.include host.spice
.param vdd=1.98

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* host side, on a supply of its own so that VDD never carries the pin drivers
Vhost vhost 0 {vdd}
Vlow host_low 0 0
Vhigh host_high 0 {vdd}
xiref iref vhost 0 host_iref

* clock running: rising edges at 5 ns + 10 ns * j
Vclk host_clk 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
xhclk host_clk clk 0 host_clock

* PD high, TEST_EN low
xhpd host_high pd vhost 0 host_logic
xhten host_low ten vhost 0 host_logic

* D ramping as in the power bench
Vd0 host_d0 0 PULSE(0 {vdd} 20.975n 50p 50p 9.95n 20n)
Vd1 host_d1 0 PULSE(0 {vdd} 30.975n 50p 50p 19.95n 40n)
Vd2 host_d2 0 PULSE(0 {vdd} 50.975n 50p 50p 39.95n 80n)
Vd3 host_d3 0 PULSE(0 {vdd} 90.975n 50p 50p 79.95n 160n)
Vd4 host_d4 0 PULSE(0 {vdd} 170.975n 50p 50p 159.95n 320n)
Vd5 host_d5 0 PULSE(0 {vdd} 330.975n 50p 50p 319.95n 640n)
Vd6 host_d6 0 PULSE(0 {vdd} 650.975n 50p 50p 639.95n 1280n)
Vd7 host_d7 0 PULSE(0 {vdd} 1290.975n 50p 50p 1279.95n 2560n)
xhd0 host_d0 d0 vhost 0 host_logic
xhd1 host_d1 d1 vhost 0 host_logic
xhd2 host_d2 d2 vhost 0 host_logic
xhd3 host_d3 d3 vhost 0 host_logic
xhd4 host_d4 d4 vhost 0 host_logic
xhd5 host_d5 d5 vhost 0 host_logic
xhd6 host_d6 d6 vhost 0 host_logic
xhd7 host_d7 d7 vhost 0 host_logic

* macro and its loads: 50 ohm || 2 pF to VDD on each side
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 ioutp ioutn nagsteer
Rlp vdd ioutp 50
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p

* start from the power-down operating point with the latches at code 0, so none is left
* metastable; the sequencer is held cleared by PD
.ic v(xdut.xcore.xl0.qi)=0 v(xdut.xcore.xl0.qbi)={vdd}
.ic v(xdut.xcore.xl1.qi)=0 v(xdut.xcore.xl1.qbi)={vdd}
.ic v(xdut.xcore.xl2.qi)=0 v(xdut.xcore.xl2.qbi)={vdd}
.ic v(xdut.xcore.xl3.qi)=0 v(xdut.xcore.xl3.qbi)={vdd}
.ic v(xdut.xcore.xl4.qi)=0 v(xdut.xcore.xl4.qbi)={vdd}
.ic v(xdut.xcore.xl5.qi)=0 v(xdut.xcore.xl5.qbi)={vdd}
.ic v(xdut.xcore.xl6.qi)=0 v(xdut.xcore.xl6.qbi)={vdd}
.ic v(xdut.xcore.xl7.qi)=0 v(xdut.xcore.xl7.qbi)={vdd}

* mean supply current over 200 ns once settled
.save i(vdd)
.tran 20p 300n 0 100p
.meas tran ivdd_pd AVG i(vdd) from=100n to=300n
.meas tran idd_pd_ua param='-ivdd_pd*1e6'
.end
