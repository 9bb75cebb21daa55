nagsteer startup: the bias comes up from a cold supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_bias.spice
.include ../cells/nagsteer_array.spice
.include host.spice
.param vdd=1.8

* supplies, ramping
Vdd vdd 0 PWL(0 0 100n {vdd})
Vss vss 0 0
Vhost host 0 PWL(0 0 100n {vdd})

* reference through a meter, PD low
xiref irefh host vss host_iref
Vmeter irefh iref 0
Vlo lo 0 0
xpd lo pd host vss host_logic

* bias and array, tails metered
Vtail vdd tails 0
xbias vdd vss iref pd vbn vbc pds wakeb nagsteer_bias
xarray vss vbn vbc tails tails tails tails tails tails tails tails tails tails tails tails nagsteer_array

.control
tran 1n 2u uic

* Judge the array current against 255 x the reference the pin receives, never against the
* circuit's own end state: a dead bias is its own end state and gives a ratio near 1e-6.
let ratio = i(vtail) / (255 * max(i(vmeter), 1e-9))
meas tran ratio_end find ratio at=2u
meas tran iref_end find i(vmeter) at=2u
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
