# Nagsteer datasheet (preliminary)

Nagsteer is an 8-bit, 100 MS/s binary-weighted current-steering DAC hard macro for video output
on SKY130 (nfet_01v8 and pfet_01v8 only), with one supply VDD of 1.62 to 1.98 V from -40 to
85 C. Its switch core is drawn and every figure below that involves it comes from the extracted
layout; the bias, unit array, latches and clock buffer are simulated as schematics with junction
areas and estimated wire loads. Each figure names its run. "CI run G" is the sign-off run of the
README, whose every row and corner is in doc/results.md.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog and logic supply |
| IREF | input, current | 20 uA sunk; the pin sits near 0.8 V | reference, one LSB; give it a source of its own whose compliance reaches the pin |
| CLK | input | 0 to VDD, up to 100 MHz | conversion clock; the latches are transparent while CLK is high |
| D[7:0] | input | 0 to VDD | code, straight binary; see the interface rule below |
| PD | input | 0 to VDD | power-down, active high; CLK may keep running |
| TEST_EN | input | 0 to VDD | weight-walk test mode (the sequencer that drives it is not built yet) |
| IOUTP, IOUTN | output, current | from VDD down to VDD - 255 mV at full scale | code k sinks k x IREF from IOUTP and (255 - k) x IREF from IOUTN |

Load each output with 50 ohm to VDD in parallel with 2 pF, as every figure here assumes. At full
scale the output sits 255 mV below VDD.

## Full-scale current

Full scale is 255 x IREF by design, with no trim: 5.1 mA at the nominal 20 uA. Against the
reference current the pin receives it is -0.83 % at tt, -1.65 % at ss_cold, -1.06 % at ss_hot and
+0.15 % at ff_hot (fullscale bench, no mismatch, CI run G). The gain error is common to every
code, so DNL and INL are not affected.

## Interface rules

**D timing.** The retiming latches are transparent while CLK is high. Hold D stable from
t_su = 100 ps before CLK rises until t_h = 300 ps after CLK falls. A D bit that changes while CLK
is high goes straight to its switches, and the bits then move at their own times: a 100 ps spread
at the major carry is a glitch of about 25 pV.s against the 3 pV.s of the headline. Launch D from
the falling edge of the same CLK, with at least t_h of delay from that edge (a flop's
clock-to-output plus wiring), so D settles in the low phase. At 100 MHz with a 50 % duty cycle
this leaves 5 ns - t_su - t_h = 4.6 ns for D to settle.

