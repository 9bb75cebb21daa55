nagsteer dtiming: D setup before CLK rises and D hold after CLK falls, at the retiming latch
* The latches are transparent while CK is high, so D must be stable from t_setup before CLK rises
* until t_hold after CLK falls; otherwise a late bit passes straight to the switches and the bits
* move at their own D times, not at the clock edge (a major-carry skew of 100 ps is ~25 pV.s).
* Circuit: clkgen driving the eight latches (its load in service); latch 0 is measured, its Q and QB
* each loaded by the switch core's DCC replica of 32 slices (the load every latch output carries).
* CLK is high at t = 0 (the operating point loads the old value), falls at 0.5 ns, rises at 3 ns
* (50 %) and falls at 8 ns (50 %). D moves to the new value at 3 ns - ts and back at 8 ns + th;
* ts <= 2 ns keeps the first move clear of the first CLK fall.
*   t_ckq_ps   CLK rise to Q 50 %, with D settled 2 ns before (ts = 2 ns); the slower polarity
*   t_setup_ps smallest ts at which the CLK->Q delay grows by no more than 2 ps (half the glitch
*              budget's 4 ps skew), found by bisection; the larger of D rising and D falling
*   t_hold_ps  smallest th at which Q keeps its value within 10 % of VDD after CLK falls, by
*              bisection; the larger of the two polarities (negative: D may change before CLK falls)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.param vdd=1.8
.param ts=2n th=1n pol=1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PWL(0 {vdd} 0.475n {vdd} 0.525n 0 2.975n 0 3.025n {vdd} 7.975n {vdd} 8.025n 0)
Vpd pd 0 0
Vteb teb 0 {vdd}                   $ TEB of the DCC loads: normal mode
Vpds pds 0 0
Vd d 0 PWL(0 {vdd*(1-pol)} {3n-ts-25p} {vdd*(1-pol)} {3n-ts+25p} {vdd*pol} {8n+th-25p} {vdd*pol} {8n+th+25p} {vdd*(1-pol)})
xclk vdd vss clk pd ck nagsteer_clkgen
xl0 vdd vss ck d q qb nagsteer_latch
xl1 vdd vss ck 0 q1 qb1 nagsteer_latch
xl2 vdd vss ck 0 q2 qb2 nagsteer_latch
xl3 vdd vss ck 0 q3 qb3 nagsteer_latch
xl4 vdd vss ck 0 q4 qb4 nagsteer_latch
xl5 vdd vss ck 0 q5 qb5 nagsteer_latch
xl6 vdd vss ck 0 q6 qb6 nagsteer_latch
xl7 vdd vss ck 0 q7 qb7 nagsteer_latch
xlq vdd vss q teb pds nagsteer_swcore_dcc n=32
xlqb vdd vss qb teb pds nagsteer_swcore_dcc n=32
.control
set worst_su = -1
set worst_h = -1
set worst_ckq = 0
foreach p 1 0
  alterparam pol = $p
  * reference CLK->Q delay, D settled 2 ns before the edge
  alterparam ts = 2n
  alterparam th = 1n
  reset
  tran 1p 10n 0 5p
  let vh = v(vdd)[0] / 2
  meas tran tq when v(q)=$&vh cross=1
  let dref = tq - 3e-9
  set dref = "$&dref"
  if dref > $worst_ckq
    set worst_ckq = "$&dref"
  end
  * setup: bisection on ts in [-0.5, 2] ns
  set lo = -0.5e-9
  set hi = 2e-9
  repeat 12
    let mid = ($lo + $hi) / 2
    set mids = "$&mid"
    alterparam ts = $mids
    reset
    tran 1p 10n 0 5p
    let vh = v(vdd)[0] / 2
    meas tran tq when v(q)=$&vh cross=1
    let d = tq - 3e-9
    if d <= $dref + 2e-12
      set hi = $mids
    else
      set lo = $mids
    end
  end
  if $hi > $worst_su
    set worst_su = $hi
  end
  * hold: bisection on th in [-1, 1] ns, ts = 2 ns
  alterparam ts = 2n
  set lo = -1e-9
  set hi = 1e-9
  repeat 12
    let mid = ($lo + $hi) / 2
    set mids = "$&mid"
    alterparam th = $mids
    reset
    tran 1p 10n 0 5p
    meas tran qmax max v(q) from=7e-9 to=10e-9
    meas tran qmin min v(q) from=7e-9 to=10e-9
    if $p = 1
      let dev = v(vdd)[0] - qmin
    else
      let dev = qmax
    end
    if dev <= 0.1 * v(vdd)[0]
      set hi = $mids
    else
      set lo = $mids
    end
  end
  if $hi > $worst_h
    set worst_h = $hi
  end
end
let a = $worst_ckq * 1e12
let b = $worst_su * 1e12
let c = $worst_h * 1e12
echo "t_ckq_ps = $&a"
echo "t_setup_ps = $&b"
echo "t_hold_ps = $&c"
.endc
.end
