nagsteer startup: the bias comes up from a cold supply ramp (design bench)
* VDD and the IREF source ramp from 0 to VDD in 100 ns with every node at 0 V (uic). The bias
* drives the whole unit array; all twelve tails sit at VDD through Vtail, as if their switches
* were on, so i(Vtail) is the array current. The figure is functional, not relative to the
* circuit's own end state (a dead bias would be its own end state): ratio = array current over
* 255 x the reference current actually delivered (20 uA plus the compliance resistor's share).
* ratio_end is ratio at 2 us: above 0.5 the bias runs (mirror error is a few %, a dead bias gives
* ~1e-6); below it no t_up_ns is printed and the row has no value (a failure). t_up_ns is the last
* time ratio crosses 0.9 x ratio_end (90 % of the final array current), from the start of the ramp.
* Without the start-up device ratio_end is ~0 (bias dead; docs/notes.md).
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
Vtail vdd tails 0                  $ array current meter
xbias vdd vss iref pd vbn vbc pds nagsteer_bias
xarray vss vbn vbc tails tails tails tails tails tails tails tails tails tails tails tails nagsteer_array
.control
tran 1n 2u uic
let ratio = i(vtail) / (255 * (20e-6 + (v(vrefs) - v(iref)) / 200e3))
meas tran ratio_end find ratio at=2u
if ratio_end > 0.5
  let thr = 0.9 * ratio_end
  meas tran t_90 when ratio=$&thr cross=last
  let up = t_90 * 1e9
  echo "t_up_ns = $&up"
else
  echo "startup: array current at 2 us is only $&ratio_end of 255 x IREF: the bias did not start"
end
.endc
.end
