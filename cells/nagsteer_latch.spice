* Nagsteer retiming latch

.subckt nagsteer_latch VDD VSS CK D Q QB
* ---- D inverter (D -> DB) ----
XMDN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ small: loads the host's D net lightly; its delay only moves setup
XMDP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x nfet for ~equal rise/fall of DB

* ---- input NAND: SB = NAND(D, CK) ----
XMSN1 SB CK SNX VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ CK at top of 2-stack (late input); 2-stack of 1.5 pulls SB low ~ as fast as the pfet raises it
XMSN2 SNX D VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ matched to the CK nfet of the stack
XMSP1 SB CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ restores SB high when CK falls (hold); sets CK input cap, kept small
XMSP2 SB D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as CK pfet

* ---- input NAND: RB = NAND(DB, CK), identical to the SB gate ----
XMRN1 RB CK RNX VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ mirror of XMSN1
XMRN2 RNX DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ mirror of XMSN2
XMRP1 RB CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ mirror of XMSP1
XMRP2 RB DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ mirror of XMSP2

* ---- cross-coupled NAND: QI = NAND(SB, QBI) ----
XMQN1 QI SB QNX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2-stack; QI falls on the feedback, after QBI has risen
XMQN2 QNX QBI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ feedback input at the bottom; 2 um so that QBI follows QI within ~40 ps at ss_cold
XMQP1 QI SB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ set path: raises QI as soon as SB falls, into the larger output buffer
XMQP2 QI QBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ keeper side only, small to unload QBI

* ---- cross-coupled NAND: QBI = NAND(RB, QI), identical ----
XMBN1 QBI RB BNX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ mirror of XMQN1
XMBN2 BNX QI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ mirror of XMQN2
XMBP1 QBI RB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ mirror of XMQP1
XMBP2 QBI QI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ mirror of XMQP2

* ---- output buffer Q (QI -> QX -> Q) ----
XMA1N QX QI VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ weak against its pfet: Q rises late, which holds the rising output ~40 ps ahead of the falling one
XMA1P QX QI VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ 1st stage, fanout ~4 into the output stage
XMA2N Q QX VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 $ output pull-down: extracted load of 131 fF, load-dependent delay ~35 ps at ss_cold
XMA2P Q QX VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ output pull-up, ~2.7x nfet: load-dependent delay ~44 ps at ss_cold, under 55

* ---- output buffer QB (QBI -> QBX -> QB), identical ----
XMB1N QBX QBI VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ mirror of XMA1N
XMB1P QBX QBI VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ mirror of XMA1P
XMB2N QB QBX VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 $ mirror of XMA2N
XMB2P QB QBX VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ mirror of XMA2P
.ends nagsteer_latch
