nagsteer margin: vds - vdsat of the unit source, its cascode and the on switch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nagsteer_core.spice
.include host.spice
.param vdd=1.8

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhost host 0 {vdd}

* pins: IREF from the host, CLK high, PD and TEST_EN low, D from one data source
xiref iref host vss host_iref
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

* switch probes: one slice per cell and rail, terminals copied from the real nets
Edp0 dp0 0 ioutp 0 1
Egp0 gp0 0 xdut.xsw.xc0_gp 0 1
Esp0 sp0 0 xdut.c0 0 1
Xsp0 dp0 gp0 sp0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp1 dp1 0 ioutp 0 1
Egp1 gp1 0 xdut.xsw.xc1_gp 0 1
Esp1 sp1 0 xdut.c1 0 1
Xsp1 dp1 gp1 sp1 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp2 dp2 0 ioutp 0 1
Egp2 gp2 0 xdut.xsw.xc2_gp 0 1
Esp2 sp2 0 xdut.c2 0 1
Xsp2 dp2 gp2 sp2 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp3 dp3 0 ioutp 0 1
Egp3 gp3 0 xdut.xsw.xc3_gp 0 1
Esp3 sp3 0 xdut.c3 0 1
Xsp3 dp3 gp3 sp3 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp4 dp4 0 ioutp 0 1
Egp4 gp4 0 xdut.xsw.xc4_gp 0 1
Esp4 sp4 0 xdut.c4 0 1
Xsp4 dp4 gp4 sp4 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp5 dp5 0 ioutp 0 1
Egp5 gp5 0 xdut.xsw.xc5_gp 0 1
Esp5 sp5 0 xdut.c5 0 1
Xsp5 dp5 gp5 sp5 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp6 dp6 0 ioutp 0 1
Egp6 gp6 0 xdut.xsw.xc6_gp 0 1
Esp6 sp6 0 xdut.c6 0 1
Xsp6 dp6 gp6 sp6 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp7 dp7 0 ioutp 0 1
Egp7 gp7 0 xdut.xsw.xc7_gp 0 1
Esp7 sp7 0 xdut.c7 0 1
Xsp7 dp7 gp7 sp7 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp8 dp8 0 ioutp 0 1
Egp8 gp8 0 xdut.xsw.xc8_gp 0 1
Esp8 sp8 0 xdut.c8 0 1
Xsp8 dp8 gp8 sp8 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp9 dp9 0 ioutp 0 1
Egp9 gp9 0 xdut.xsw.xc9_gp 0 1
Esp9 sp9 0 xdut.c9 0 1
Xsp9 dp9 gp9 sp9 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp10 dp10 0 ioutp 0 1
Egp10 gp10 0 xdut.xsw.xc10_gp 0 1
Esp10 sp10 0 xdut.c10 0 1
Xsp10 dp10 gp10 sp10 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edp11 dp11 0 ioutp 0 1
Egp11 gp11 0 xdut.xsw.xc11_gp 0 1
Esp11 sp11 0 xdut.c11 0 1
Xsp11 dp11 gp11 sp11 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn0 dn0 0 ioutn 0 1
Egn0 gn0 0 xdut.xsw.xc0_gn 0 1
Esn0 sn0 0 xdut.c0 0 1
Xsn0 dn0 gn0 sn0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn1 dn1 0 ioutn 0 1
Egn1 gn1 0 xdut.xsw.xc1_gn 0 1
Esn1 sn1 0 xdut.c1 0 1
Xsn1 dn1 gn1 sn1 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn2 dn2 0 ioutn 0 1
Egn2 gn2 0 xdut.xsw.xc2_gn 0 1
Esn2 sn2 0 xdut.c2 0 1
Xsn2 dn2 gn2 sn2 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn3 dn3 0 ioutn 0 1
Egn3 gn3 0 xdut.xsw.xc3_gn 0 1
Esn3 sn3 0 xdut.c3 0 1
Xsn3 dn3 gn3 sn3 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn4 dn4 0 ioutn 0 1
Egn4 gn4 0 xdut.xsw.xc4_gn 0 1
Esn4 sn4 0 xdut.c4 0 1
Xsn4 dn4 gn4 sn4 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn5 dn5 0 ioutn 0 1
Egn5 gn5 0 xdut.xsw.xc5_gn 0 1
Esn5 sn5 0 xdut.c5 0 1
Xsn5 dn5 gn5 sn5 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn6 dn6 0 ioutn 0 1
Egn6 gn6 0 xdut.xsw.xc6_gn 0 1
Esn6 sn6 0 xdut.c6 0 1
Xsn6 dn6 gn6 sn6 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn7 dn7 0 ioutn 0 1
Egn7 gn7 0 xdut.xsw.xc7_gn 0 1
Esn7 sn7 0 xdut.c7 0 1
Xsn7 dn7 gn7 sn7 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn8 dn8 0 ioutn 0 1
Egn8 gn8 0 xdut.xsw.xc8_gn 0 1
Esn8 sn8 0 xdut.c8 0 1
Xsn8 dn8 gn8 sn8 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn9 dn9 0 ioutn 0 1
Egn9 gn9 0 xdut.xsw.xc9_gn 0 1
Esn9 sn9 0 xdut.c9 0 1
Xsn9 dn9 gn9 sn9 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn10 dn10 0 ioutn 0 1
Egn10 gn10 0 xdut.xsw.xc10_gn 0 1
Esn10 sn10 0 xdut.c10 0 1
Xsn10 dn10 gn10 sn10 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
Edn11 dn11 0 ioutn 0 1
Egn11 gn11 0 xdut.xsw.xc11_gn 0 1
Esn11 sn11 0 xdut.c11 0 1
Xsn11 dn11 gn11 sn11 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1

