* Nagsteer switch core

* driver rail, one slice: A = AOI21(IN & TEB | TSEL), G = NOR2(A, PDS); n slices in parallel
.subckt nagsteer_swcore_slice VDD VSS IN TSEL TEB PDS G n=1
XMAN1 A IN an VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m={n} $ data nfet at the output end of the stack: small, sets the latch load
XMAN2 an TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m={n} $ mode nfet, on in normal mode, matches the data nfet
XMAN3 A TSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m={n} $ test-select nfet, off in normal mode
XMAP1 A IN ap VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m={n} $ data pfet, small: A rises late, so the off-going gate falls late (make before break)
XMAP2 A TEB ap VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m={n} $ mode pfet, off in normal mode
XMAP3 ap TSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m={n} $ test-select pfet, on in normal mode
XMNP1 G A gp VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 m={n} $ gate pull-up at the output end, strong: the on-going gate reaches VDD fast
XMNP2 gp PDS VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 m={n} $ PDS series pfet, on in service
XMNN1 G A VSS VSS sky130_fd_pr__nfet_01v8 w=0.74 l=0.6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 nf=1 m={n} $ gate pull-down, weak and long: the off-going gate falls slowly (break after make)
XMNN2 G PDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m={n} $ power-down clamp, holds the switch gate low
.ends nagsteer_swcore_slice

* compensation dummy, one slice's input stage: the AOI's data stack with the NOR input as its load
* Only the two stacks that carry IN are kept: the off devices of the AOI and the whole NOR would
* leak in power-down (18 uA in 302 dummies at ff_hot) and add nothing to the input charge. Their
* share of the A load is the 15 % added to the two load capacitors, which brings the latch delay
* within 0.2 ps of full replicas at four corners (DCC comparison, 31 dummies and one slice on a latch).
.subckt nagsteer_swcore_dummy VDD VSS IN TEB n=1
XMAN1 A IN an VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m={n} $ slice data nfet
XMAN2 an TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m={n} $ slice mode nfet
XMAP1 A IN ap VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m={n} $ slice data pfet
XMAP3 ap VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m={n} $ slice test-select pfet, on
XMCP VDD A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1 m={n} $ NOR pull-up gate as load, 1.15 x 2.2
XMCN VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.6 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nf=1 m={n} $ NOR pull-down gate as load, 1.15 x 0.74
.ends nagsteer_swcore_dummy

* test select of one cell: TSELP = T & TEST_EN, TSELN = !T & TEST_EN, both high while WAKEB is low
* TN and TD leave T at the same depth, so that a walk step moves both rails at once; each
* OAI21 then rises strong and falls weak, so the on-going switch leads (make before break).
.subckt nagsteer_swcore_tsel VDD VSS T TEB WAKEB TSELP TSELN
XMTIN TN T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ phase splitter: inverter, minimum
XMTIP TN T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ phase splitter: inverter pull-up
XMTGN TD VDD T VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ always-on pass gate, the inverter's delay without its inversion
XMTGP TD VSS T VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ pass gate pfet
* TSELP = OAI21(TN, TEB, WAKEB)
XMSP1 TSELP TN sp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ strong rise into n slices' TSEL gates
XMSP2 sp TEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ on in test mode
XMSP3 TSELP WAKEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ wake pull-up, minimum: TSEL is up long before PDS falls
XMSP4 TSELP TN spn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMSP5 TSELP TEB spn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds TSELP low in service
XMSP6 spn WAKEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long: the falling, off-going side is weak
* TSELN = OAI21(TD, TEB, WAKEB)
XMSN1 TSELN TD sn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ strong rise into n slices' TSEL gates
XMSN2 sn TEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ on in test mode
XMSN3 TSELN WAKEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ wake pull-up, minimum
XMSN4 TSELN TD snn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMSN5 TSELN TEB snn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds TSELN low in service
XMSN6 snn WAKEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long: the falling side is weak
.ends nagsteer_swcore_tsel

