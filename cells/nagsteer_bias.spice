* nagsteer_bias: wide-swing cascode bias for the 255-unit NMOS current array.
* IREF (20 uA sunk into the pin) sets a cascoded master diode (unit density: CS W=5 L=3,
* cascode W=4 L=1). Master-referenced nfet legs feed a PMOS mirror (PG); its outputs feed
* 24 same-density cascoded diode legs on VBN and 12 VBC sections (awake boost, >= 2.5 mS
* on VBN) plus a 0.5x VBC keep-alive section. Boost is cut by source switches (nfet at VSS,
* pfet at VDD, where switches are strong at ss 1.62 V); every always-on leg carries a matched
* always-on switch of the same density so mirror ratios hold. In PD a transmission gate
* ties VBN to the master (IREF). PDS = PD OR (PD delayed ~5 ns), full swing.
* Unit density: 20 uA per (CS W=5 L=3 + cascode W=4 L=1 + nfet switch W=20 L=0.15),
* per (pfet W=20 L=1 + pfet switch W=10 L=0.15), per VBC section (W=4 L=1 over W=1 L=2).
.subckt nagsteer_bias VDD VSS IREF PD VBN VBC PDS
* ---- master diode (always on), wide-swing: CS gate tied to the cascode drain (IREF)
XMMC IREF VBC XM VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ master cascode = array cascode, sets CS Vds = array X
XMM XM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ master CS = array unit CS, no source switch like the array (ref and boost legs both carry one: errors cancel)
* ---- keep-alive reference leg, 0.5x (10 uA), always on: keeps PG alive in PD
XMKRC PG VBC XKR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.5x cascode (half width, same density)
XMKR XKR IREF SKR VSS sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ 0.5x CS mirrored from master, 10 uA keeps PD current low
XMKRW SKR VDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ always-on switch, same density as boost switches
* ---- boost reference legs, 4 x 1x (20 uA each), on when awake
XMBRC0 PG VBC XBR0 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode, same as array
XMBR0 XBR0 IREF SBR0 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x CS mirrored from master
XMBRW0 SBR0 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch at the source (strong near VSS)
XMBRC1 PG VBC XBR1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode, same as array
XMBR1 XBR1 IREF SBR1 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x CS mirrored from master
XMBRW1 SBR1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch at the source (strong near VSS)
XMBRC2 PG VBC XBR2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode, same as array
XMBR2 XBR2 IREF SBR2 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x CS mirrored from master
XMBRW2 SBR2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch at the source (strong near VSS)
XMBRC3 PG VBC XBR3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode, same as array
XMBR3 XBR3 IREF SBR3 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x CS mirrored from master
XMBRW3 SBR3 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch at the source (strong near VSS)
* ---- PMOS mirror diodes on PG (0.5x keep-alive + boost)
XMPK PG PG SPK VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 0.5x PMOS diode; L=1 W/L=10 keeps Vsg ~1.27 V at ss_cold
XMPKW SPK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ always-on twin of the pfet source switch
XMPB0 PG PG SPB0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS diode, awake
XMPBW0 SPB0 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch at the source (strong near VDD)
XMPB1 PG PG SPB1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS diode, awake
XMPBW1 SPB1 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch at the source (strong near VDD)
XMPB2 PG PG SPB2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS diode, awake
XMPBW2 SPB2 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch at the source (strong near VDD)
XMPB3 PG PG SPB3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS diode, awake
XMPBW3 SPB3 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch at the source (strong near VDD)
* ---- VBN boost: 24 PMOS outputs into 24 cascoded diode legs on VBN
XMPN0 VBN PG SPN0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW0 SPN0 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN1 VBN PG SPN1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW1 SPN1 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN2 VBN PG SPN2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW2 SPN2 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN3 VBN PG SPN3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW3 SPN3 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN4 VBN PG SPN4 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW4 SPN4 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN5 VBN PG SPN5 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW5 SPN5 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN6 VBN PG SPN6 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW6 SPN6 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN7 VBN PG SPN7 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW7 SPN7 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN8 VBN PG SPN8 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW8 SPN8 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN9 VBN PG SPN9 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW9 SPN9 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN10 VBN PG SPN10 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW10 SPN10 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN11 VBN PG SPN11 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW11 SPN11 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN12 VBN PG SPN12 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW12 SPN12 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN13 VBN PG SPN13 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW13 SPN13 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN14 VBN PG SPN14 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW14 SPN14 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN15 VBN PG SPN15 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW15 SPN15 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN16 VBN PG SPN16 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW16 SPN16 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN17 VBN PG SPN17 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW17 SPN17 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN18 VBN PG SPN18 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW18 SPN18 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN19 VBN PG SPN19 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW19 SPN19 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN20 VBN PG SPN20 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW20 SPN20 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN21 VBN PG SPN21 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW21 SPN21 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN22 VBN PG SPN22 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW22 SPN22 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMPN23 VBN PG SPN23 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output (20 uA)
XMPNW23 SPN23 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch, same density as the diode's
XMDNC0 VBN VBC XDN0 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN0 XDN0 VBN SDN0 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW0 SDN0 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC1 VBN VBC XDN1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN1 XDN1 VBN SDN1 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW1 SDN1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC2 VBN VBC XDN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN2 XDN2 VBN SDN2 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW2 SDN2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC3 VBN VBC XDN3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN3 XDN3 VBN SDN3 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW3 SDN3 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC4 VBN VBC XDN4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN4 XDN4 VBN SDN4 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW4 SDN4 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC5 VBN VBC XDN5 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN5 XDN5 VBN SDN5 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW5 SDN5 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC6 VBN VBC XDN6 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN6 XDN6 VBN SDN6 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW6 SDN6 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC7 VBN VBC XDN7 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN7 XDN7 VBN SDN7 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW7 SDN7 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC8 VBN VBC XDN8 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN8 XDN8 VBN SDN8 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW8 SDN8 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC9 VBN VBC XDN9 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN9 XDN9 VBN SDN9 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW9 SDN9 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC10 VBN VBC XDN10 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN10 XDN10 VBN SDN10 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW10 SDN10 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC11 VBN VBC XDN11 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN11 XDN11 VBN SDN11 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW11 SDN11 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC12 VBN VBC XDN12 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN12 XDN12 VBN SDN12 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW12 SDN12 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC13 VBN VBC XDN13 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN13 XDN13 VBN SDN13 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW13 SDN13 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC14 VBN VBC XDN14 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN14 XDN14 VBN SDN14 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW14 SDN14 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC15 VBN VBC XDN15 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN15 XDN15 VBN SDN15 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW15 SDN15 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC16 VBN VBC XDN16 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN16 XDN16 VBN SDN16 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW16 SDN16 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC17 VBN VBC XDN17 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN17 XDN17 VBN SDN17 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW17 SDN17 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC18 VBN VBC XDN18 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN18 XDN18 VBN SDN18 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW18 SDN18 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC19 VBN VBC XDN19 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN19 XDN19 VBN SDN19 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW19 SDN19 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC20 VBN VBC XDN20 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN20 XDN20 VBN SDN20 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW20 SDN20 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC21 VBN VBC XDN21 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN21 XDN21 VBN SDN21 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW21 SDN21 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC22 VBN VBC XDN22 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN22 XDN22 VBN SDN22 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW22 SDN22 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
XMDNC23 VBN VBC XDN23 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1x cascode = array cascode (Vds of CS matches the array)
XMDN23 XDN23 VBN SDN23 VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW23 SDN23 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch; ~0.6 mV at 20 uA
* ---- VBC keep-alive section 0.5x (10 uA), always on
XMPCK VBC PG SPCK VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 0.5x PMOS output
XMPCKW SPCK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ always-on twin of the pfet switch
XMCKT VBC VBC XCK VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.5x cascode replica diode: VBC = X + Vgs(cascode)
XMCKB XCK VBC SCK VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 0.5x triode bottom (W=1 L=4 ~ half of W=1 L=2): X ~ Vdsat(CS)+0.1
XMCKW SCK VDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ always-on switch, same density
* ---- VBC boost: 12 x 1x sections
XMPC0 VBC PG SPC0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW0 SPC0 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT0 VBC VBC XC0 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB0 XC0 VBC SC0 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW0 SC0 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC1 VBC PG SPC1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW1 SPC1 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT1 VBC VBC XC1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB1 XC1 VBC SC1 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW1 SC1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC2 VBC PG SPC2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW2 SPC2 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT2 VBC VBC XC2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB2 XC2 VBC SC2 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW2 SC2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC3 VBC PG SPC3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW3 SPC3 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT3 VBC VBC XC3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB3 XC3 VBC SC3 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW3 SC3 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC4 VBC PG SPC4 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW4 SPC4 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT4 VBC VBC XC4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB4 XC4 VBC SC4 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW4 SC4 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC5 VBC PG SPC5 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW5 SPC5 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT5 VBC VBC XC5 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB5 XC5 VBC SC5 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW5 SC5 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC6 VBC PG SPC6 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW6 SPC6 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT6 VBC VBC XC6 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB6 XC6 VBC SC6 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW6 SC6 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC7 VBC PG SPC7 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW7 SPC7 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT7 VBC VBC XC7 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB7 XC7 VBC SC7 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW7 SC7 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC8 VBC PG SPC8 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW8 SPC8 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT8 VBC VBC XC8 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB8 XC8 VBC SC8 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW8 SC8 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC9 VBC PG SPC9 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW9 SPC9 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT9 VBC VBC XC9 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB9 XC9 VBC SC9 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW9 SC9 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC10 VBC PG SPC10 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW10 SPC10 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT10 VBC VBC XC10 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB10 XC10 VBC SC10 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW10 SC10 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
XMPC11 VBC PG SPC11 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 1x PMOS output
XMPCW11 SPC11 PDI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ boost-off switch
XMCT11 VBC VBC XC11 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode replica diode (array cascode density)
XMCB11 XC11 VBC SC11 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ triode bottom: X = 0.39 tt / 0.33 ss_cold / 0.46 ss_hot
XMCW11 SC11 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ boost-off switch
* ---- PD tie: VBN to master (IREF) in power-down
XMTN VBN PDI IREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ PD tie nfet; only holds DC (weak at ss_cold, leakage there is tiny)
XMTP VBN PDB IREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ PD tie pfet, helps at ff
* ---- logic: PDB = not PD, PDI = PD buffered
XMI1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives ~30 nfet switch gates (~0.6 pF)
XMI1P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ drives ~30 nfet switch gates
XMI2N PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives pfet switch gates (~0.5 pF)
XMI2P PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ drives pfet switch gates
* ---- PDS: delayed fall. N1 falls slowly after PDB rises (starved pull-down + MOS cap)
XMD1N N1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ starved pull-down: ~5 ns fall of N1 into the MOS cap
XMD1P N1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast pull-up: PDS rise is not delayed
XMD1C VSS N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ MOS cap ~0.14 pF on N1 (delay element)
XMD2N N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ restoring inverter
XMD2P N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ restoring inverter
* PDS = NAND(PDB, N2): high at once when PD rises, low when the delayed N2 rises
XMS1N PDS PDB NS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ series pull-down, drives ~100 fF
XMS2N NS N2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ series pull-down, drives ~100 fF
XMS1P PDS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ prompt rise of PDS into ~100 fF
XMS2P PDS N2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ parallel pull-up
.ends nagsteer_bias
