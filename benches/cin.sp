nagsteer_swcore cin: dynamic input capacitance at every latch-output port (DCC check)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_swcore.spice
.include ../cells/nagsteer_bias.spice
.include ../cells/nagsteer_array.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vte te 0 0
Rp vdd outp 50
Rn vdd outn 50
Vrefs vrefs 0 {vdd}
Iiref vrefs iref 20u
Vpd pd 0 0
xbias vdd 0 iref pd vbn vbc pds wakeb nagsteer_bias
xarr 0 vbn vbc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 nagsteer_array
Vq0 q0 0 dc 0 ac 0
Vqb0 qb0 0 dc {vdd} ac 0
Vq1 q1 0 dc 0 ac 0
Vqb1 qb1 0 dc {vdd} ac 0
Vq2 q2 0 dc 0 ac 0
Vqb2 qb2 0 dc {vdd} ac 0
Vq3 q3 0 dc 0 ac 0
Vqb3 qb3 0 dc {vdd} ac 0
Vq4 q4 0 dc 0 ac 0
Vqb4 qb4 0 dc {vdd} ac 0
Vq5 q5 0 dc 0 ac 0
Vqb5 qb5 0 dc {vdd} ac 0
Vq6 q6 0 dc 0 ac 0
Vqb6 qb6 0 dc {vdd} ac 0
Vq7 q7 0 dc 0 ac 0
Vqb7 qb7 0 dc {vdd} ac 0
Xdut vdd 0 pds wakeb te q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 0 0 0 0 0 0 0 0 0 0 0 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 outp outn nagsteer_swcore
.control
op
let vsup = v(vdd)
set vsup = "$&vsup"
let vmid = v(vdd)/2
set vmid = "$&vmid"
* the ac plots cannot see vectors of the op plot: values pass in set variables
alter vq0 dc = 0
alter vqb0 dc = $vsup
alter @vq0[acmag] = 1
ac lin 1 100meg 100meg
let cin_q0_lo_ff = -imag(i(vq0))/6.283185307179586e8*1e15
set cin_q0_lo_ff = "$&cin_q0_lo_ff"
alter @vq0[acmag] = 0
alter vq0 dc = $vmid
alter vqb0 dc = $vmid
alter @vq0[acmag] = 1
ac lin 1 100meg 100meg
let cin_q0_mid_ff = -imag(i(vq0))/6.283185307179586e8*1e15
set cin_q0_mid_ff = "$&cin_q0_mid_ff"
alter @vq0[acmag] = 0
alter vq0 dc = $vsup
alter vqb0 dc = 0
alter @vq0[acmag] = 1
ac lin 1 100meg 100meg
let cin_q0_hi_ff = -imag(i(vq0))/6.283185307179586e8*1e15
set cin_q0_hi_ff = "$&cin_q0_hi_ff"
alter @vq0[acmag] = 0
alter vq0 dc = 0
alter vqb0 dc = $vsup
let cin_q0_ff = ($cin_q0_lo_ff + $cin_q0_mid_ff + $cin_q0_hi_ff)/3
set cin_q0_ff = "$&cin_q0_ff"
alter vq1 dc = 0
alter vqb1 dc = $vsup
alter @vq1[acmag] = 1
ac lin 1 100meg 100meg
let cin_q1_lo_ff = -imag(i(vq1))/6.283185307179586e8*1e15
set cin_q1_lo_ff = "$&cin_q1_lo_ff"
alter @vq1[acmag] = 0
alter vq1 dc = $vmid
alter vqb1 dc = $vmid
alter @vq1[acmag] = 1
ac lin 1 100meg 100meg
let cin_q1_mid_ff = -imag(i(vq1))/6.283185307179586e8*1e15
set cin_q1_mid_ff = "$&cin_q1_mid_ff"
alter @vq1[acmag] = 0
alter vq1 dc = $vsup
alter vqb1 dc = 0
alter @vq1[acmag] = 1
ac lin 1 100meg 100meg
let cin_q1_hi_ff = -imag(i(vq1))/6.283185307179586e8*1e15
set cin_q1_hi_ff = "$&cin_q1_hi_ff"
alter @vq1[acmag] = 0
alter vq1 dc = 0
alter vqb1 dc = $vsup
let cin_q1_ff = ($cin_q1_lo_ff + $cin_q1_mid_ff + $cin_q1_hi_ff)/3
set cin_q1_ff = "$&cin_q1_ff"
alter vq2 dc = 0
alter vqb2 dc = $vsup
alter @vq2[acmag] = 1
ac lin 1 100meg 100meg
let cin_q2_lo_ff = -imag(i(vq2))/6.283185307179586e8*1e15
set cin_q2_lo_ff = "$&cin_q2_lo_ff"
alter @vq2[acmag] = 0
alter vq2 dc = $vmid
alter vqb2 dc = $vmid
alter @vq2[acmag] = 1
ac lin 1 100meg 100meg
let cin_q2_mid_ff = -imag(i(vq2))/6.283185307179586e8*1e15
set cin_q2_mid_ff = "$&cin_q2_mid_ff"
alter @vq2[acmag] = 0
alter vq2 dc = $vsup
alter vqb2 dc = 0
alter @vq2[acmag] = 1
ac lin 1 100meg 100meg
let cin_q2_hi_ff = -imag(i(vq2))/6.283185307179586e8*1e15
set cin_q2_hi_ff = "$&cin_q2_hi_ff"
alter @vq2[acmag] = 0
alter vq2 dc = 0
alter vqb2 dc = $vsup
let cin_q2_ff = ($cin_q2_lo_ff + $cin_q2_mid_ff + $cin_q2_hi_ff)/3
set cin_q2_ff = "$&cin_q2_ff"
alter vq3 dc = 0
alter vqb3 dc = $vsup
alter @vq3[acmag] = 1
ac lin 1 100meg 100meg
let cin_q3_lo_ff = -imag(i(vq3))/6.283185307179586e8*1e15
set cin_q3_lo_ff = "$&cin_q3_lo_ff"
alter @vq3[acmag] = 0
alter vq3 dc = $vmid
alter vqb3 dc = $vmid
alter @vq3[acmag] = 1
ac lin 1 100meg 100meg
let cin_q3_mid_ff = -imag(i(vq3))/6.283185307179586e8*1e15
set cin_q3_mid_ff = "$&cin_q3_mid_ff"
alter @vq3[acmag] = 0
alter vq3 dc = $vsup
alter vqb3 dc = 0
alter @vq3[acmag] = 1
ac lin 1 100meg 100meg
let cin_q3_hi_ff = -imag(i(vq3))/6.283185307179586e8*1e15
set cin_q3_hi_ff = "$&cin_q3_hi_ff"
alter @vq3[acmag] = 0
alter vq3 dc = 0
alter vqb3 dc = $vsup
let cin_q3_ff = ($cin_q3_lo_ff + $cin_q3_mid_ff + $cin_q3_hi_ff)/3
set cin_q3_ff = "$&cin_q3_ff"
alter vq4 dc = 0
alter vqb4 dc = $vsup
alter @vq4[acmag] = 1
ac lin 1 100meg 100meg
let cin_q4_lo_ff = -imag(i(vq4))/6.283185307179586e8*1e15
set cin_q4_lo_ff = "$&cin_q4_lo_ff"
alter @vq4[acmag] = 0
alter vq4 dc = $vmid
alter vqb4 dc = $vmid
alter @vq4[acmag] = 1
ac lin 1 100meg 100meg
let cin_q4_mid_ff = -imag(i(vq4))/6.283185307179586e8*1e15
set cin_q4_mid_ff = "$&cin_q4_mid_ff"
alter @vq4[acmag] = 0
alter vq4 dc = $vsup
alter vqb4 dc = 0
alter @vq4[acmag] = 1
ac lin 1 100meg 100meg
let cin_q4_hi_ff = -imag(i(vq4))/6.283185307179586e8*1e15
set cin_q4_hi_ff = "$&cin_q4_hi_ff"
alter @vq4[acmag] = 0
alter vq4 dc = 0
alter vqb4 dc = $vsup
let cin_q4_ff = ($cin_q4_lo_ff + $cin_q4_mid_ff + $cin_q4_hi_ff)/3
set cin_q4_ff = "$&cin_q4_ff"
alter vq5 dc = 0
alter vqb5 dc = $vsup
alter @vq5[acmag] = 1
ac lin 1 100meg 100meg
let cin_q5_lo_ff = -imag(i(vq5))/6.283185307179586e8*1e15
set cin_q5_lo_ff = "$&cin_q5_lo_ff"
alter @vq5[acmag] = 0
alter vq5 dc = $vmid
alter vqb5 dc = $vmid
alter @vq5[acmag] = 1
ac lin 1 100meg 100meg
let cin_q5_mid_ff = -imag(i(vq5))/6.283185307179586e8*1e15
set cin_q5_mid_ff = "$&cin_q5_mid_ff"
alter @vq5[acmag] = 0
alter vq5 dc = $vsup
alter vqb5 dc = 0
alter @vq5[acmag] = 1
ac lin 1 100meg 100meg
let cin_q5_hi_ff = -imag(i(vq5))/6.283185307179586e8*1e15
set cin_q5_hi_ff = "$&cin_q5_hi_ff"
alter @vq5[acmag] = 0
alter vq5 dc = 0
alter vqb5 dc = $vsup
let cin_q5_ff = ($cin_q5_lo_ff + $cin_q5_mid_ff + $cin_q5_hi_ff)/3
set cin_q5_ff = "$&cin_q5_ff"
alter vq6 dc = 0
alter vqb6 dc = $vsup
alter @vq6[acmag] = 1
ac lin 1 100meg 100meg
let cin_q6_lo_ff = -imag(i(vq6))/6.283185307179586e8*1e15
set cin_q6_lo_ff = "$&cin_q6_lo_ff"
alter @vq6[acmag] = 0
alter vq6 dc = $vmid
alter vqb6 dc = $vmid
alter @vq6[acmag] = 1
ac lin 1 100meg 100meg
let cin_q6_mid_ff = -imag(i(vq6))/6.283185307179586e8*1e15
set cin_q6_mid_ff = "$&cin_q6_mid_ff"
alter @vq6[acmag] = 0
alter vq6 dc = $vsup
alter vqb6 dc = 0
alter @vq6[acmag] = 1
ac lin 1 100meg 100meg
let cin_q6_hi_ff = -imag(i(vq6))/6.283185307179586e8*1e15
set cin_q6_hi_ff = "$&cin_q6_hi_ff"
alter @vq6[acmag] = 0
alter vq6 dc = 0
alter vqb6 dc = $vsup
let cin_q6_ff = ($cin_q6_lo_ff + $cin_q6_mid_ff + $cin_q6_hi_ff)/3
set cin_q6_ff = "$&cin_q6_ff"
alter vq7 dc = 0
alter vqb7 dc = $vsup
alter @vq7[acmag] = 1
ac lin 1 100meg 100meg
let cin_q7_lo_ff = -imag(i(vq7))/6.283185307179586e8*1e15
set cin_q7_lo_ff = "$&cin_q7_lo_ff"
alter @vq7[acmag] = 0
alter vq7 dc = $vmid
alter vqb7 dc = $vmid
alter @vq7[acmag] = 1
ac lin 1 100meg 100meg
let cin_q7_mid_ff = -imag(i(vq7))/6.283185307179586e8*1e15
set cin_q7_mid_ff = "$&cin_q7_mid_ff"
alter @vq7[acmag] = 0
alter vq7 dc = $vsup
alter vqb7 dc = 0
alter @vq7[acmag] = 1
ac lin 1 100meg 100meg
let cin_q7_hi_ff = -imag(i(vq7))/6.283185307179586e8*1e15
set cin_q7_hi_ff = "$&cin_q7_hi_ff"
alter @vq7[acmag] = 0
alter vq7 dc = 0
alter vqb7 dc = $vsup
let cin_q7_ff = ($cin_q7_lo_ff + $cin_q7_mid_ff + $cin_q7_hi_ff)/3
set cin_q7_ff = "$&cin_q7_ff"
alter vqb0 dc = 0
alter vq0 dc = $vsup
alter @vqb0[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb0_lo_ff = -imag(i(vqb0))/6.283185307179586e8*1e15
set cin_qb0_lo_ff = "$&cin_qb0_lo_ff"
alter @vqb0[acmag] = 0
alter vqb0 dc = $vmid
alter vq0 dc = $vmid
alter @vqb0[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb0_mid_ff = -imag(i(vqb0))/6.283185307179586e8*1e15
set cin_qb0_mid_ff = "$&cin_qb0_mid_ff"
alter @vqb0[acmag] = 0
alter vqb0 dc = $vsup
alter vq0 dc = 0
alter @vqb0[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb0_hi_ff = -imag(i(vqb0))/6.283185307179586e8*1e15
set cin_qb0_hi_ff = "$&cin_qb0_hi_ff"
alter @vqb0[acmag] = 0
alter vqb0 dc = $vsup
alter vq0 dc = 0
let cin_qb0_ff = ($cin_qb0_lo_ff + $cin_qb0_mid_ff + $cin_qb0_hi_ff)/3
set cin_qb0_ff = "$&cin_qb0_ff"
alter vqb1 dc = 0
alter vq1 dc = $vsup
alter @vqb1[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb1_lo_ff = -imag(i(vqb1))/6.283185307179586e8*1e15
set cin_qb1_lo_ff = "$&cin_qb1_lo_ff"
alter @vqb1[acmag] = 0
alter vqb1 dc = $vmid
alter vq1 dc = $vmid
alter @vqb1[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb1_mid_ff = -imag(i(vqb1))/6.283185307179586e8*1e15
set cin_qb1_mid_ff = "$&cin_qb1_mid_ff"
alter @vqb1[acmag] = 0
alter vqb1 dc = $vsup
alter vq1 dc = 0
alter @vqb1[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb1_hi_ff = -imag(i(vqb1))/6.283185307179586e8*1e15
set cin_qb1_hi_ff = "$&cin_qb1_hi_ff"
alter @vqb1[acmag] = 0
alter vqb1 dc = $vsup
alter vq1 dc = 0
let cin_qb1_ff = ($cin_qb1_lo_ff + $cin_qb1_mid_ff + $cin_qb1_hi_ff)/3
set cin_qb1_ff = "$&cin_qb1_ff"
alter vqb2 dc = 0
alter vq2 dc = $vsup
alter @vqb2[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb2_lo_ff = -imag(i(vqb2))/6.283185307179586e8*1e15
set cin_qb2_lo_ff = "$&cin_qb2_lo_ff"
alter @vqb2[acmag] = 0
alter vqb2 dc = $vmid
alter vq2 dc = $vmid
alter @vqb2[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb2_mid_ff = -imag(i(vqb2))/6.283185307179586e8*1e15
set cin_qb2_mid_ff = "$&cin_qb2_mid_ff"
alter @vqb2[acmag] = 0
alter vqb2 dc = $vsup
alter vq2 dc = 0
alter @vqb2[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb2_hi_ff = -imag(i(vqb2))/6.283185307179586e8*1e15
set cin_qb2_hi_ff = "$&cin_qb2_hi_ff"
alter @vqb2[acmag] = 0
alter vqb2 dc = $vsup
alter vq2 dc = 0
let cin_qb2_ff = ($cin_qb2_lo_ff + $cin_qb2_mid_ff + $cin_qb2_hi_ff)/3
set cin_qb2_ff = "$&cin_qb2_ff"
alter vqb3 dc = 0
alter vq3 dc = $vsup
alter @vqb3[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb3_lo_ff = -imag(i(vqb3))/6.283185307179586e8*1e15
set cin_qb3_lo_ff = "$&cin_qb3_lo_ff"
alter @vqb3[acmag] = 0
alter vqb3 dc = $vmid
alter vq3 dc = $vmid
alter @vqb3[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb3_mid_ff = -imag(i(vqb3))/6.283185307179586e8*1e15
set cin_qb3_mid_ff = "$&cin_qb3_mid_ff"
alter @vqb3[acmag] = 0
alter vqb3 dc = $vsup
alter vq3 dc = 0
alter @vqb3[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb3_hi_ff = -imag(i(vqb3))/6.283185307179586e8*1e15
set cin_qb3_hi_ff = "$&cin_qb3_hi_ff"
alter @vqb3[acmag] = 0
alter vqb3 dc = $vsup
alter vq3 dc = 0
let cin_qb3_ff = ($cin_qb3_lo_ff + $cin_qb3_mid_ff + $cin_qb3_hi_ff)/3
set cin_qb3_ff = "$&cin_qb3_ff"
alter vqb4 dc = 0
alter vq4 dc = $vsup
alter @vqb4[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb4_lo_ff = -imag(i(vqb4))/6.283185307179586e8*1e15
set cin_qb4_lo_ff = "$&cin_qb4_lo_ff"
alter @vqb4[acmag] = 0
alter vqb4 dc = $vmid
alter vq4 dc = $vmid
alter @vqb4[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb4_mid_ff = -imag(i(vqb4))/6.283185307179586e8*1e15
set cin_qb4_mid_ff = "$&cin_qb4_mid_ff"
alter @vqb4[acmag] = 0
alter vqb4 dc = $vsup
alter vq4 dc = 0
alter @vqb4[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb4_hi_ff = -imag(i(vqb4))/6.283185307179586e8*1e15
set cin_qb4_hi_ff = "$&cin_qb4_hi_ff"
alter @vqb4[acmag] = 0
alter vqb4 dc = $vsup
alter vq4 dc = 0
let cin_qb4_ff = ($cin_qb4_lo_ff + $cin_qb4_mid_ff + $cin_qb4_hi_ff)/3
set cin_qb4_ff = "$&cin_qb4_ff"
alter vqb5 dc = 0
alter vq5 dc = $vsup
alter @vqb5[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb5_lo_ff = -imag(i(vqb5))/6.283185307179586e8*1e15
set cin_qb5_lo_ff = "$&cin_qb5_lo_ff"
alter @vqb5[acmag] = 0
alter vqb5 dc = $vmid
alter vq5 dc = $vmid
alter @vqb5[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb5_mid_ff = -imag(i(vqb5))/6.283185307179586e8*1e15
set cin_qb5_mid_ff = "$&cin_qb5_mid_ff"
alter @vqb5[acmag] = 0
alter vqb5 dc = $vsup
alter vq5 dc = 0
alter @vqb5[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb5_hi_ff = -imag(i(vqb5))/6.283185307179586e8*1e15
set cin_qb5_hi_ff = "$&cin_qb5_hi_ff"
alter @vqb5[acmag] = 0
alter vqb5 dc = $vsup
alter vq5 dc = 0
let cin_qb5_ff = ($cin_qb5_lo_ff + $cin_qb5_mid_ff + $cin_qb5_hi_ff)/3
set cin_qb5_ff = "$&cin_qb5_ff"
alter vqb6 dc = 0
alter vq6 dc = $vsup
alter @vqb6[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb6_lo_ff = -imag(i(vqb6))/6.283185307179586e8*1e15
set cin_qb6_lo_ff = "$&cin_qb6_lo_ff"
alter @vqb6[acmag] = 0
alter vqb6 dc = $vmid
alter vq6 dc = $vmid
alter @vqb6[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb6_mid_ff = -imag(i(vqb6))/6.283185307179586e8*1e15
set cin_qb6_mid_ff = "$&cin_qb6_mid_ff"
alter @vqb6[acmag] = 0
alter vqb6 dc = $vsup
alter vq6 dc = 0
alter @vqb6[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb6_hi_ff = -imag(i(vqb6))/6.283185307179586e8*1e15
set cin_qb6_hi_ff = "$&cin_qb6_hi_ff"
alter @vqb6[acmag] = 0
alter vqb6 dc = $vsup
alter vq6 dc = 0
let cin_qb6_ff = ($cin_qb6_lo_ff + $cin_qb6_mid_ff + $cin_qb6_hi_ff)/3
set cin_qb6_ff = "$&cin_qb6_ff"
alter vqb7 dc = 0
alter vq7 dc = $vsup
alter @vqb7[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb7_lo_ff = -imag(i(vqb7))/6.283185307179586e8*1e15
set cin_qb7_lo_ff = "$&cin_qb7_lo_ff"
alter @vqb7[acmag] = 0
alter vqb7 dc = $vmid
alter vq7 dc = $vmid
alter @vqb7[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb7_mid_ff = -imag(i(vqb7))/6.283185307179586e8*1e15
set cin_qb7_mid_ff = "$&cin_qb7_mid_ff"
alter @vqb7[acmag] = 0
alter vqb7 dc = $vsup
alter vq7 dc = 0
alter @vqb7[acmag] = 1
ac lin 1 100meg 100meg
let cin_qb7_hi_ff = -imag(i(vqb7))/6.283185307179586e8*1e15
set cin_qb7_hi_ff = "$&cin_qb7_hi_ff"
alter @vqb7[acmag] = 0
alter vqb7 dc = $vsup
alter vq7 dc = 0
let cin_qb7_ff = ($cin_qb7_lo_ff + $cin_qb7_mid_ff + $cin_qb7_hi_ff)/3
set cin_qb7_ff = "$&cin_qb7_ff"
let ratio_q0 = $cin_q0_ff/$cin_q7_ff
let ratio_q1 = $cin_q1_ff/$cin_q7_ff
let ratio_q2 = $cin_q2_ff/$cin_q7_ff
let ratio_q3 = $cin_q3_ff/$cin_q7_ff
let ratio_q4 = $cin_q4_ff/$cin_q7_ff
let ratio_q5 = $cin_q5_ff/$cin_q7_ff
let ratio_q6 = $cin_q6_ff/$cin_q7_ff
let ratio_q7 = $cin_q7_ff/$cin_q7_ff
let ratio_qb0 = $cin_qb0_ff/$cin_q7_ff
let ratio_qb1 = $cin_qb1_ff/$cin_q7_ff
let ratio_qb2 = $cin_qb2_ff/$cin_q7_ff
let ratio_qb3 = $cin_qb3_ff/$cin_q7_ff
let ratio_qb4 = $cin_qb4_ff/$cin_q7_ff
let ratio_qb5 = $cin_qb5_ff/$cin_q7_ff
let ratio_qb6 = $cin_qb6_ff/$cin_q7_ff
let ratio_qb7 = $cin_qb7_ff/$cin_q7_ff
* Compare each Q with its QB, and each port's share of Q7 with its padding level
let pair_max = 0
let ratio_max = 0
let pair0 = 100*abs($cin_qb0_ff/$cin_q0_ff - 1)
if pair0 > pair_max
  let pair_max = pair0
end
let pair1 = 100*abs($cin_qb1_ff/$cin_q1_ff - 1)
if pair1 > pair_max
  let pair_max = pair1
end
let pair2 = 100*abs($cin_qb2_ff/$cin_q2_ff - 1)
if pair2 > pair_max
  let pair_max = pair2
end
let pair3 = 100*abs($cin_qb3_ff/$cin_q3_ff - 1)
if pair3 > pair_max
  let pair_max = pair3
end
let pair4 = 100*abs($cin_qb4_ff/$cin_q4_ff - 1)
if pair4 > pair_max
  let pair_max = pair4
end
let pair5 = 100*abs($cin_qb5_ff/$cin_q5_ff - 1)
if pair5 > pair_max
  let pair_max = pair5
end
let pair6 = 100*abs($cin_qb6_ff/$cin_q6_ff - 1)
if pair6 > pair_max
  let pair_max = pair6
end
let pair7 = 100*abs($cin_qb7_ff/$cin_q7_ff - 1)
if pair7 > pair_max
  let pair_max = pair7
end
let share = 100*abs(ratio_q0/0.25 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_qb0/0.25 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_q1/0.5 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_qb1/0.5 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_q2/1 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_qb2/1 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_q3/1 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_qb3/1 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_q4/1 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_qb4/1 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_q5/1 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_qb5/1 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_q6/1 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_qb6/1 - 1)
if share > ratio_max
  let ratio_max = share
end
let share = 100*abs(ratio_qb7/1 - 1)
if share > ratio_max
  let ratio_max = share
end
echo cin_q0_lo_ff = $cin_q0_lo_ff
echo cin_q0_mid_ff = $cin_q0_mid_ff
echo cin_q0_hi_ff = $cin_q0_hi_ff
echo cin_q0_ff = $cin_q0_ff
echo cin_q1_lo_ff = $cin_q1_lo_ff
echo cin_q1_mid_ff = $cin_q1_mid_ff
echo cin_q1_hi_ff = $cin_q1_hi_ff
echo cin_q1_ff = $cin_q1_ff
echo cin_q2_lo_ff = $cin_q2_lo_ff
echo cin_q2_mid_ff = $cin_q2_mid_ff
echo cin_q2_hi_ff = $cin_q2_hi_ff
echo cin_q2_ff = $cin_q2_ff
echo cin_q3_lo_ff = $cin_q3_lo_ff
echo cin_q3_mid_ff = $cin_q3_mid_ff
echo cin_q3_hi_ff = $cin_q3_hi_ff
echo cin_q3_ff = $cin_q3_ff
echo cin_q4_lo_ff = $cin_q4_lo_ff
echo cin_q4_mid_ff = $cin_q4_mid_ff
echo cin_q4_hi_ff = $cin_q4_hi_ff
echo cin_q4_ff = $cin_q4_ff
echo cin_q5_lo_ff = $cin_q5_lo_ff
echo cin_q5_mid_ff = $cin_q5_mid_ff
echo cin_q5_hi_ff = $cin_q5_hi_ff
echo cin_q5_ff = $cin_q5_ff
echo cin_q6_lo_ff = $cin_q6_lo_ff
echo cin_q6_mid_ff = $cin_q6_mid_ff
echo cin_q6_hi_ff = $cin_q6_hi_ff
echo cin_q6_ff = $cin_q6_ff
echo cin_q7_lo_ff = $cin_q7_lo_ff
echo cin_q7_mid_ff = $cin_q7_mid_ff
echo cin_q7_hi_ff = $cin_q7_hi_ff
echo cin_q7_ff = $cin_q7_ff
echo cin_qb0_lo_ff = $cin_qb0_lo_ff
echo cin_qb0_mid_ff = $cin_qb0_mid_ff
echo cin_qb0_hi_ff = $cin_qb0_hi_ff
echo cin_qb0_ff = $cin_qb0_ff
echo cin_qb1_lo_ff = $cin_qb1_lo_ff
echo cin_qb1_mid_ff = $cin_qb1_mid_ff
echo cin_qb1_hi_ff = $cin_qb1_hi_ff
echo cin_qb1_ff = $cin_qb1_ff
echo cin_qb2_lo_ff = $cin_qb2_lo_ff
echo cin_qb2_mid_ff = $cin_qb2_mid_ff
echo cin_qb2_hi_ff = $cin_qb2_hi_ff
echo cin_qb2_ff = $cin_qb2_ff
echo cin_qb3_lo_ff = $cin_qb3_lo_ff
echo cin_qb3_mid_ff = $cin_qb3_mid_ff
echo cin_qb3_hi_ff = $cin_qb3_hi_ff
echo cin_qb3_ff = $cin_qb3_ff
echo cin_qb4_lo_ff = $cin_qb4_lo_ff
echo cin_qb4_mid_ff = $cin_qb4_mid_ff
echo cin_qb4_hi_ff = $cin_qb4_hi_ff
echo cin_qb4_ff = $cin_qb4_ff
echo cin_qb5_lo_ff = $cin_qb5_lo_ff
echo cin_qb5_mid_ff = $cin_qb5_mid_ff
echo cin_qb5_hi_ff = $cin_qb5_hi_ff
echo cin_qb5_ff = $cin_qb5_ff
echo cin_qb6_lo_ff = $cin_qb6_lo_ff
echo cin_qb6_mid_ff = $cin_qb6_mid_ff
echo cin_qb6_hi_ff = $cin_qb6_hi_ff
echo cin_qb6_ff = $cin_qb6_ff
echo cin_qb7_lo_ff = $cin_qb7_lo_ff
echo cin_qb7_mid_ff = $cin_qb7_mid_ff
echo cin_qb7_hi_ff = $cin_qb7_hi_ff
echo cin_qb7_ff = $cin_qb7_ff
echo ratio_q0 = $&ratio_q0
echo ratio_q1 = $&ratio_q1
echo ratio_q2 = $&ratio_q2
echo ratio_q3 = $&ratio_q3
echo ratio_q4 = $&ratio_q4
echo ratio_q5 = $&ratio_q5
echo ratio_q6 = $&ratio_q6
echo ratio_q7 = $&ratio_q7
echo ratio_qb0 = $&ratio_qb0
echo ratio_qb1 = $&ratio_qb1
echo ratio_qb2 = $&ratio_qb2
echo ratio_qb3 = $&ratio_qb3
echo ratio_qb4 = $&ratio_qb4
echo ratio_qb5 = $&ratio_qb5
echo ratio_qb6 = $&ratio_qb6
echo ratio_qb7 = $&ratio_qb7
echo cin_pair0_pct = $&pair0
echo cin_pair1_pct = $&pair1
echo cin_pair2_pct = $&pair2
echo cin_pair3_pct = $&pair3
echo cin_pair4_pct = $&pair4
echo cin_pair5_pct = $&pair5
echo cin_pair6_pct = $&pair6
echo cin_pair7_pct = $&pair7
echo cin_pair_max_pct = $&pair_max
echo cin_ratio_max_pct = $&ratio_max
.endc
.end
