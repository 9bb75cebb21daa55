* nagsteer_swcore: NMOS current-switch core of the Nagsteer 8-bit current-steering DAC.
* 12 switch cells C0..C11 (C0=1, C1=2, C2=4, C3=8, C4=16, C5..C11=32 units of 20 uA); each is a
* differential nfet pair from its tail Ck to IOUTP/IOUTN with a dual-rail driver per rail:
*   gP = NOR2( AOI21(Q , TEB, TSELP), PDS ) = (TEST_EN ? Tk  : Q ) & !PDS
*   gN = NOR2( AOI21(QB, TEB, TSELN), PDS ) = (TEST_EN ? !Tk : QB) & !PDS
* TSELP = Tk&TEST_EN and TSELN = !Tk&TEST_EN come from static per-cell gates, so in normal mode
* both rails see TSEL=0 and are electrically identical (same depth, devices and loads).
* Make-before-break: the switch gate rises through a strong NOR2 p-stack after a fast AOI fall,
* and falls through a weak long-L nfet after a slow (min p-stack) AOI rise, so the on-going gate
* is at VDD before the off-going gate drops below Ck+Vt: the tail always has a path.
* Scaling by slices: one slice = one driver rail (AOI21+NOR2) plus one switch of W=2.8
* (0.7 um per unit, 4 units). C5..C11 have 8 slices per rail, C4 4, C3 2, C0..C2 1 (the minimum;
* C0 and C1 run the 4-unit switch at 1/4 and 1/2 current density). Slices are identical instances,
* so every cell has the same fanout per stage and the same delay at every corner (no width-bin
* or perimeter effects between cell sizes).
* DCC: each latch output (Q and QB alike) sees its cells' slice inputs plus dummy slices (a replica
* of the slice input stage with its own following-stage load: AOI21 + NOR2 + switch-gate replica),
* padded to 8 slices (Q0/QB0, 1/4), 16 (Q1/QB1, 1/2) and 32 (Q2..Q7: the load of Q7, four 8-slice
* cells). Checked with benches/cin.sp (Cin = -Im(I)/(2 pi f v) at 100 MHz).
* Sizes in um (kit .option scale=1u); ad=as=w*0.29, pd=ps=2*(w+0.29).

.subckt nagsteer_swcore_slice VDD VSS IN TSEL TEB PDS G
* one driver rail slice: A = AOI21 = !(IN&TEB | TSEL);  G = NOR2(A, PDS)
XMAN1 A IN an VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ mux data nfet at the output end of the stack (stack node sits low): minimum, sets the Q-port load
XMAN2 an TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ mode nfet, on in normal mode; matches the data nfet
XMAN3 A TSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ test-select nfet, off in normal mode on both rails
XMAP1 A IN ap VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ mux data pfet, minimum: slow A rise = late fall of the off-going switch gate (make before break)
XMAP2 A TEB ap VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ mode pfet, off in normal mode
XMAP3 ap TSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ test-select pfet, on in normal mode on both rails (TSEL=0)
XMNP1 G A gp VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ switch-gate pull-up at the output end: strong, the on-going gate reaches VDD fast
XMNP2 gp PDS VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ PDS series pfet, same width, on in service
XMNN1 G A VSS VSS sky130_fd_pr__nfet_01v8 w=0.74 l=0.6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 nf=1 $ switch-gate pull-down: weak, long L, the off-going gate falls slowly (break after make)
XMNN2 G PDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ power-down clamp: holds the switch gate low when PDS=1
.ends nagsteer_swcore_slice

.subckt nagsteer_swcore_dcc VDD VSS IN TEB PDS
* DCC dummy slice: replica of a slice input stage with its in-service load
XS VDD VSS IN VSS TEB PDS GD nagsteer_swcore_slice $ same slice, TSEL=0 as in normal mode
XMGL VSS GD VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ replica of the slice's switch-gate load
.ends nagsteer_swcore_dcc

.subckt nagsteer_swcore_cell1 VDD VSS Q QB T TEB PDS C IOUTP IOUTN
* switch cell with 1 slice(s) per rail (4 units of switch)
XMTI1 TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static test-bit inverter, minimum
XMTI2 TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static test-bit inverter, minimum
XMSP1 TSELP TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ TSELP = NOR(TB,TEB) = T&TE, static, minimum
XMSP2 TSELP TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds TSELP=0 in normal mode, minimum
XMSP3 TSELP TB sp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSP4 sp TEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSN1 TSELN T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ TSELN = NOR(T,TEB) = !T&TE, static, minimum
XMSN2 TSELN TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds TSELN=0 in normal mode, minimum
XMSN3 TSELN T sn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSN4 sn TEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XRP0 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 1/1
XRN0 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 1/1, identical
XMSWP0 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN0 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
.ends nagsteer_swcore_cell1

