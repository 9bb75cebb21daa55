nagsteer zout: output impedance of one unit and of one 32-unit cell, by .ac
* Design bench (no locked row). The bias from IREF drives the array; tail C0 (one unit) and C5
* (32 units) are held at 0.75 V, about their level in service, by sources that carry the .ac
* test voltage in turn; the other tails are held at 0.75 V. Z = 1 / |I|.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_bias.spice
.include ../cells/nagsteer_array.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}
Iiref vrefs iref 20u
Vpd pd 0 0
xbias vdd vss iref pd vbn vbc pds nagsteer_bias
Cpds pds vss 10f                   $ stands for the switch core's PDS input
xarr vss vbn vbc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 nagsteer_array
Vc0 c0 0 DC 0.75 AC 1
Vc5 c5 0 DC 0.75 AC 0
Vc1 c1 0 0.75
Vc2 c2 0 0.75
Vc3 c3 0 0.75
Vc4 c4 0 0.75
Vc6 c6 0 0.75
Vc7 c7 0 0.75
Vc8 c8 0 0.75
Vc9 c9 0 0.75
Vc10 c10 0 0.75
Vc11 c11 0 0.75
.control
ac dec 10 1k 1g
let z0 = 1/mag(i(vc0))
meas ac z0_dc find z0 at=1k
meas ac z0_19m find z0 at=19e6
let a = z0_dc / 1e6
let b = z0_19m / 1e6
* the next ac plot cannot see these vectors: they pass in set variables
set za = "$&a"
set zb = "$&b"
alter vc0 ac = 0
alter vc5 ac = 1
ac dec 10 1k 1g
let z5 = 1/mag(i(vc5))
meas ac z5_dc find z5 at=1k
meas ac z5_19m find z5 at=19e6
let c = z5_dc / 1e3
let d = z5_19m / 1e3
echo "zout_unit_dc_mohm = $za"
echo "zout_unit_19m_mohm = $zb"
echo "zout_cell32_dc_kohm = $&c"
echo "zout_cell32_19m_kohm = $&d"
.endc
.end
