* Nagsteer host drivers for the benches

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* logic pin: a host flip-flop's output stage, buf_2 of the kit's library, on the host's own supply
.subckt host_logic A Y VDDH VSS
X1 A VSS VSS VDDH VDDH Y sky130_fd_sc_hd__buf_2
.ends host_logic

* clock pin: 50 ohm source and 1 pF of pad and ESD load
.subckt host_clock A Y VSS
R1 A Y 50
C1 Y VSS 1p
.ends host_clock

* reference current: 20 uA mirrored by a pfet pair from the host supply, so the pin can never rise
* above that supply
.subckt host_iref Y VDDH VSS
I1 D VSS 20u
XM1 D D VDDH VDDH sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM2 Y D VDDH VDDH sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends host_iref
