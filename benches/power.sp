nagsteer power: code ramp 0 ... 255 at 100 MS/s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer.spice
.include host.spice
.param vdd=1.8

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* host side, on a supply of its own so that the power never counts the pin drivers
Vhost vhost 0 {vdd}
Vlow host_low 0 0
xiref iref vhost 0 host_iref

* clock: high at t = 0; rising edges at 15 ns + 10 ns * j load code j
Vclk host_clk 0 PULSE({vdd} 0 10n 50p 50p 4.95n 10n)
xhclk host_clk clk 0 host_clock

* static pins
xhpd host_low pd vhost 0 host_logic
xhten host_low ten vhost 0 host_logic

* code ramp: bit b is a square wave of 2^(b+1) clocks, moving 1 ns after a falling CLK edge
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

* power over the 256 codes, loads included
.save v(ioutp) i(vdd)
.tran 0.1n 2575.025n 0 0.5n
.meas tran ivdd_avg AVG i(vdd) from=15.025n to=2575.025n
.meas tran power_mw param='-ivdd_avg*vdd*1e3'
.end