* switch cells: one slice a rail for every 4 units, switches of 0.7 um a unit
* The switch width keeps Ck at or above 0.6 V at ss_cold for the cascodes below; minimum L keeps
* Cgd feedthrough low. Cells of 1 and 2 units use the 4-unit slice at a lower current density, so
* every cell is built of identical slices and their delays track at every corner.
.subckt nagsteer_swcore_cell1 VDD VSS Q QB T TEB TEBS WAKEB PDS C IOUTP IOUTN
XT VDD VSS T TEB WAKEB TSELP TSELN nagsteer_swcore_tsel
XRP VDD VSS Q TSELP TEBS PDS GP nagsteer_swcore_slice n=1
XRN VDD VSS QB TSELN TEBS PDS GN nagsteer_swcore_slice n=1
XMSWP IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch to IOUTP
XMSWN IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch to IOUTN
.ends nagsteer_swcore_cell1

.subckt nagsteer_swcore_cell2 VDD VSS Q QB T TEB TEBS WAKEB PDS C IOUTP IOUTN
XT VDD VSS T TEB WAKEB TSELP TSELN nagsteer_swcore_tsel
XRP VDD VSS Q TSELP TEBS PDS GP nagsteer_swcore_slice n=2
XRN VDD VSS QB TSELN TEBS PDS GN nagsteer_swcore_slice n=2
XMSWP IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=2 $ switch to IOUTP, 2 slices
XMSWN IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=2 $ switch to IOUTN, 2 slices
.ends nagsteer_swcore_cell2

.subckt nagsteer_swcore_cell4 VDD VSS Q QB T TEB TEBS WAKEB PDS C IOUTP IOUTN
XT VDD VSS T TEB WAKEB TSELP TSELN nagsteer_swcore_tsel
XRP VDD VSS Q TSELP TEBS PDS GP nagsteer_swcore_slice n=4
XRN VDD VSS QB TSELN TEBS PDS GN nagsteer_swcore_slice n=4
XMSWP IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=4 $ switch to IOUTP, 4 slices
XMSWN IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=4 $ switch to IOUTN, 4 slices
.ends nagsteer_swcore_cell4

.subckt nagsteer_swcore_cell8 VDD VSS Q QB T TEB TEBS WAKEB PDS C IOUTP IOUTN
XT VDD VSS T TEB WAKEB TSELP TSELN nagsteer_swcore_tsel
XRP VDD VSS Q TSELP TEBS PDS GP nagsteer_swcore_slice n=8
XRN VDD VSS QB TSELN TEBS PDS GN nagsteer_swcore_slice n=8
XMSWP IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8 $ switch to IOUTP, 8 slices
XMSWN IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m=8 $ switch to IOUTN, 8 slices
.ends nagsteer_swcore_cell8

.subckt nagsteer_swcore VDD VSS PDS WAKEB TEST_EN Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 Q4 QB4 Q5 QB5 Q6 QB6 Q7 QB7
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 IOUTP IOUTN
* TEB for the test selects and TEBS for the slices, each from TEST_EN and a delayed copy TED.
* TEB = NOR(TEST_EN, TED) falls at once and rises late; TEBS = NAND(TEST_EN, TED) falls late and
* rises at once. On entry the test selects turn the on-going switches on before the data path
* lets the off-going ones go; on exit the data path turns them on before the selects let go.
XMTD1N TEDB TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ starved both ways: ~1 ns delay at tt
XMTD1P TEDB TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ starved, about the nfet's strength
XMTD1C VSS TEDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ MOS cap on TEDB
XMTD2N TED TEDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ restoring inverter, minimum
XMTD2P TED TEDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ restoring inverter, minimum
XMTE1N TEB TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ NOR(TEST_EN, TED) into ~0.15 pF of test-select gates
XMTE2N TEB TED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ NOR pull-down
XMTE1P TEB TEST_EN ten VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ NOR series pull-up
XMTE2P ten TED VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ NOR series pull-up
XMTS1N TEBS TEST_EN tsn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ NAND(TEST_EN, TED) into ~0.5 pF of slice and dummy gates
XMTS2N tsn TED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ NAND series pull-down
XMTS1P TEBS TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ prompt rise on exit
XMTS2P TEBS TED VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ NAND pull-up

