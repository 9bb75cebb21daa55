nagsteer seqwalk reference: the weight walk driven from the bench, DC

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}                $ IREF from a source of its own, never from the measured VDD
Iiref vrefs iref 20u

* clock held high: the latches are transparent; D at 0
Vlow host_low 0 0
Vclk host_clk 0 {vdd}
xhclk host_clk clk 0 host_clock
Rhpd host_low pd 1k
Rhd0 host_low d0 1k
Rhd1 host_low d1 1k
Rhd2 host_low d2 1k
Rhd3 host_low d3 1k
Rhd4 host_low d4 1k
Rhd5 host_low d5 1k
Rhd6 host_low d6 1k
Rhd7 host_low d7 1k

* walk state wk: 0 all-off, i+1 cell i alone, 13 all-on; pins through 1 kOhm (driver output)
Vwk wk 0 0
Vhigh host_ten 0 {vdd}
Rhten host_ten ten 1k
Bt0 host_t0 0 V = (abs(v(wk)-1) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt1 host_t1 0 V = (abs(v(wk)-2) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt2 host_t2 0 V = (abs(v(wk)-3) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt3 host_t3 0 V = (abs(v(wk)-4) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt4 host_t4 0 V = (abs(v(wk)-5) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt5 host_t5 0 V = (abs(v(wk)-6) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt6 host_t6 0 V = (abs(v(wk)-7) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt7 host_t7 0 V = (abs(v(wk)-8) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt8 host_t8 0 V = (abs(v(wk)-9) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt9 host_t9 0 V = (abs(v(wk)-10) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt10 host_t10 0 V = (abs(v(wk)-11) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt11 host_t11 0 V = (abs(v(wk)-12) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Rht0 host_t0 t0 1k
Rht1 host_t1 t1 1k
Rht2 host_t2 t2 1k
Rht3 host_t3 t3 1k
Rht4 host_t4 t4 1k
Rht5 host_t5 t5 1k
Rht6 host_t6 t6 1k
Rht7 host_t7 t7 1k
Rht8 host_t8 t8 1k
Rht9 host_t9 t9 1k
Rht10 host_t10 t10 1k
Rht11 host_t11 t11 1k

* analog core with T from the bench, and its loads (open at DC)
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p

.option gmin=1e-11 itl2=20 noopiter
.control
* Step each walk point from the one before, as the linearity deck does: a blank circuit read
* after dropping signoff's hs mode clears it for the sweep.
set ngbehavior=a
circbyline * continuation
circbyline .end
remcirc
set wr_singlescale
dc vwk 0 13 1
wrdata seqwalk_ref.txt v(ioutn) v(ioutp)
.endc
.end
