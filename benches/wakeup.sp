nagsteer wakeup: PD falling to the output within 0.5 LSB of final, and its excursion on the way
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.include host.spice
.param vdd=1.8

* supplies: the host's is never the measured VDD
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhost host 0 {vdd}

* CLK and PD as plain sources set by parameters: ckop = 1 holds CLK high at t = 0 and pdop = 1
* holds PD low at t = 0 (the awake operating point); pdt is PD's fall. CLK rises at 5 ns + 10 ns * j
* and falls 5 ns later. B-sources here cost ~39 Newton iterations a step.
.param ckop=0 pdop=0 pdt=30.3n
Vclk clks 0 PULSE({vdd*ckop} {vdd} 5n 50p 50p 4.95n 10n)
Vpd pds 0 PWL(0 {vdd*(1-pdop)} {pdt-25p} {vdd*(1-pdop)} {pdt+25p} 0)
Vlo lo 0 0

* pins of each macro: xa wakes to code 255, xb to code 0
xirefa irefa host vss host_iref
xirefb irefb host vss host_iref
xclka clks clka vss host_clock
xclkb clks clkb vss host_clock
xpda pds pda host vss host_logic
xpdb pds pdb host vss host_logic
xtena lo tena host vss host_logic
xtenb lo tenb host vss host_logic
xda host da host vss host_logic
xdb lo db host vss host_logic
xa vdd vss irefa clka pda tena da da da da da da da da 0 0 0 0 0 0 0 0 0 0 0 0 outap outan nagsteer_core
xb vdd vss irefb clkb pdb tenb db db db db db db db db 0 0 0 0 0 0 0 0 0 0 0 0 outbp outbn nagsteer_core

* output loads: 50 ohm || 2 pF to VDD on each side
Rlap vdd outap 50
Clap vdd outap 2p
Rlan vdd outan 50
Clan vdd outan 2p
Rlbp vdd outbp 50
Clbp vdd outbp 2p
Rlbn vdd outbn 50
Clbn vdd outbn 2p

* latches hold the opposite code through power-down: 0 in xa, 255 in xb
.ic v(xa.xl0.qi)=0 v(xa.xl0.qbi)={vdd} v(xb.xl0.qi)={vdd} v(xb.xl0.qbi)=0
.ic v(xa.xl1.qi)=0 v(xa.xl1.qbi)={vdd} v(xb.xl1.qi)={vdd} v(xb.xl1.qbi)=0
.ic v(xa.xl2.qi)=0 v(xa.xl2.qbi)={vdd} v(xb.xl2.qi)={vdd} v(xb.xl2.qbi)=0
.ic v(xa.xl3.qi)=0 v(xa.xl3.qbi)={vdd} v(xb.xl3.qi)={vdd} v(xb.xl3.qbi)=0
.ic v(xa.xl4.qi)=0 v(xa.xl4.qbi)={vdd} v(xb.xl4.qi)={vdd} v(xb.xl4.qbi)=0
.ic v(xa.xl5.qi)=0 v(xa.xl5.qbi)={vdd} v(xb.xl5.qi)={vdd} v(xb.xl5.qbi)=0
.ic v(xa.xl6.qi)=0 v(xa.xl6.qbi)={vdd} v(xb.xl6.qi)={vdd} v(xb.xl6.qbi)=0
.ic v(xa.xl7.qi)=0 v(xa.xl7.qbi)={vdd} v(xb.xl7.qi)={vdd} v(xb.xl7.qbi)=0

.control
set wr_singlescale
save v(pda) v(outap) v(outan) v(outbp) v(outbn) v(xa.wakeb) v(xb.wakeb)
save v(xa.q0) v(xa.q1) v(xa.q2) v(xa.q3) v(xa.q4) v(xa.q5) v(xa.q6) v(xa.q7)
save v(xb.q0) v(xb.q1) v(xb.q2) v(xb.q3) v(xb.q4) v(xb.q5) v(xb.q6) v(xb.q7)

* awake operating point, CLK held high and PD low
alterparam ckop = 1
alterparam pdop = 1
reset
op
wrdata wake_final.txt v(outan) v(outap) v(outbn) v(outbp)

* CLK running, from the power-down operating point; PD falls at the start of the CLK low phase
alterparam ckop = 0
alterparam pdop = 0
alterparam pdt = 30.3n
reset
tran 20p 110n 0 200p
wrdata wake_start.txt v(pda) v(outan) v(outap) v(outbn) v(outbp) v(xa.wakeb) v(xb.wakeb) v(xa.q0) v(xa.q1) v(xa.q2) v(xa.q3) v(xa.q4) v(xa.q5) v(xa.q6) v(xa.q7) v(xb.q0) v(xb.q1) v(xb.q2) v(xb.q3) v(xb.q4) v(xb.q5) v(xb.q6) v(xb.q7)

* PD falls at the end of the CLK low phase
alterparam pdt = 34.8n
reset
tran 20p 115n 0 200p
wrdata wake_end.txt v(pda) v(outan) v(outap) v(outbn) v(outbp) v(xa.wakeb) v(xb.wakeb) v(xa.q0) v(xa.q1) v(xa.q2) v(xa.q3) v(xa.q4) v(xa.q5) v(xa.q6) v(xa.q7) v(xb.q0) v(xb.q1) v(xb.q2) v(xb.q3) v(xb.q4) v(xb.q5) v(xb.q6) v(xb.q7)

* PD falls just after a rising edge
alterparam pdt = 35.1n
reset
tran 20p 115n 0 200p
wrdata wake_edge.txt v(pda) v(outan) v(outap) v(outbn) v(outbp) v(xa.wakeb) v(xb.wakeb) v(xa.q0) v(xa.q1) v(xa.q2) v(xa.q3) v(xa.q4) v(xa.q5) v(xa.q6) v(xa.q7) v(xb.q0) v(xb.q1) v(xb.q2) v(xb.q3) v(xb.q4) v(xb.q5) v(xb.q6) v(xb.q7)
.endc
.end
