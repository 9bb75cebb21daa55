* Nagsteer bias
.subckt nagsteer_bias VDD VSS IREF PD VBN VBC PDS WAKEB
* Every leg runs at the unit density of the array: 20 uA per CS W=5 L=3 with a cascode W=4.8
* L=0.3, per nfet switch W=20 L=0.15; 10 uA per pfet W=20 L=0.25 (with a cascode W=20 L=0.25 but
* on VBC) and a switch W=5 L=0.15. Identical legs are one device with m (the layout draws m legs).
* ---- master diode (always on), wide-swing: CS gate tied to the cascode drain (IREF)
XMMC IREF VBC XM VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18 nf=1 $ master cascode = array cascode, sets CS Vds = array X
XMM XM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ master CS = array unit CS, no source switch like the array (ref and boost legs both carry one: errors cancel)
* ---- keep-alive reference leg, 0.5x (10 uA), always on: keeps PG alive in PD
XMKRC PG VBC XKR VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1 $ 0.5x cascode (half width, same density)
XMKR XKR IREF SKR VSS sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ 0.5x CS mirrored from master, 10 uA keeps PD current low
XMKRW SKR VDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ always-on switch, same density as boost switches
* ---- boost reference legs, 4 x 1x (20 uA each), on when awake
XMBRC PG VBC XBR VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18 nf=1 m=4 $ 4 legs in parallel (m=4, same density); 1x cascode, same as array
XMBR XBR IREF SBR VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=4 $ 4 legs in parallel (m=4, same density); 1x CS mirrored from master
XMBRW SBR PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 m=4 $ 4 legs in parallel (m=4, same density); boost-off switch at the source (strong near VSS)
* ---- PMOS mirror, cascoded (review C8: the plain mirror's diode ran at another Vsd than its
* outputs, full scale -6.8 % at ss_cold). Mirror W=20 L=0.25 + cascode W=20 L=0.25 a 10 uA: W/L
* = 80 for a low Vsg (PG at VDD - 1.08 V, ss_cold), so the reference-leg cascodes stay saturated.
* Every mirror drain sits at PC + Vsg(cascode), the same on the diode and the outputs.
* ---- cascode gate PC = VDD - Vsg of a weak diode (0.33 V ss_cold .. 0.87 V ff_hot): the mirror's
* Vsd tracks the pfet corners. The VBC sections take no cascode (VBC only sets X, and the triode
* bottoms are sized with their real current): with one, every DC point of the linearity sweep
* fell back to gmin stepping
XMPCD PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ weak diode at 5 uA
XMPCS PC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nf=1 $ 0.25x of the master (5 uA), always on: PC recovers within the wake-up
XMPCX VDD PC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ ~1.7 pF to VDD: holds PC while the boost cascodes switch
* ---- PMOS diodes on PG: 0.5x always on, 4x awake
XMPK PKD PG SPK VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ 0.5x mirror diode device
XMPKC PG PC PKD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ 0.5x cascode, drain on PG (wide-swing)
XMPKW SPK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ always-on twin of the pfet source switch
XMPB PBD PG SPB VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 m=8 $ 8 halves (m=8, same density); mirror diode device, awake
XMPBC PG PC PBD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 m=8 $ cascode
XMPBW SPB PDI VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=8 $ boost-off switch at the source (strong near VDD)
* ---- VBN boost: 24 PMOS outputs into 24 cascoded diode legs on VBN
XMPN PND PG SPN VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 m=48 $ 48 halves (m=48, same density); PMOS output
XMPNC VBN PC PND VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 m=48 $ cascode, saturated up to VBN = PC + |Vtp|
XMPNW SPN PDI VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=48 $ boost-off switch, same density as the diode's
XMDNC VBN VBC XDN VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18 nf=1 m=24 $ 24 legs in parallel (m=24, same density); 1x cascode = array cascode (Vds of CS matches the array)
XMDN XDN VBN SDN VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=24 $ 24 legs in parallel (m=24, same density); 1x boost diode = array CS density; gm ~0.12 mS each
XMDNW SDN PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 m=24 $ 24 legs in parallel (m=24, same density); boost-off switch; ~0.6 mV at 20 uA
* ---- VBC keep-alive section 0.25x (5 uA), always on: holds VBC in power-down
XMPCK VBC PG SPCK VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 0.25x PMOS output, no cascode (as the boost sections); at 0.5x pd_current was 60.2 uA at ff_hot
XMPCKW SPCK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ always-on twin of the pfet switch
XMCKT VBC VBC XCK VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ 0.25x cascode replica diode: VBC = X + Vgs(cascode)
XMCKB XCK VBC SCK VSS sky130_fd_pr__nfet_01v8 w=1 l=6.08 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 0.25x triode bottom (W=1 L=6.08, a quarter of W=1 L=1.52)
XMCKW SCK VDD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ always-on switch, same density
* ---- VBC boost: 12 x 1x sections
XMPC VBC PG SPC VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 m=24 $ 24 halves (m=24, same density); PMOS output, no cascode
XMPCW SPC PDI VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=24 $ boost-off switch
XMCT VBC VBC XC VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18 nf=1 m=12 $ 12 legs in parallel (m=12, same density); cascode replica diode (array cascode density)
XMCB XC VBC SC VSS sky130_fd_pr__nfet_01v8 w=1 l=1.52 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=12 $ 12 legs in parallel (m=12, same density); triode bottom: its L sets X, so that source and cascode both sit >= 101 mV above vdsat (review C9; margin bench)
XMCW SC PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 m=12 $ 12 legs in parallel (m=12, same density); boost-off switch
* ---- PD tie: VBN to master (IREF) in power-down
XMTN VBN PDI IREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ PD tie nfet; only holds DC (weak at ss_cold, leakage there is tiny)
XMTP VBN PDB IREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ PD tie pfet, helps at ff
* ---- start-up: the loop IREF -> PG -> VBC -> cascodes has a second, dead state (VBC = 0: every
* cascode off, IREF pulled up to its source's compliance, no current into PG). A source follower
* from IREF lifts VBC out of it. Awake VBC sits 0.29-0.39 V above VBN, the level of IREF (ss_cold ..
* ff_hot; op of the fullscale deck at code 255), so Vgs < -0.29 V and it is off.
XMSU VDD IREF VBC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ W=0.5: at the 0.42 bin edge Newton stalled in subthreshold (every DC point fell back to gmin); off by 0.29 V or more when awake
* ---- logic: PDB = not PD, PDI = PD buffered
XMI1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives ~30 nfet switch gates (~0.6 pF)
XMI1P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ drives ~30 nfet switch gates
XMI2N PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives pfet switch gates (~0.5 pF)
XMI2P PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ drives pfet switch gates
* ---- PDS: delayed fall. N1 falls slowly after PDB rises (starved pull-down + MOS cap)
XMD1N N1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ starved pull-down: PDS starts to fall ~3.5 ns after PD (tt)
XMD1P N1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast pull-up: PDS rise is not delayed
XMD1C VSS N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ MOS cap ~0.14 pF on N1 (delay element)
XMD2N N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ restoring inverter
XMD2P N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ restoring inverter
* PDS = NAND(PDB, N2): high at once when PD rises; when the delayed N2 rises it falls as a ramp,
* pulled down by eight unit sources (~160 uA): the switch gates rise as it passes their
* threshold, and with WAKEB low the tails recharge from both outputs over ~0.9 ns (tt). Once the
* ramp is done N3 cuts the sources off and N4 holds PDS down hard: a kick on PDS through the
* sources' gates would otherwise reach VBN.
XMS1N PDS PDB NS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ series pull-down switch
XMS2N NS N2 NS3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ series pull-down switch
XMS4N NS3 N3 NS2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ series switch: open once the wake pulse has begun
XMS3N NS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=8 $ 8 unit sources on VBN: the ramp tracks IREF at every corner
XMS1P PDS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ prompt rise of PDS into ~0.5 pF
XMS2P PDS N2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ parallel pull-up
XMS5N PDS N4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds PDS at VSS in service
* ---- WAKEB: low at once when PDS rises, high a wake pulse after PDS has fallen. While it is low the
* switch core holds both switches of every pair on, so the tails recharge from both outputs alike.
XMW0N X PDS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ low threshold: X rises once PDS is nearly down
XMW0P X PDS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak pull-up, low threshold
XMW1N N3 X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ starved pull-down: sets the wake pulse, WAKEB starts up ~3 ns after X (tt)
XMW1P N3 X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast pull-up: WAKEB falls at once
XMW1C VSS N3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ MOS cap on N3
XMW2N N4 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ restoring inverter
XMW2P N4 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ restoring inverter
XMW3N WN N4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ buffer
XMW3P WN N4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ buffer
XMW5N WAKEB WN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives 24 test-select gates and the WAKEB line
XMW5P WAKEB WN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak: WAKEB ramps over ~13 ns (tt), so the off-going switches let go one after another (W=4 L=0.15: 60 mV excursion)
.ends nagsteer_bias