.control
set least = 1e3
foreach code 0 255
  if $code = 255
    alter vdata dc = $high
  end
  op
  let high = v(host)
  set high = $&high

  * unit sources and cascodes: one unit of each cell, C0 to C11
  let source = 1e3
  let cascode = 1e3
  let source = min(source, @m.xdut.xarray.xmcs7_8.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs7_8.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs7_7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs7_7.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs3_3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs3_3.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs1_5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs1_5.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs0_2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs0_2.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs0_3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs0_3.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs0_4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs0_4.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs0_5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs0_5.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs0_6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs0_6.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs0_7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs0_7.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs0_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs0_0.msky130_fd_pr__nfet_01v8[vdsat])
  let source = min(source, @m.xdut.xarray.xmcs0_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcs0_1.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc7_8.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc7_8.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc7_7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc7_7.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc3_3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc3_3.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc1_5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc1_5.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc0_2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc0_2.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc0_3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc0_3.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc0_4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc0_4.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc0_5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc0_5.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc0_6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc0_6.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc0_7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc0_7.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc0_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc0_0.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = min(cascode, @m.xdut.xarray.xmcc0_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xmcc0_1.msky130_fd_pr__nfet_01v8[vdsat])

  * switches of either rail, through the probes
  let switchp = 1e3
  let switchn = 1e3
  let switchp = min(switchp, @m.xsp0.msky130_fd_pr__nfet_01v8[vds] - @m.xsp0.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp1.msky130_fd_pr__nfet_01v8[vds] - @m.xsp1.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp2.msky130_fd_pr__nfet_01v8[vds] - @m.xsp2.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp3.msky130_fd_pr__nfet_01v8[vds] - @m.xsp3.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp4.msky130_fd_pr__nfet_01v8[vds] - @m.xsp4.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp5.msky130_fd_pr__nfet_01v8[vds] - @m.xsp5.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp6.msky130_fd_pr__nfet_01v8[vds] - @m.xsp6.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp7.msky130_fd_pr__nfet_01v8[vds] - @m.xsp7.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp8.msky130_fd_pr__nfet_01v8[vds] - @m.xsp8.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp9.msky130_fd_pr__nfet_01v8[vds] - @m.xsp9.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp10.msky130_fd_pr__nfet_01v8[vds] - @m.xsp10.msky130_fd_pr__nfet_01v8[vdsat])
  let switchp = min(switchp, @m.xsp11.msky130_fd_pr__nfet_01v8[vds] - @m.xsp11.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn0.msky130_fd_pr__nfet_01v8[vds] - @m.xsn0.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn1.msky130_fd_pr__nfet_01v8[vds] - @m.xsn1.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn2.msky130_fd_pr__nfet_01v8[vds] - @m.xsn2.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn3.msky130_fd_pr__nfet_01v8[vds] - @m.xsn3.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn4.msky130_fd_pr__nfet_01v8[vds] - @m.xsn4.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn5.msky130_fd_pr__nfet_01v8[vds] - @m.xsn5.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn6.msky130_fd_pr__nfet_01v8[vds] - @m.xsn6.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn7.msky130_fd_pr__nfet_01v8[vds] - @m.xsn7.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn8.msky130_fd_pr__nfet_01v8[vds] - @m.xsn8.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn9.msky130_fd_pr__nfet_01v8[vds] - @m.xsn9.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn10.msky130_fd_pr__nfet_01v8[vds] - @m.xsn10.msky130_fd_pr__nfet_01v8[vdsat])
  let switchn = min(switchn, @m.xsn11.msky130_fd_pr__nfet_01v8[vds] - @m.xsn11.msky130_fd_pr__nfet_01v8[vdsat])

  * print the on rail's, and keep the least
  let switch = switchn
  if $code = 255
    let switch = switchp
  end
  let source = source * 1e3
  let cascode = cascode * 1e3
  let switch = switch * 1e3
  if $code = 0
    echo "source_margin_0_mv = $&source"
    echo "cascode_margin_0_mv = $&cascode"
    echo "switch_margin_0_mv = $&switch"
  else
    echo "source_margin_255_mv = $&source"
    echo "cascode_margin_255_mv = $&cascode"
    echo "switch_margin_255_mv = $&switch"
  end
  foreach x $&source $&cascode $&switch
    if $x < $least
      set least = $x
    end
  end
end
echo "margin_min_mv = $least"
.endc
.end