.subckt nagsteer_swcore_cell2 VDD VSS Q QB T TEB PDS C IOUTP IOUTN
* switch cell with 2 slice(s) per rail (8 units of switch)
XMTI1 TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static test-bit inverter, minimum
XMTI2 TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static test-bit inverter, minimum
XMSP1 TSELP TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ TSELP = NOR(TB,TEB) = T&TE, static, minimum
XMSP2 TSELP TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds TSELP=0 in normal mode, minimum
XMSP3 TSELP TB sp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSP4 sp TEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSN1 TSELN T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ TSELN = NOR(T,TEB) = !T&TE, static, minimum
XMSN2 TSELN TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds TSELN=0 in normal mode, minimum
XMSN3 TSELN T sn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSN4 sn TEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XRP0 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 1/2
XRN0 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 1/2, identical
XRP1 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 2/2
XRN1 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 2/2, identical
XMSWP0 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN0 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP1 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN1 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
.ends nagsteer_swcore_cell2

.subckt nagsteer_swcore_cell4 VDD VSS Q QB T TEB PDS C IOUTP IOUTN
* switch cell with 4 slice(s) per rail (16 units of switch)
XMTI1 TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static test-bit inverter, minimum
XMTI2 TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static test-bit inverter, minimum
XMSP1 TSELP TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ TSELP = NOR(TB,TEB) = T&TE, static, minimum
XMSP2 TSELP TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds TSELP=0 in normal mode, minimum
XMSP3 TSELP TB sp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSP4 sp TEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSN1 TSELN T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ TSELN = NOR(T,TEB) = !T&TE, static, minimum
XMSN2 TSELN TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds TSELN=0 in normal mode, minimum
XMSN3 TSELN T sn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSN4 sn TEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XRP0 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 1/4
XRN0 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 1/4, identical
XRP1 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 2/4
XRN1 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 2/4, identical
XRP2 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 3/4
XRN2 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 3/4, identical
XRP3 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 4/4
XRN3 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 4/4, identical
XMSWP0 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN0 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP1 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN1 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP2 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN2 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP3 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN3 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
.ends nagsteer_swcore_cell4

.subckt nagsteer_swcore_cell8 VDD VSS Q QB T TEB PDS C IOUTP IOUTN
* switch cell with 8 slice(s) per rail (32 units of switch)
XMTI1 TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static test-bit inverter, minimum
XMTI2 TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static test-bit inverter, minimum
XMSP1 TSELP TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ TSELP = NOR(TB,TEB) = T&TE, static, minimum
XMSP2 TSELP TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds TSELP=0 in normal mode, minimum
XMSP3 TSELP TB sp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSP4 sp TEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSN1 TSELN T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ TSELN = NOR(T,TEB) = !T&TE, static, minimum
XMSN2 TSELN TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds TSELN=0 in normal mode, minimum
XMSN3 TSELN T sn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XMSN4 sn TEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static NOR pull-up, minimum
XRP0 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 1/8
XRN0 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 1/8, identical
XRP1 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 2/8
XRN1 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 2/8, identical
XRP2 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 3/8
XRN2 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 3/8, identical
XRP3 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 4/8
XRN3 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 4/8, identical
XRP4 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 5/8
XRN4 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 5/8, identical
XRP5 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 6/8
XRN5 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 6/8, identical
XRP6 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 7/8
XRN6 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 7/8, identical
XRP7 VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice 8/8
XRN7 VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice 8/8, identical
XMSWP0 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN0 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP1 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN1 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP2 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN2 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP3 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN3 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP4 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN4 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP5 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN5 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP6 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN6 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
XMSWP7 IOUTP GP C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTP: 0.7 um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough
XMSWN7 IOUTN GN C VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ switch slice to IOUTN, identical
.ends nagsteer_swcore_cell8

