* nagsteer_latch: retiming D-latch, gated NAND SR latch with buffered dual-rail outputs.
* Transparent while CK is high, holds while CK is low. Eight identical instances, one per bit.
* Q and QB each drive ~40 fF (bit's switch drivers + dummy padding to the latch-7 load).
*
*   SB  = NAND(D,  CK)      set-bar   (CK nfet next to the output: CK is the late input)
*   RB  = NAND(DB, CK)      reset-bar, DB = NOT D
*   QI  = NAND(SB, QBI)     cross-coupled NAND pair
*   QBI = NAND(RB, QI)
*   Q   = BUF(QI), QB = BUF(QBI): two inverters each, identical on both rails
*
* In a NAND SR latch the output that rises leads the one that falls by one NAND delay
* (QI rises on SB, then QBI falls on QI). The output buffers are skewed to shrink that
* offset: buffer output rising = slow (weak 1st-stage nfet, weak 2nd-stage pfet),
* buffer output falling = fast. See docs/notes for the measured Q/QB crossing.
* Sizes in um (kit scale 1u); ad=as=w*0.29, pd=ps=2*(w+0.29).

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
XMQN1 QI SB QNX VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ 2-stack; QI falls on the feedback, after QBI has risen
XMQN2 QNX QBI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ feedback input at the bottom, arrives last but its stack node is pre-discharged
XMQP1 QI SB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ set path: raises QI as soon as SB falls (first output event), so strong
XMQP2 QI QBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ keeper side only, small to unload QBI

* ---- cross-coupled NAND: QBI = NAND(RB, QI), identical ----
XMBN1 QBI RB BNX VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ mirror of XMQN1
XMBN2 BNX QI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ mirror of XMQN2
XMBP1 QBI RB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ mirror of XMQP1
XMBP2 QBI QI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ mirror of XMQP2

* ---- output buffer Q (QI -> QX -> Q) ----
XMA1N QX QI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 1st stage, fanout ~4 into the output stage
XMA1P QX QI VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ 1st stage pfet
XMA2N Q QX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ output pull-down: 40 fF load-dependent delay <= 55 ps at ss_cold
XMA2P Q QX VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 $ output pull-up, ~2.2x nfet for equal edges

* ---- output buffer QB (QBI -> QBX -> QB), identical ----
XMB1N QBX QBI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ mirror of XMA1N
XMB1P QBX QBI VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ mirror of XMA1P
XMB2N QB QBX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ mirror of XMA2N
XMB2P QB QBX VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 $ mirror of XMA2P
.ends nagsteer_latch
