* Nagsteer analog core
.include nagsteer_bias.spice
.include nagsteer_array.spice
.include nagsteer_latch.spice
.include nagsteer_clkgen.spice
.include nagsteer_swcore.spice
.subckt nagsteer_core VDD VSS IREF CLK PD TEST_EN D0 D1 D2 D3 D4 D5 D6 D7
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 IOUTP IOUTN
xbias VDD VSS IREF PD VBN VBC PDS WAKEB nagsteer_bias
xarray VSS VBN VBC C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 nagsteer_array
xclk VDD VSS CLK PD CK nagsteer_clkgen
xl0 VDD VSS CK D0 Q0 QB0 nagsteer_latch
xl1 VDD VSS CK D1 Q1 QB1 nagsteer_latch
xl2 VDD VSS CK D2 Q2 QB2 nagsteer_latch
xl3 VDD VSS CK D3 Q3 QB3 nagsteer_latch
xl4 VDD VSS CK D4 Q4 QB4 nagsteer_latch
xl5 VDD VSS CK D5 Q5 QB5 nagsteer_latch
xl6 VDD VSS CK D6 Q6 QB6 nagsteer_latch
xl7 VDD VSS CK D7 Q7 QB7 nagsteer_latch
xsw VDD VSS PDS WAKEB TEST_EN Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 Q4 QB4 Q5 QB5 Q6 QB6 Q7 QB7
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 IOUTP IOUTN nagsteer_swcore
.ends nagsteer_core
