nagsteer linearity: DC transfer and weight walk (architecture, section 4, linearity)
* CLK held high, so the latches are transparent. Each of the 256 codes is a DC operating point,
* taken as one .dc sweep of the code source (each point starts from the one before, which is what
* keeps 120 runs of ~1000 devices inside CI; the points are the same as alter + op); then the 14
* walk states (all-off, cells 0..11 alone, all-on) with TEST_EN high and T from the bench.
* Bits and T lines are decoded from two control sources by B-sources (bench only). The sweep
* visits the codes in Gray order, code = s XOR (s >> 1) at sweep step s, so one bit moves a step
* (fewer points need gmin stepping; a hand run at tt, sample 1, on an earlier netlist took 116 s
* against 142 s in binary order, docs/notes.md); the post
* puts them back in code order.
* Post: measure/linearity.py reads linearity.txt, 270 operating points.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../cells/nagsteer_core.spice
.param vdd=1.8
* Speed aid: gmin 1e-11 S across each junction (ten times the default). A bit flip at DC often
* makes Newton fail and fall back to gmin stepping (25 to 270 points a run). Checked against the
* default gmin (signoff sim, tt, samples 1-4, eight runs sharing eight cores): DNL and INL agree
* within 1.4e-6 LSB, the walk error is noise-level either way (<= 7.2e-5 LSB), and the four runs
* took 1348 s against 1786 s. 1e-9 S gave wrong operating points at some codes (DNL up to 28 LSB
* in 18 of 51 samples, CI B): not used.
.option gmin=1e-11
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 {vdd}                $ IREF from a source of its own, never from the measured VDD
Iiref vrefs iref 20u
Vclk clk 0 {vdd}
Vpd pd 0 0
Vcode code 0 0
Vwk wk 0 -1                        $ -1 during the code sweep: TEST_EN low
Bten ten 0 V = v(wk) > -0.5 ? {vdd} : 0
Bd0 d0 0 V = {vdd}*abs((floor(v(code)/1+0.25) - 2*floor(v(code)/2+0.125)) - (floor(v(code)/2+0.125) - 2*floor(v(code)/4+0.0625)))
Bd1 d1 0 V = {vdd}*abs((floor(v(code)/2+0.125) - 2*floor(v(code)/4+0.0625)) - (floor(v(code)/4+0.0625) - 2*floor(v(code)/8+0.03125)))
Bd2 d2 0 V = {vdd}*abs((floor(v(code)/4+0.0625) - 2*floor(v(code)/8+0.03125)) - (floor(v(code)/8+0.03125) - 2*floor(v(code)/16+0.015625)))
Bd3 d3 0 V = {vdd}*abs((floor(v(code)/8+0.03125) - 2*floor(v(code)/16+0.015625)) - (floor(v(code)/16+0.015625) - 2*floor(v(code)/32+0.0078125)))
Bd4 d4 0 V = {vdd}*abs((floor(v(code)/16+0.015625) - 2*floor(v(code)/32+0.0078125)) - (floor(v(code)/32+0.0078125) - 2*floor(v(code)/64+0.00390625)))
Bd5 d5 0 V = {vdd}*abs((floor(v(code)/32+0.0078125) - 2*floor(v(code)/64+0.00390625)) - (floor(v(code)/64+0.00390625) - 2*floor(v(code)/128+0.00195312)))
Bd6 d6 0 V = {vdd}*abs((floor(v(code)/64+0.00390625) - 2*floor(v(code)/128+0.00195312)) - (floor(v(code)/128+0.00195312) - 2*floor(v(code)/256+0.000976562)))
Bd7 d7 0 V = {vdd}*abs((floor(v(code)/128+0.00195312) - 2*floor(v(code)/256+0.000976562)) - (floor(v(code)/256+0.000976562) - 2*floor(v(code)/512+0.000488281)))
* walk state wk: 0 all-off, i+1 cell i alone, 13 all-on
Bt0 t0 0 V = (abs(v(wk)-1) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt1 t1 0 V = (abs(v(wk)-2) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt2 t2 0 V = (abs(v(wk)-3) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt3 t3 0 V = (abs(v(wk)-4) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt4 t4 0 V = (abs(v(wk)-5) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt5 t5 0 V = (abs(v(wk)-6) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt6 t6 0 V = (abs(v(wk)-7) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt7 t7 0 V = (abs(v(wk)-8) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt8 t8 0 V = (abs(v(wk)-9) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt9 t9 0 V = (abs(v(wk)-10) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt10 t10 0 V = (abs(v(wk)-11) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
Bt11 t11 0 V = (abs(v(wk)-12) < 0.5 || v(wk) > 12.5) ? {vdd} : 0
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 ioutp ioutn nagsteer_core
Rlp vdd ioutp 50                   $ output load: 50 ohm || 2 pF to VDD on each side (open at DC)
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p
.control
shell rm -f linearity.txt
set appendwrite
set wr_singlescale
dc vcode 0 255 1
wrdata linearity.txt v(ioutn) v(ioutp)
alter vcode dc = 0
dc vwk 0 13 1
wrdata linearity.txt v(ioutn) v(ioutp)
.endc
.end
