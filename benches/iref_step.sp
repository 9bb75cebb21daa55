nagsteer iref_step: array current after a +10 % and a -10 % step of IREF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.include host.spice
.param vdd=1.8

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhost host 0 {vdd}

* reference: the pfet mirror of host_iref with its 20 uA input stepped at 100 ns, 1 ns edges.
* before and after are the input's levels over 20 uA.
.param before=1 after=1.1
Iin irefd vss PWL(0 {20u*before} 100n {20u*before} 101n {20u*after})
XMH1 irefd irefd host host sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMH2 irefh irefd host host sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Vmeter irefh iref 0

* pins: CLK high, code 255, PD and TEST_EN low
xclk host clk vss host_clock
Vlo lo 0 0
xpd lo pd host vss host_logic
xten lo ten host vss host_logic
xd0 host d0 host vss host_logic
xd1 host d1 host vss host_logic
xd2 host d2 host vss host_logic
xd3 host d3 host vss host_logic
xd4 host d4 host vss host_logic
xd5 host d5 host vss host_logic
xd6 host d6 host vss host_logic
xd7 host d7 host vss host_logic
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 0 0 0 0 0 0 pinp pinn nagsteer_core

* loads, IOUTP's current metered: at code 255 it is the whole array's
Vsense ioutp pinp 0
Rlp vdd ioutp 50
Clp vdd ioutp 2p
Rln vdd pinn 50
Cln vdd pinn 2p

.control
set wr_singlescale
save i(vsense) i(vmeter) v(xdut.vbn) v(xdut.vbc)

* steady states at 22 and 18 uA
alterparam before = 1.1
reset
op
wrdata step_final_up.txt i(vsense) i(vmeter) v(xdut.vbn) v(xdut.vbc)
alterparam before = 0.9
reset
op
wrdata step_final_down.txt i(vsense) i(vmeter) v(xdut.vbn) v(xdut.vbc)

* steps from 20 uA
alterparam before = 1
alterparam after = 1.1
reset
tran 0.1n 600n 0 0.5n
wrdata step_up.txt i(vsense) i(vmeter) v(xdut.vbn) v(xdut.vbc)
alterparam after = 0.9
reset
tran 0.1n 600n 0 0.5n
wrdata step_down.txt i(vsense) i(vmeter) v(xdut.vbn) v(xdut.vbc)
.endc
.end
