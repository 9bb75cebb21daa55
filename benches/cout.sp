nagsteer_swcore cout: capacitance at IOUTP and IOUTN of the switch core alone, by .ac
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_swcore.spice
.include ../cells/nagsteer_bias.spice
.include ../cells/nagsteer_array.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}
Iiref vrefs iref 20u
Vpd pd 0 0
Vte te 0 0

* tails from the unit array and its bias, as in service
xbias vdd vss iref pd vbn vbc pds wakeb nagsteer_bias
xarray vss vbn vbc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 nagsteer_array

* latch outputs held at code 0 or 255, test mode off
Vq q 0 0
Vqb qb 0 {vdd}
xsw vdd vss pds wakeb te q qb q qb q qb q qb q qb q qb q qb q qb
+ vss vss vss vss vss vss vss vss vss vss vss vss c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ioutp ioutn nagsteer_swcore

* outputs held at mid-scale, VDD - 127.5 mV; one is driven at a time, the other stays an AC ground
Vop ioutp 0 dc {vdd-0.1275} ac 0
Von ioutn 0 dc {vdd-0.1275} ac 0

.control
op
let vsup = v(vdd)
set vsup = "$&vsup"

* Measure each output at code 0, then at code 255
foreach code 0 255
  if $code = 0
    alter vq dc = 0
    alter vqb dc = $vsup
  else
    alter vq dc = $vsup
    alter vqb dc = 0
  end
  alter @vop[acmag] = 1
  alter @von[acmag] = 0
  ac lin 1 100meg 100meg
  let c = -imag(i(vop))/6.283185307179586e8*1e15
  set cp$code = "$&c"
  alter @vop[acmag] = 0
  alter @von[acmag] = 1
  ac lin 1 100meg 100meg
  let c = -imag(i(von))/6.283185307179586e8*1e15
  set cn$code = "$&c"
end

* Compare each output with the other at the complementary code, where its switches stand alike
let match_a = 200*abs($cp0 - $cn255)/($cp0 + $cn255)
let match_b = 200*abs($cp255 - $cn0)/($cp255 + $cn0)
let match = match_a
if match_b > match_a
  let match = match_b
end
let largest = $cp0
foreach c $cp255 $cn0 $cn255
  if $c > largest
    let largest = $c
  end
end
echo cout_ioutp_code0_ff = $cp0
echo cout_ioutp_code255_ff = $cp255
echo cout_ioutn_code0_ff = $cn0
echo cout_ioutn_code255_ff = $cn255
echo cout_match_pct = $&match
echo cout_max_ff = $&largest
.endc
.end
