nagsteer zout: cell output impedance at IOUT through the on switch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.include host.spice
.param vdd=1.8

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* host side, on a supply of its own; CLK held high keeps the latches transparent
Vhost vhost 0 {vdd}
Vlow host_low 0 0
Vclk host_clk 0 {vdd}
xhclk host_clk clk 0 host_clock
xiref iref vhost 0 host_iref

* static pins
xhpd host_low pd vhost 0 host_logic
xhten host_low ten vhost 0 host_logic
xht0 host_low t0 vhost 0 host_logic
xht1 host_low t1 vhost 0 host_logic
xht2 host_low t2 vhost 0 host_logic
xht3 host_low t3 vhost 0 host_logic
xht4 host_low t4 vhost 0 host_logic
xht5 host_low t5 vhost 0 host_logic
xht6 host_low t6 vhost 0 host_logic
xht7 host_low t7 vhost 0 host_logic
xht8 host_low t8 vhost 0 host_logic
xht9 host_low t9 vhost 0 host_logic
xht10 host_low t10 vhost 0 host_logic
xht11 host_low t11 vhost 0 host_logic

* code: bit 0 alone steers C0 (one unit) to IOUTP, bit 5 alone C5 (32 units)
Vd0 host_d0 0 0
Vd5 host_d5 0 0
xhd0 host_d0 d0 vhost 0 host_logic
xhd1 host_low d1 vhost 0 host_logic
xhd2 host_low d2 vhost 0 host_logic
xhd3 host_low d3 vhost 0 host_logic
xhd4 host_low d4 vhost 0 host_logic
xhd5 host_d5 d5 vhost 0 host_logic
xhd6 host_low d6 vhost 0 host_logic
xhd7 host_low d7 vhost 0 host_logic

* macro; the test source holds IOUTP at its mid-scale level (127.5 LSB through 50 ohm),
* IOUTN on its load; no source on any tail
xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 ioutp ioutn nagsteer_core
Vtest ioutp 0 DC {vdd-0.1275} AC 1
Rln vdd ioutn 50
Cln vdd ioutn 2p

* switch probes: copies of the IOUTP switches of C0 and C5 whose terminals follow the real ones,
* so that a probe's drain current is that switch's own, small-signal included. Probe the switch
* core's flat extracted names (xc0_gp): signoff renames schematic paths only for a drawn cell
* placed in the deck itself, not for one inside nagsteer_core.
Eu_d pu_d 0 ioutp 0 1
Eu_g pu_g 0 xdut.xsw.xc0_gp 0 1
Eu_s pu_s 0 xdut.c0 0 1
xpu pu_d pu_g pu_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Ec_d pc_d 0 ioutp 0 1
Ec_g pc_g 0 xdut.xsw.xc5_gp 0 1
Ec_s pc_s 0 xdut.c5 0 1
xpc pc_d pc_g pc_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8

.control
* Take the admittance at 10 Hz, 19 MHz and 57 MHz (ac lin 6 up to 95 MHz steps by 19 MHz).
* An ac plot cannot see the vectors of an earlier one, so values pass in set variables.
op
let supply = v(vdd)
set supply = "$&supply"
let two_pi_f = 2 * 3.141592653589793 * 19e6
set omega = "$&two_pi_f"
let vout = v(ioutp)
echo "z0_vout_v = $&vout"

* measure all cells on IOUTN
ac lin 6 10 95meg
let y = -i(vtest)
let g = real(y[0])
let b = imag(y[1])
set off_g = "$&g"
set off_b = "$&b"

* measure C0 alone on IOUTP
alter vd0 dc = $supply
op
let tail = v(xdut.c0)
echo "z0_tail_v = $&tail"
ac lin 6 10 95meg
let y = -i(vtest)
let yp = -i(eu_d)
let g = real(yp[0])
let b = imag(yp[1])
let z_dc = 1 / abs(yp[0]) / 1e6
let z_19m = 1 / abs(yp[1]) / 1e6
let r = 1 / g / 1e6
let c = b / $omega * 1e15
let y_fit = g + j(b * 3)
let fit_error = abs(1 / yp[3] - 1 / y_fit) / abs(1 / yp[3]) * 100
let g_step = real(y[0]) - $off_g
let b_step = imag(y[1]) - $off_b
let z_step_19m = 1 / sqrt(g_step^2 + b_step^2) / 1e6
let c_step = b_step / $omega * 1e15
echo "z0_dc_mohm = $&z_dc"
echo "z0_19mhz_mohm = $&z_19m"
echo "z0_r_mohm = $&r"
echo "z0_c_ff = $&c"
echo "z0_fit_error_57mhz_pct = $&fit_error"
echo "z0_step_19mhz_mohm = $&z_step_19m"
echo "z0_step_c_ff = $&c_step"

* measure C5 alone on IOUTP
alter vd0 dc = 0
alter vd5 dc = $supply
ac lin 6 10 95meg
let y = -i(vtest)
let yp = -i(ec_d)
let g = real(yp[0])
let b = imag(yp[1])
let z_dc = 1 / abs(yp[0]) / 1e3
let z_19m = 1 / abs(yp[1]) / 1e3
let r = 1 / g / 1e3
let c = b / $omega * 1e15
let g_step = real(y[0]) - $off_g
let b_step = imag(y[1]) - $off_b
let z_step_19m = 1 / sqrt(g_step^2 + b_step^2) / 1e3
let c_step = b_step / $omega * 1e15
echo "z32_dc_kohm = $&z_dc"
echo "z32_19mhz_kohm = $&z_19m"
echo "z32_r_kohm = $&r"
echo "z32_c_ff = $&c"
echo "z32_step_19mhz_kohm = $&z_step_19m"
echo "z32_step_c_ff = $&c_step"
.endc
.end
