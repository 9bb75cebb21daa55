* Nagsteer macro
.include nagsteer_core.spice
.subckt nagsteer VDD VSS IREF CLK PD TEST_EN D0 D1 D2 D3 D4 D5 D6 D7 IOUTP IOUTN
xcore VDD VSS IREF CLK PD TEST_EN D0 D1 D2 D3 D4 D5 D6 D7
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 IOUTP IOUTN nagsteer_core
* test sequencer: the flow's routed netlist in the kit's standard cells, clocked by the CLK pin
xseq VDD VSS CLK TEST_EN PD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 nagsteer_seq
.ends nagsteer
