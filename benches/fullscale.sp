nagsteer fullscale: full-scale current against 255 x the delivered IREF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.include host.spice
.param vdd=1.8

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhost host 0 {vdd}

* pins: IREF through a meter, CLK high, PD and TEST_EN low, D from one data source
xiref irefh host vss host_iref
Vmeter irefh iref 0
xclk host clk vss host_clock
Vlo lo 0 0
xpd lo pd host vss host_logic
xten lo ten host vss host_logic
Vdata data 0 0
xd0 data d0 host vss host_logic
xd1 data d1 host vss host_logic
xd2 data d2 host vss host_logic
xd3 data d3 host vss host_logic
xd4 data d4 host vss host_logic
xd5 data d5 host vss host_logic
xd6 data d6 host vss host_logic
xd7 data d7 host vss host_logic
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 0 0 0 0 0 0 ioutp ioutn nagsteer_core

* output loads
Rlp vdd ioutp 50
Clp vdd ioutp 2p
Rln vdd ioutn 50
Cln vdd ioutn 2p

.control
* code 0
op
let vd = v(ioutn) - v(ioutp)
let iref = i(vmeter)
let high = v(host)
set vd0 = $&vd
set iref0 = $&iref
set high = $&high

* code 255
alter vdata dc = $high
op
let vd = v(ioutn) - v(ioutp)
let iref = i(vmeter)
set vd255 = $&vd
set iref255 = $&iref

* full-scale error against the delivered reference
let fs = ($vd255 - $vd0) / 100
let iref = ($iref0 + $iref255) / 2
let error = 100 * (fs / (255 * iref) - 1)
let fsma = fs * 1e3
let irefua = iref * 1e6
echo "fs_ma = $&fsma"
echo "iref_ua = $&irefua"
echo "fs_error_pct = $&error"
.endc
.end
