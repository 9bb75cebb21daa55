nagsteer startup: the bias comes up from a cold supply ramp (design bench)
* VDD and the IREF source ramp from 0 to VDD in 100 ns with every node at 0 V (uic). The bias
* drives the whole unit array (its gate load on VBN and VBC); the tails sit at VDD as if their
* switches were on. t_up_ns is when VBC first reaches 90 % of its value at 2 us, counted from the end
* of the ramp; vbc_v is VBC at 2 us. Without the start-up device the loop stays dead (VBC ~16 mV
* at 2 us, tt; docs/notes.md).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_bias.spice
.include ../cells/nagsteer_array.spice
.param vdd=1.8
Vdd vdd 0 PWL(0 0 100n {vdd})
Vss vss 0 0
Vrefs vrefs 0 PWL(0 0 100n {vdd})  $ IREF source: 20 uA with 200 kOhm compliance, ramps with VDD
Iiref vrefs iref 20u
Rref vrefs iref 200k
Vpd pd 0 0
xbias vdd vss iref pd vbn vbc pds nagsteer_bias
xarray vss vbn vbc vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd nagsteer_array
.control
tran 1n 2u uic
meas tran vbc_v find v(vbc) at=2u
let thr = 0.9 * vbc_v
meas tran t_90 when v(vbc)=$&thr rise=1
let up = (t_90 - 100n) * 1e9
echo "t_up_ns = $&up"
.endc
.end
