nagsteer dtiming: D setup before CLK rises and D hold after CLK falls
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.include host.spice
.param vdd=1.8
.param ts=2n th=1n pol=1

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddh vddh 0 {vdd}                  $ host supply, apart from the measured VDD
Vteb teb 0 {vdd}                   $ TEB of the compensation loads: normal mode

* pins: CLK high at t = 0 (the operating point loads the old value), falls at 0.5 ns, rises at
* 3 ns, falls at 8 ns; D moves at 3 ns - ts and back at 8 ns + th
Vclks clks 0 PWL(0 {vdd} 0.475n {vdd} 0.525n 0 2.975n 0 3.025n {vdd} 7.975n {vdd} 8.025n 0)
Vds ds 0 PWL(0 {vdd*(1-pol)} {3n-ts-25p} {vdd*(1-pol)} {3n-ts+25p} {vdd*pol} {8n+th-25p} {vdd*pol} {8n+th+25p} {vdd*(1-pol)})
xhclk clks clk vss host_clock
xhd ds d vddh vss host_logic
xhpd vss pd vddh vss host_logic

* clkgen and the eight latches; latch 0 is measured
xclk vdd vss clk pd ck nagsteer_clkgen
xl0 vdd vss ck d q qb nagsteer_latch
xl1 vdd vss ck 0 q1 qb1 nagsteer_latch
xl2 vdd vss ck 0 q2 qb2 nagsteer_latch
xl3 vdd vss ck 0 q3 qb3 nagsteer_latch
xl4 vdd vss ck 0 q4 qb4 nagsteer_latch
xl5 vdd vss ck 0 q5 qb5 nagsteer_latch
xl6 vdd vss ck 0 q6 qb6 nagsteer_latch
xl7 vdd vss ck 0 q7 qb7 nagsteer_latch

* latch 0's load: 32 compensation dummies and the wiring that the extracted core adds to a full
* port (131 fF in all at tt, 68 fF of it in devices)
xlq vdd vss q teb nagsteer_swcore_dummy n=32
xlqb vdd vss qb teb nagsteer_swcore_dummy n=32
Cwq q vss 63f
Cwqb qb vss 63f

* t_ckq_ps: CLK rise to Q, D settled 2 ns before; t_setup_ps: D to CLK rise at the smallest ts
* that adds at most 2 ps to t_ckq; t_hold_ps: CLK fall to D at the smallest th that keeps Q within
* 10 % of VDD. Each by bisection, the worse polarity; a negative value is a margin.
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
  meas tran tck when v(clk)=$&vh rise=1
  let dref = tq - tck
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
    meas tran tck when v(clk)=$&vh rise=1
    let d = tq - tck
    if d <= $dref + 2e-12
      set hi = $mids
    else
      set lo = $mids
    end
  end
  alterparam ts = $hi
  reset
  tran 1p 10n 0 5p
  let vh = v(vdd)[0] / 2
  meas tran tck when v(clk)=$&vh rise=1
  meas tran tdp when v(d)=$&vh cross=1
  let su = tck - tdp
  set su = "$&su"
  if $su > $worst_su
    set worst_su = $su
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
  alterparam th = $hi
  reset
  tran 1p 10n 0 5p
  let vh = v(vdd)[0] / 2
  meas tran tckf when v(clk)=$&vh fall=1 from=5e-9
  meas tran tdh when v(d)=$&vh cross=2
  let ho = tdh - tckf
  set ho = "$&ho"
  if $ho > $worst_h
    set worst_h = $ho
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