* cells: C0..C4 bits 0..4, C5 bit 5, C6-C7 bit 6, C8-C11 bit 7
XC0 VDD VSS Q0 QB0 T0 TEB TEBS WAKEB PDS C0 IOUTP IOUTN nagsteer_swcore_cell1
XC1 VDD VSS Q1 QB1 T1 TEB TEBS WAKEB PDS C1 IOUTP IOUTN nagsteer_swcore_cell1
XC2 VDD VSS Q2 QB2 T2 TEB TEBS WAKEB PDS C2 IOUTP IOUTN nagsteer_swcore_cell1
XC3 VDD VSS Q3 QB3 T3 TEB TEBS WAKEB PDS C3 IOUTP IOUTN nagsteer_swcore_cell2
XC4 VDD VSS Q4 QB4 T4 TEB TEBS WAKEB PDS C4 IOUTP IOUTN nagsteer_swcore_cell4
XC5 VDD VSS Q5 QB5 T5 TEB TEBS WAKEB PDS C5 IOUTP IOUTN nagsteer_swcore_cell8
XC6 VDD VSS Q6 QB6 T6 TEB TEBS WAKEB PDS C6 IOUTP IOUTN nagsteer_swcore_cell8
XC7 VDD VSS Q6 QB6 T7 TEB TEBS WAKEB PDS C7 IOUTP IOUTN nagsteer_swcore_cell8
XC8 VDD VSS Q7 QB7 T8 TEB TEBS WAKEB PDS C8 IOUTP IOUTN nagsteer_swcore_cell8
XC9 VDD VSS Q7 QB7 T9 TEB TEBS WAKEB PDS C9 IOUTP IOUTN nagsteer_swcore_cell8
XC10 VDD VSS Q7 QB7 T10 TEB TEBS WAKEB PDS C10 IOUTP IOUTN nagsteer_swcore_cell8
XC11 VDD VSS Q7 QB7 T11 TEB TEBS WAKEB PDS C11 IOUTP IOUTN nagsteer_swcore_cell8

* compensation: each latch output padded to 8 slices (bit 0), 16 (bit 1) or 32 (bits 2..6, as bit 7)
XDQ0 VDD VSS Q0 TEBS nagsteer_swcore_dummy n=7
XDQB0 VDD VSS QB0 TEBS nagsteer_swcore_dummy n=7
XDQ1 VDD VSS Q1 TEBS nagsteer_swcore_dummy n=15
XDQB1 VDD VSS QB1 TEBS nagsteer_swcore_dummy n=15
XDQ2 VDD VSS Q2 TEBS nagsteer_swcore_dummy n=31
XDQB2 VDD VSS QB2 TEBS nagsteer_swcore_dummy n=31
XDQ3 VDD VSS Q3 TEBS nagsteer_swcore_dummy n=30
XDQB3 VDD VSS QB3 TEBS nagsteer_swcore_dummy n=30
XDQ4 VDD VSS Q4 TEBS nagsteer_swcore_dummy n=28
XDQB4 VDD VSS QB4 TEBS nagsteer_swcore_dummy n=28
XDQ5 VDD VSS Q5 TEBS nagsteer_swcore_dummy n=24
XDQB5 VDD VSS QB5 TEBS nagsteer_swcore_dummy n=24
XDQ6 VDD VSS Q6 TEBS nagsteer_swcore_dummy n=16
XDQB6 VDD VSS QB6 TEBS nagsteer_swcore_dummy n=16
.ends nagsteer_swcore
