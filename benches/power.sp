nagsteer power: code ramp 0 ... 255 at 100 MS/s (architecture, section 4, power)
* One code per clock: bit b is a square wave of period 2^(b+1) clocks, changing 1 ns after a
* falling CLK edge. CLK high at t = 0, rising edges at 15 ns + 10 ns * j (code j).
* power_mw = mean of VDD x I(VDD) over the 256 codes, loads included, IREF from its own source.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}                $ IREF from a source of its own, excluded from the power
Iiref vrefs iref 20u
Vclk clk 0 PULSE({vdd} 0 10n 50p 50p 4.95n 10n)
Vpd pd 0 0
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
.save v(ioutp) i(vdd)
.tran 0.1n 2575.025n 0 0.5n
.meas tran ivdd_avg AVG i(vdd) from=15.025n to=2575.025n
.meas tran power_mw param='-ivdd_avg*vdd*1e3'
.end