What the circuit needs (dtiming bench, CI run G; the project rows d_setup and d_hold check it at
every corner against the rule's t_su and t_h):

| corner | setup needed (ps) | hold needed (ps) |
|---|---|---|
| tt, 1.8 V, 25 C | -120 | 125 |
| ss, 1.62 V, -40 C | -160 | 183 |
| ss, 1.62 V, 85 C | -159 | 157 |
| ff, 1.98 V, 85 C | -101 | 96 |

A negative setup means D may arrive after the CLK pin rises: the clock path through the clock
buffer is slower than the D path.

**Output update.** Code k, present at D when CLK rises, reaches the outputs one CLK-to-output
delay later: 0.76 ns at tt, 1.07 ns at ss_cold, 1.03 ns at ss_hot, 0.62 ns at ff_hot (t_lat of the glitch bench, CI run G).

## Power-up and power-down

**Power-up.** The bias starts by itself: a start-up device lifts it out of its zero-current
state, so no PD pulse is needed after the supply comes up. With VDD and the reference ramped
from 0 V in 100 ns, the unit array current holds above 90 % of its final value 198 ns (tt), 453 ns (ss_cold), 260 ns (ss_hot) and 144 ns (ff_hot) from the
start of the ramp (startup bench, CI run G). Allow the wake-up time after that before the first
code counts.

**Power-down.** PD high opens both switches of every cell, so both outputs rise to VDD through
their loads, stops the clock at the clock buffer's first gate and keeps small bias legs alive. The
supply current is then 54.1 uA at ff, 1.98 V, 85 C, including the sequencer's always-clocked cells
(powerdown bench, CI run G).

**Wake-up.** After PD falls, write the code at the next rising CLK edge; the output is within
0.5 LSB of its final value within the wake-up time in the table below. Expect an excursion on
the way: in power-down the unit sources hold their tails at 0 V, and when the switches close the
tails recharge from IOUTP. The differential output then swings up to 505 to 852 mV, two to three and a half times full scale, away from its final
value for a few nanoseconds, at every corner (wakeup bench, CI run G). Blank the output, or ignore it, for the wake-up time.

## Characteristics

| row | limit | measured | run |
|---|---|---|---|
| major-carry glitch, 127 to 128 and back | <= 3 pV.s | 0.59 to 0.87 pV.s over four corners (tt 0.65), extracted core | glitch, CI run G |
| full-scale settling to 0.5 LSB | <= 5 ns | 1.26 to 1.71 ns (tt 1.39) | settle, CI run G |
| DNL, INL | <= 0.5 LSB | DNL 0.21, INL 0.14 LSB, worst of 30 samples at each of four corners (ss_cold) | linearity, CI run G |
| weight walk against the code sweep | <= 0.1 LSB | 2.1e-05 LSB, worst of 30 samples at tt | linearity, CI run G |
| wake-up | <= 100 ns | 33 to 48 ns (tt 38.0) | wakeup, CI run G |
| power, code ramp, tt | <= 24 mW | 10.82 mW | power, CI run G |
| power-down current, ff, 1.98 V, 85 C | <= 60 uA | 54.1 uA | powerdown, CI run G |
| unit cell output impedance at IOUT | >= 20 MOhm at DC, >= 1 MOhm at 19 MHz | 356 to 505 MOhm, 3.42 to 4.14 MOhm | zout, CI run G |
| SFDR, 19 MHz tone | >= 48 dBc | 64.92 dBc at worst of 30 samples at tt, 61.32 dBc at ss_cold (ss_hot and ff_hot not run), model | model, signoff sim |
| model glitch against the extracted core | <= 1 (agreement) | 0.11 to 0.18 over four corners; model 0.51 to 0.81 pV.s, extracted 0.59 to 0.87 pV.s | model_glitch, signoff sim |

## Test mode

Not built yet: the sequencer and the tester procedure come with it (signoff/pending). The switch
core already takes T[11:0] and TEST_EN: with TEST_EN high, cell k goes to IOUTP when Tk is high.

## Real-number model

model/nagsteer_model.sv is a real-number SystemVerilog model of the macro for system simulation
and for records too long for the transistors, such as the SFDR tone. It runs on Icarus
(`iverilog -g2012`). Its ports follow the pins:

| port | type | function |
|---|---|---|
| clk, pd, test_en, d[7:0] | logic, input | as the pins CLK, PD, TEST_EN and D |
| t[11:0] | logic, input | test-mode state of cells 0 to 11, high to IOUTP (the sequencer's output) |
| ioutp, ioutn | real, output | single-ended output voltages in volts, each on 50 ohm and 2 pF to VDD |

The latches are transparent while clk is high and closed while pd is high. Each cell moves its
rise or fall delay after its latch (or its t bit in test mode) changes, and pd opens every
switch at once. Each output follows

    G = 1 / 50 ohm + sum of the on cells' conductance
    C = 2 pF + c_fixed + sum of the on cells' capacitance
    v = VDD - I / G, approached with tau = C / G

where I is the sum of the on cells' currents. A cell that switches also draws its switch pair's
charge through the switches' capacitances, which steps each output by -q / C. The single-ended
bow of the transfer, INL = R_L 2^(2N) / (4 Z0), follows from the cells' conductance.

Give the parameters with `+params=FILE`: lines `vdd`, `r_load`, `c_load` and `c_fixed` with one
number each, and one line a cell:

    cell K current_A rise_ps fall_ps conductance_S capacitance_F qp_rise_C qn_rise_C qp_fall_C qn_fall_C

Without a file the model has ideal weights (20 uA a unit), 650 ps delays, no output conductance
and no switch charge. A garbled or incomplete file stops the simulation. `+events=FILE` writes
each switch event (time, both settled levels, time constants and charge steps), from which the
spectrum is taken exactly.

![model spectrum, tt](plots/model_spectrum.png)

The spectrum above is that of the model bench at tt, sample 1: the largest spur, 65.0 dBc down at
bin 7, is that of an ideal 8-bit quantiser on the same tone (64.99 dBc), so the measured weights,
delays and output impedance add little to it at tt.

The model and model_glitch benches write this file from the transistors at their corner and
sample (model/characterise.py): weights from the test-mode walk, delays and charges from a 127 ->
128 -> 127 transient through clkgen, the latches and the extracted core, and each cell's
conductance and capacitance from .ac at IOUTP at mid-scale.

## Layout

The switch core measures 149 x 194 um, 28924 um2 (signoff's area figure, CI run G; picture in doc/plots/layout.png, from layout/plot.py). Its ports:
Q, QB, T and TEST_EN on metal4 at the top edge, the tails C0 to C11 on metal3 at the bottom,
IOUTP and IOUTN on metal5 at the right, PDS on metal3 at the top left, VDD and VSS on metal2 at
the left.
