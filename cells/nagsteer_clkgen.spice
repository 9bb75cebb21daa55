* Nagsteer clock buffer

.subckt nagsteer_clkgen VDD VSS CLK PD CK
* ---- PD inverter (minimum size: static, leakage counts in power-down) ----
XMPN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum: only holds PDB, leakage budget
XMPP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum: only holds PDB, leakage budget

* ---- gating NAND: N0 = NAND(CLK, PDB), high in power-down ----
XMGN1 N0 CLK GNX VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ CLK at top of the stack (switching input next to output); 2-stack of 1.5 ~ pfet strength
XMGN2 GNX PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ PDB enable, on in operation; off in PD cuts the only path that could pull N0 low
XMGP1 N0 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ CLK pull-up, N0 rise drives the 1st inverter
XMGP2 N0 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds N0 high in PD only (static), minimum

* ---- inverter 1: N0 -> N1 ----
XM1N N1 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ taper ~3 from the NAND
XM1P N1 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 nf=1 $ ~2.2x nfet for equal edges

* ---- inverter 2: N1 -> N2 ----
XM2N N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ taper ~3
XM2P N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ ~2.2x nfet

* ---- inverter 3 (CK driver): N2 -> CK, low in power-down ----
XM3N CK N2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ drives 8 latch CK inputs (~9 fF each) and ~20 fF of wire with sharp edges (taper ~3)
XM3P CK N2 VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 nf=1 $ ~2.2x nfet for equal edges
.ends nagsteer_clkgen