.subckt nagsteer_swcore VDD VSS PDS TEST_EN Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 Q4 QB4 Q5 QB5 Q6 QB6 Q7 QB7 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 IOUTP IOUTN
XMTEI1 TEB TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ TEST_EN inverter, static; drives TEB of all slices
XMTEI2 TEB TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ TEST_EN inverter pull-up, 2x nfet
XC0 VDD VSS Q0 QB0 T0 TEB PDS C0 IOUTP IOUTN nagsteer_swcore_cell1 $ C0: bit 0, 1 units, 1 slice(s)
XC1 VDD VSS Q1 QB1 T1 TEB PDS C1 IOUTP IOUTN nagsteer_swcore_cell1 $ C1: bit 1, 2 units, 1 slice(s)
XC2 VDD VSS Q2 QB2 T2 TEB PDS C2 IOUTP IOUTN nagsteer_swcore_cell1 $ C2: bit 2, 4 units, 1 slice(s)
XC3 VDD VSS Q3 QB3 T3 TEB PDS C3 IOUTP IOUTN nagsteer_swcore_cell2 $ C3: bit 3, 8 units, 2 slice(s)
XC4 VDD VSS Q4 QB4 T4 TEB PDS C4 IOUTP IOUTN nagsteer_swcore_cell4 $ C4: bit 4, 16 units, 4 slice(s)
XC5 VDD VSS Q5 QB5 T5 TEB PDS C5 IOUTP IOUTN nagsteer_swcore_cell8 $ C5: bit 5, 32 units, 8 slice(s)
XC6 VDD VSS Q6 QB6 T6 TEB PDS C6 IOUTP IOUTN nagsteer_swcore_cell8 $ C6: bit 6, 32 units, 8 slice(s)
XC7 VDD VSS Q6 QB6 T7 TEB PDS C7 IOUTP IOUTN nagsteer_swcore_cell8 $ C7: bit 6, 32 units, 8 slice(s)
XC8 VDD VSS Q7 QB7 T8 TEB PDS C8 IOUTP IOUTN nagsteer_swcore_cell8 $ C8: bit 7, 32 units, 8 slice(s)
XC9 VDD VSS Q7 QB7 T9 TEB PDS C9 IOUTP IOUTN nagsteer_swcore_cell8 $ C9: bit 7, 32 units, 8 slice(s)
XC10 VDD VSS Q7 QB7 T10 TEB PDS C10 IOUTP IOUTN nagsteer_swcore_cell8 $ C10: bit 7, 32 units, 8 slice(s)
XC11 VDD VSS Q7 QB7 T11 TEB PDS C11 IOUTP IOUTN nagsteer_swcore_cell8 $ C11: bit 7, 32 units, 8 slice(s)
XDQ0_0 VDD VSS Q0 TEB PDS nagsteer_swcore_dcc $ DCC 1/7: Q0 has 1 slices, padded to 8
XDQ0_1 VDD VSS Q0 TEB PDS nagsteer_swcore_dcc $ DCC 2/7: Q0 has 1 slices, padded to 8
XDQ0_2 VDD VSS Q0 TEB PDS nagsteer_swcore_dcc $ DCC 3/7: Q0 has 1 slices, padded to 8
XDQ0_3 VDD VSS Q0 TEB PDS nagsteer_swcore_dcc $ DCC 4/7: Q0 has 1 slices, padded to 8
XDQ0_4 VDD VSS Q0 TEB PDS nagsteer_swcore_dcc $ DCC 5/7: Q0 has 1 slices, padded to 8
XDQ0_5 VDD VSS Q0 TEB PDS nagsteer_swcore_dcc $ DCC 6/7: Q0 has 1 slices, padded to 8
XDQ0_6 VDD VSS Q0 TEB PDS nagsteer_swcore_dcc $ DCC 7/7: Q0 has 1 slices, padded to 8
XDQB0_0 VDD VSS QB0 TEB PDS nagsteer_swcore_dcc $ DCC 1/7: QB0 has 1 slices, padded to 8
XDQB0_1 VDD VSS QB0 TEB PDS nagsteer_swcore_dcc $ DCC 2/7: QB0 has 1 slices, padded to 8
XDQB0_2 VDD VSS QB0 TEB PDS nagsteer_swcore_dcc $ DCC 3/7: QB0 has 1 slices, padded to 8
XDQB0_3 VDD VSS QB0 TEB PDS nagsteer_swcore_dcc $ DCC 4/7: QB0 has 1 slices, padded to 8
XDQB0_4 VDD VSS QB0 TEB PDS nagsteer_swcore_dcc $ DCC 5/7: QB0 has 1 slices, padded to 8
XDQB0_5 VDD VSS QB0 TEB PDS nagsteer_swcore_dcc $ DCC 6/7: QB0 has 1 slices, padded to 8
XDQB0_6 VDD VSS QB0 TEB PDS nagsteer_swcore_dcc $ DCC 7/7: QB0 has 1 slices, padded to 8
XDQ1_0 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 1/15: Q1 has 1 slices, padded to 16
XDQ1_1 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 2/15: Q1 has 1 slices, padded to 16
XDQ1_2 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 3/15: Q1 has 1 slices, padded to 16
XDQ1_3 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 4/15: Q1 has 1 slices, padded to 16
XDQ1_4 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 5/15: Q1 has 1 slices, padded to 16
XDQ1_5 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 6/15: Q1 has 1 slices, padded to 16
XDQ1_6 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 7/15: Q1 has 1 slices, padded to 16
XDQ1_7 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 8/15: Q1 has 1 slices, padded to 16
XDQ1_8 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 9/15: Q1 has 1 slices, padded to 16
XDQ1_9 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 10/15: Q1 has 1 slices, padded to 16
XDQ1_10 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 11/15: Q1 has 1 slices, padded to 16
XDQ1_11 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 12/15: Q1 has 1 slices, padded to 16
XDQ1_12 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 13/15: Q1 has 1 slices, padded to 16
XDQ1_13 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 14/15: Q1 has 1 slices, padded to 16
XDQ1_14 VDD VSS Q1 TEB PDS nagsteer_swcore_dcc $ DCC 15/15: Q1 has 1 slices, padded to 16
XDQB1_0 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 1/15: QB1 has 1 slices, padded to 16
XDQB1_1 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 2/15: QB1 has 1 slices, padded to 16
XDQB1_2 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 3/15: QB1 has 1 slices, padded to 16
XDQB1_3 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 4/15: QB1 has 1 slices, padded to 16
XDQB1_4 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 5/15: QB1 has 1 slices, padded to 16
XDQB1_5 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 6/15: QB1 has 1 slices, padded to 16
XDQB1_6 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 7/15: QB1 has 1 slices, padded to 16
XDQB1_7 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 8/15: QB1 has 1 slices, padded to 16
XDQB1_8 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 9/15: QB1 has 1 slices, padded to 16
XDQB1_9 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 10/15: QB1 has 1 slices, padded to 16
XDQB1_10 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 11/15: QB1 has 1 slices, padded to 16
XDQB1_11 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 12/15: QB1 has 1 slices, padded to 16
XDQB1_12 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 13/15: QB1 has 1 slices, padded to 16
XDQB1_13 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 14/15: QB1 has 1 slices, padded to 16
XDQB1_14 VDD VSS QB1 TEB PDS nagsteer_swcore_dcc $ DCC 15/15: QB1 has 1 slices, padded to 16
XDQ2_0 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 1/31: Q2 has 1 slices, padded to 32
XDQ2_1 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 2/31: Q2 has 1 slices, padded to 32
XDQ2_2 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 3/31: Q2 has 1 slices, padded to 32
XDQ2_3 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 4/31: Q2 has 1 slices, padded to 32
XDQ2_4 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 5/31: Q2 has 1 slices, padded to 32
XDQ2_5 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 6/31: Q2 has 1 slices, padded to 32
XDQ2_6 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 7/31: Q2 has 1 slices, padded to 32
XDQ2_7 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 8/31: Q2 has 1 slices, padded to 32
XDQ2_8 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 9/31: Q2 has 1 slices, padded to 32
XDQ2_9 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 10/31: Q2 has 1 slices, padded to 32
XDQ2_10 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 11/31: Q2 has 1 slices, padded to 32
XDQ2_11 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 12/31: Q2 has 1 slices, padded to 32
XDQ2_12 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 13/31: Q2 has 1 slices, padded to 32
XDQ2_13 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 14/31: Q2 has 1 slices, padded to 32
XDQ2_14 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 15/31: Q2 has 1 slices, padded to 32
XDQ2_15 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 16/31: Q2 has 1 slices, padded to 32
XDQ2_16 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 17/31: Q2 has 1 slices, padded to 32
XDQ2_17 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 18/31: Q2 has 1 slices, padded to 32
XDQ2_18 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 19/31: Q2 has 1 slices, padded to 32
XDQ2_19 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 20/31: Q2 has 1 slices, padded to 32
XDQ2_20 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 21/31: Q2 has 1 slices, padded to 32
XDQ2_21 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 22/31: Q2 has 1 slices, padded to 32
XDQ2_22 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 23/31: Q2 has 1 slices, padded to 32
XDQ2_23 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 24/31: Q2 has 1 slices, padded to 32
XDQ2_24 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 25/31: Q2 has 1 slices, padded to 32
XDQ2_25 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 26/31: Q2 has 1 slices, padded to 32
XDQ2_26 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 27/31: Q2 has 1 slices, padded to 32
XDQ2_27 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 28/31: Q2 has 1 slices, padded to 32
XDQ2_28 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 29/31: Q2 has 1 slices, padded to 32
XDQ2_29 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 30/31: Q2 has 1 slices, padded to 32
XDQ2_30 VDD VSS Q2 TEB PDS nagsteer_swcore_dcc $ DCC 31/31: Q2 has 1 slices, padded to 32
XDQB2_0 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 1/31: QB2 has 1 slices, padded to 32
XDQB2_1 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 2/31: QB2 has 1 slices, padded to 32
XDQB2_2 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 3/31: QB2 has 1 slices, padded to 32
XDQB2_3 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 4/31: QB2 has 1 slices, padded to 32
XDQB2_4 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 5/31: QB2 has 1 slices, padded to 32
XDQB2_5 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 6/31: QB2 has 1 slices, padded to 32
XDQB2_6 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 7/31: QB2 has 1 slices, padded to 32
XDQB2_7 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 8/31: QB2 has 1 slices, padded to 32
XDQB2_8 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 9/31: QB2 has 1 slices, padded to 32
XDQB2_9 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 10/31: QB2 has 1 slices, padded to 32
XDQB2_10 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 11/31: QB2 has 1 slices, padded to 32
XDQB2_11 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 12/31: QB2 has 1 slices, padded to 32
XDQB2_12 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 13/31: QB2 has 1 slices, padded to 32
XDQB2_13 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 14/31: QB2 has 1 slices, padded to 32
XDQB2_14 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 15/31: QB2 has 1 slices, padded to 32
XDQB2_15 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 16/31: QB2 has 1 slices, padded to 32
XDQB2_16 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 17/31: QB2 has 1 slices, padded to 32
XDQB2_17 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 18/31: QB2 has 1 slices, padded to 32
XDQB2_18 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 19/31: QB2 has 1 slices, padded to 32
XDQB2_19 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 20/31: QB2 has 1 slices, padded to 32
XDQB2_20 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 21/31: QB2 has 1 slices, padded to 32
XDQB2_21 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 22/31: QB2 has 1 slices, padded to 32
XDQB2_22 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 23/31: QB2 has 1 slices, padded to 32
XDQB2_23 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 24/31: QB2 has 1 slices, padded to 32
XDQB2_24 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 25/31: QB2 has 1 slices, padded to 32
XDQB2_25 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 26/31: QB2 has 1 slices, padded to 32
XDQB2_26 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 27/31: QB2 has 1 slices, padded to 32
XDQB2_27 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 28/31: QB2 has 1 slices, padded to 32
XDQB2_28 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 29/31: QB2 has 1 slices, padded to 32
XDQB2_29 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 30/31: QB2 has 1 slices, padded to 32
XDQB2_30 VDD VSS QB2 TEB PDS nagsteer_swcore_dcc $ DCC 31/31: QB2 has 1 slices, padded to 32
XDQ3_0 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 1/30: Q3 has 2 slices, padded to 32
XDQ3_1 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 2/30: Q3 has 2 slices, padded to 32
XDQ3_2 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 3/30: Q3 has 2 slices, padded to 32
XDQ3_3 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 4/30: Q3 has 2 slices, padded to 32
XDQ3_4 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 5/30: Q3 has 2 slices, padded to 32
XDQ3_5 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 6/30: Q3 has 2 slices, padded to 32
XDQ3_6 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 7/30: Q3 has 2 slices, padded to 32
XDQ3_7 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 8/30: Q3 has 2 slices, padded to 32
XDQ3_8 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 9/30: Q3 has 2 slices, padded to 32
XDQ3_9 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 10/30: Q3 has 2 slices, padded to 32
XDQ3_10 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 11/30: Q3 has 2 slices, padded to 32
XDQ3_11 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 12/30: Q3 has 2 slices, padded to 32
XDQ3_12 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 13/30: Q3 has 2 slices, padded to 32
XDQ3_13 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 14/30: Q3 has 2 slices, padded to 32
XDQ3_14 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 15/30: Q3 has 2 slices, padded to 32
XDQ3_15 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 16/30: Q3 has 2 slices, padded to 32
XDQ3_16 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 17/30: Q3 has 2 slices, padded to 32
XDQ3_17 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 18/30: Q3 has 2 slices, padded to 32
XDQ3_18 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 19/30: Q3 has 2 slices, padded to 32
XDQ3_19 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 20/30: Q3 has 2 slices, padded to 32
XDQ3_20 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 21/30: Q3 has 2 slices, padded to 32
XDQ3_21 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 22/30: Q3 has 2 slices, padded to 32
XDQ3_22 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 23/30: Q3 has 2 slices, padded to 32
XDQ3_23 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 24/30: Q3 has 2 slices, padded to 32
XDQ3_24 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 25/30: Q3 has 2 slices, padded to 32
XDQ3_25 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 26/30: Q3 has 2 slices, padded to 32
XDQ3_26 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 27/30: Q3 has 2 slices, padded to 32
XDQ3_27 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 28/30: Q3 has 2 slices, padded to 32
XDQ3_28 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 29/30: Q3 has 2 slices, padded to 32
XDQ3_29 VDD VSS Q3 TEB PDS nagsteer_swcore_dcc $ DCC 30/30: Q3 has 2 slices, padded to 32
XDQB3_0 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 1/30: QB3 has 2 slices, padded to 32
XDQB3_1 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 2/30: QB3 has 2 slices, padded to 32
XDQB3_2 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 3/30: QB3 has 2 slices, padded to 32
XDQB3_3 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 4/30: QB3 has 2 slices, padded to 32
XDQB3_4 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 5/30: QB3 has 2 slices, padded to 32
XDQB3_5 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 6/30: QB3 has 2 slices, padded to 32
XDQB3_6 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 7/30: QB3 has 2 slices, padded to 32
XDQB3_7 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 8/30: QB3 has 2 slices, padded to 32
XDQB3_8 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 9/30: QB3 has 2 slices, padded to 32
XDQB3_9 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 10/30: QB3 has 2 slices, padded to 32
XDQB3_10 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 11/30: QB3 has 2 slices, padded to 32
XDQB3_11 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 12/30: QB3 has 2 slices, padded to 32
XDQB3_12 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 13/30: QB3 has 2 slices, padded to 32
XDQB3_13 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 14/30: QB3 has 2 slices, padded to 32
XDQB3_14 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 15/30: QB3 has 2 slices, padded to 32
XDQB3_15 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 16/30: QB3 has 2 slices, padded to 32
XDQB3_16 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 17/30: QB3 has 2 slices, padded to 32
XDQB3_17 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 18/30: QB3 has 2 slices, padded to 32
XDQB3_18 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 19/30: QB3 has 2 slices, padded to 32
XDQB3_19 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 20/30: QB3 has 2 slices, padded to 32
XDQB3_20 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 21/30: QB3 has 2 slices, padded to 32
XDQB3_21 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 22/30: QB3 has 2 slices, padded to 32
XDQB3_22 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 23/30: QB3 has 2 slices, padded to 32
XDQB3_23 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 24/30: QB3 has 2 slices, padded to 32
XDQB3_24 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 25/30: QB3 has 2 slices, padded to 32
XDQB3_25 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 26/30: QB3 has 2 slices, padded to 32
XDQB3_26 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 27/30: QB3 has 2 slices, padded to 32
XDQB3_27 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 28/30: QB3 has 2 slices, padded to 32
XDQB3_28 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 29/30: QB3 has 2 slices, padded to 32
XDQB3_29 VDD VSS QB3 TEB PDS nagsteer_swcore_dcc $ DCC 30/30: QB3 has 2 slices, padded to 32
XDQ4_0 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 1/28: Q4 has 4 slices, padded to 32
XDQ4_1 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 2/28: Q4 has 4 slices, padded to 32
XDQ4_2 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 3/28: Q4 has 4 slices, padded to 32
XDQ4_3 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 4/28: Q4 has 4 slices, padded to 32
XDQ4_4 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 5/28: Q4 has 4 slices, padded to 32
XDQ4_5 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 6/28: Q4 has 4 slices, padded to 32
XDQ4_6 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 7/28: Q4 has 4 slices, padded to 32
XDQ4_7 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 8/28: Q4 has 4 slices, padded to 32
XDQ4_8 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 9/28: Q4 has 4 slices, padded to 32
XDQ4_9 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 10/28: Q4 has 4 slices, padded to 32
XDQ4_10 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 11/28: Q4 has 4 slices, padded to 32
XDQ4_11 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 12/28: Q4 has 4 slices, padded to 32
XDQ4_12 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 13/28: Q4 has 4 slices, padded to 32
XDQ4_13 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 14/28: Q4 has 4 slices, padded to 32
XDQ4_14 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 15/28: Q4 has 4 slices, padded to 32
XDQ4_15 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 16/28: Q4 has 4 slices, padded to 32
XDQ4_16 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 17/28: Q4 has 4 slices, padded to 32
XDQ4_17 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 18/28: Q4 has 4 slices, padded to 32
XDQ4_18 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 19/28: Q4 has 4 slices, padded to 32
XDQ4_19 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 20/28: Q4 has 4 slices, padded to 32
XDQ4_20 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 21/28: Q4 has 4 slices, padded to 32
XDQ4_21 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 22/28: Q4 has 4 slices, padded to 32
XDQ4_22 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 23/28: Q4 has 4 slices, padded to 32
XDQ4_23 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 24/28: Q4 has 4 slices, padded to 32
XDQ4_24 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 25/28: Q4 has 4 slices, padded to 32
XDQ4_25 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 26/28: Q4 has 4 slices, padded to 32
XDQ4_26 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 27/28: Q4 has 4 slices, padded to 32
XDQ4_27 VDD VSS Q4 TEB PDS nagsteer_swcore_dcc $ DCC 28/28: Q4 has 4 slices, padded to 32
XDQB4_0 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 1/28: QB4 has 4 slices, padded to 32
XDQB4_1 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 2/28: QB4 has 4 slices, padded to 32
XDQB4_2 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 3/28: QB4 has 4 slices, padded to 32
XDQB4_3 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 4/28: QB4 has 4 slices, padded to 32
XDQB4_4 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 5/28: QB4 has 4 slices, padded to 32
XDQB4_5 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 6/28: QB4 has 4 slices, padded to 32
XDQB4_6 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 7/28: QB4 has 4 slices, padded to 32
XDQB4_7 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 8/28: QB4 has 4 slices, padded to 32
XDQB4_8 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 9/28: QB4 has 4 slices, padded to 32
XDQB4_9 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 10/28: QB4 has 4 slices, padded to 32
XDQB4_10 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 11/28: QB4 has 4 slices, padded to 32
XDQB4_11 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 12/28: QB4 has 4 slices, padded to 32
XDQB4_12 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 13/28: QB4 has 4 slices, padded to 32
XDQB4_13 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 14/28: QB4 has 4 slices, padded to 32
XDQB4_14 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 15/28: QB4 has 4 slices, padded to 32
XDQB4_15 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 16/28: QB4 has 4 slices, padded to 32
XDQB4_16 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 17/28: QB4 has 4 slices, padded to 32
XDQB4_17 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 18/28: QB4 has 4 slices, padded to 32
XDQB4_18 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 19/28: QB4 has 4 slices, padded to 32
XDQB4_19 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 20/28: QB4 has 4 slices, padded to 32
XDQB4_20 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 21/28: QB4 has 4 slices, padded to 32
XDQB4_21 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 22/28: QB4 has 4 slices, padded to 32
XDQB4_22 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 23/28: QB4 has 4 slices, padded to 32
XDQB4_23 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 24/28: QB4 has 4 slices, padded to 32
XDQB4_24 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 25/28: QB4 has 4 slices, padded to 32
XDQB4_25 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 26/28: QB4 has 4 slices, padded to 32
XDQB4_26 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 27/28: QB4 has 4 slices, padded to 32
XDQB4_27 VDD VSS QB4 TEB PDS nagsteer_swcore_dcc $ DCC 28/28: QB4 has 4 slices, padded to 32
XDQ5_0 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 1/24: Q5 has 8 slices, padded to 32
XDQ5_1 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 2/24: Q5 has 8 slices, padded to 32
XDQ5_2 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 3/24: Q5 has 8 slices, padded to 32
XDQ5_3 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 4/24: Q5 has 8 slices, padded to 32
XDQ5_4 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 5/24: Q5 has 8 slices, padded to 32
XDQ5_5 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 6/24: Q5 has 8 slices, padded to 32
XDQ5_6 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 7/24: Q5 has 8 slices, padded to 32
XDQ5_7 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 8/24: Q5 has 8 slices, padded to 32
XDQ5_8 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 9/24: Q5 has 8 slices, padded to 32
XDQ5_9 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 10/24: Q5 has 8 slices, padded to 32
XDQ5_10 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 11/24: Q5 has 8 slices, padded to 32
XDQ5_11 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 12/24: Q5 has 8 slices, padded to 32
XDQ5_12 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 13/24: Q5 has 8 slices, padded to 32
XDQ5_13 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 14/24: Q5 has 8 slices, padded to 32
XDQ5_14 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 15/24: Q5 has 8 slices, padded to 32
XDQ5_15 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 16/24: Q5 has 8 slices, padded to 32
XDQ5_16 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 17/24: Q5 has 8 slices, padded to 32
XDQ5_17 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 18/24: Q5 has 8 slices, padded to 32
XDQ5_18 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 19/24: Q5 has 8 slices, padded to 32
XDQ5_19 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 20/24: Q5 has 8 slices, padded to 32
XDQ5_20 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 21/24: Q5 has 8 slices, padded to 32
XDQ5_21 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 22/24: Q5 has 8 slices, padded to 32
XDQ5_22 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 23/24: Q5 has 8 slices, padded to 32
XDQ5_23 VDD VSS Q5 TEB PDS nagsteer_swcore_dcc $ DCC 24/24: Q5 has 8 slices, padded to 32
XDQB5_0 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 1/24: QB5 has 8 slices, padded to 32
XDQB5_1 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 2/24: QB5 has 8 slices, padded to 32
XDQB5_2 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 3/24: QB5 has 8 slices, padded to 32
XDQB5_3 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 4/24: QB5 has 8 slices, padded to 32
XDQB5_4 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 5/24: QB5 has 8 slices, padded to 32
XDQB5_5 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 6/24: QB5 has 8 slices, padded to 32
XDQB5_6 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 7/24: QB5 has 8 slices, padded to 32
XDQB5_7 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 8/24: QB5 has 8 slices, padded to 32
XDQB5_8 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 9/24: QB5 has 8 slices, padded to 32
XDQB5_9 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 10/24: QB5 has 8 slices, padded to 32
XDQB5_10 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 11/24: QB5 has 8 slices, padded to 32
XDQB5_11 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 12/24: QB5 has 8 slices, padded to 32
XDQB5_12 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 13/24: QB5 has 8 slices, padded to 32
XDQB5_13 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 14/24: QB5 has 8 slices, padded to 32
XDQB5_14 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 15/24: QB5 has 8 slices, padded to 32
XDQB5_15 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 16/24: QB5 has 8 slices, padded to 32
XDQB5_16 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 17/24: QB5 has 8 slices, padded to 32
XDQB5_17 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 18/24: QB5 has 8 slices, padded to 32
XDQB5_18 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 19/24: QB5 has 8 slices, padded to 32
XDQB5_19 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 20/24: QB5 has 8 slices, padded to 32
XDQB5_20 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 21/24: QB5 has 8 slices, padded to 32
XDQB5_21 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 22/24: QB5 has 8 slices, padded to 32
XDQB5_22 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 23/24: QB5 has 8 slices, padded to 32
XDQB5_23 VDD VSS QB5 TEB PDS nagsteer_swcore_dcc $ DCC 24/24: QB5 has 8 slices, padded to 32
XDQ6_0 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 1/16: Q6 has 16 slices, padded to 32
XDQ6_1 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 2/16: Q6 has 16 slices, padded to 32
XDQ6_2 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 3/16: Q6 has 16 slices, padded to 32
XDQ6_3 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 4/16: Q6 has 16 slices, padded to 32
XDQ6_4 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 5/16: Q6 has 16 slices, padded to 32
XDQ6_5 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 6/16: Q6 has 16 slices, padded to 32
XDQ6_6 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 7/16: Q6 has 16 slices, padded to 32
XDQ6_7 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 8/16: Q6 has 16 slices, padded to 32
XDQ6_8 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 9/16: Q6 has 16 slices, padded to 32
XDQ6_9 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 10/16: Q6 has 16 slices, padded to 32
XDQ6_10 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 11/16: Q6 has 16 slices, padded to 32
XDQ6_11 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 12/16: Q6 has 16 slices, padded to 32
XDQ6_12 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 13/16: Q6 has 16 slices, padded to 32
XDQ6_13 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 14/16: Q6 has 16 slices, padded to 32
XDQ6_14 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 15/16: Q6 has 16 slices, padded to 32
XDQ6_15 VDD VSS Q6 TEB PDS nagsteer_swcore_dcc $ DCC 16/16: Q6 has 16 slices, padded to 32
XDQB6_0 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 1/16: QB6 has 16 slices, padded to 32
XDQB6_1 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 2/16: QB6 has 16 slices, padded to 32
XDQB6_2 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 3/16: QB6 has 16 slices, padded to 32
XDQB6_3 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 4/16: QB6 has 16 slices, padded to 32
XDQB6_4 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 5/16: QB6 has 16 slices, padded to 32
XDQB6_5 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 6/16: QB6 has 16 slices, padded to 32
XDQB6_6 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 7/16: QB6 has 16 slices, padded to 32
XDQB6_7 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 8/16: QB6 has 16 slices, padded to 32
XDQB6_8 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 9/16: QB6 has 16 slices, padded to 32
XDQB6_9 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 10/16: QB6 has 16 slices, padded to 32
XDQB6_10 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 11/16: QB6 has 16 slices, padded to 32
XDQB6_11 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 12/16: QB6 has 16 slices, padded to 32
XDQB6_12 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 13/16: QB6 has 16 slices, padded to 32
XDQB6_13 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 14/16: QB6 has 16 slices, padded to 32
XDQB6_14 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 15/16: QB6 has 16 slices, padded to 32
XDQB6_15 VDD VSS QB6 TEB PDS nagsteer_swcore_dcc $ DCC 16/16: QB6 has 16 slices, padded to 32
.ends nagsteer_swcore
