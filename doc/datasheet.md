# Nagsteer datasheet (preliminary)

8-bit, 100 MS/s binary-weighted current-steering DAC hard macro for video output, SKY130
(nfet_01v8 and pfet_01v8 only), one supply VDD 1.62-1.98 V, -40 to 85 C. Preliminary: the
figures below are schematic simulations of the whole DAC (no layout yet), each naming its run.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| IREF | input, current | 20 uA sunk into the pin from a reference of its own (one LSB); the pin sits near 0.8 V |
| CLK | input | conversion clock, up to 100 MHz; the latches are transparent while CLK is high |
| D[7:0] | input | code, straight binary; see the interface rule below |
| PD | input | power-down, active high; CLK may keep running |
| TEST_EN | input | weight-walk test mode (with T[11:0] from the sequencer, not built yet) |
| IOUTP, IOUTN | output, current | code k sinks k x 20 uA from IOUTP and (255 - k) x 20 uA from IOUTN; each side into 50 ohm to VDD parallel 2 pF |

## Interface rules

**D timing.** The retiming latches are transparent while CLK is high. D must be stable from
t_su = 100 ps before CLK rises until t_h = 300 ps after CLK falls. A D bit that changes while CLK
is high goes straight to its switches, and the bits then move at their own times: a 100 ps spread
at the major carry is a glitch of about 25 pV.s against the 3 pV.s of the headline. Launch D from
the falling edge of the same CLK, with at least t_h of delay from that edge (a flop's
clock-to-output plus wiring), so D settles in the low phase. At 100 MHz with a 50 % duty cycle
this leaves 5 ns - t_su - t_h = 4.6 ns for D to settle.

What the circuit needs (dtiming bench, schematic; the project rows d_setup and d_hold check it at
every corner against the rule's t_su and t_h):

| corner | setup needed (ps) | hold needed (ps) | CLK to latch output (ps) |
|---|---|---|---|
| tt, 1.8 V, 25 C | -107 | 114 | 385 |
| ss, 1.62 V, -40 C | -142 | 168 | 529 |
| ss, 1.62 V, 85 C | -144 | 152 | 539 |
| ff, 1.98 V, 85 C | -90 | 92 | 317 |

A negative setup means D may arrive after the CLK pin rises: the clock path through the clock
buffer is slower than the D path. (Run: the dtiming bench in CI run E of the README, Gear.)

**Output update.** Code k, present at D when CLK rises, reaches the outputs one CLK-to-output
delay later (0.65 ns at tt: the glitch bench's t_lat, CI run E of the README).

**Power-down.** PD high opens both switches of every cell (both outputs go to VDD through the
loads), stops the clock at the clock buffer's first gate and keeps a 1x bias leg alive. After PD
falls, write the code at the next rising CLK edge; the output is within 0.5 LSB of final within
the wake-up time below.

**Power-up.** The bias starts by itself: a start-up device lifts it out of its zero-current state,
so no PD pulse is needed after the supply comes up. With VDD and the IREF source ramped from 0 V
in 100 ns, the unit array current holds above 90 % of its final value 163 ns (tt), 185 ns
(ss_cold), 197 ns (ss_hot) and 144 ns (ff_hot) from the start of the ramp (startup bench, bias and
unit array, CI run E of the README). Allow the wake-up time after
that before the first code counts.

## Characteristics

| row | limit | measured | run |
|---|---|---|---|
| major-carry glitch, 127 to 128 and back | <= 3 pV.s | 0.31-0.52 pV.s over four corners (tt 0.45) | glitch, CI run E (README) |
| full-scale settling to 0.5 LSB | <= 5 ns | 1.14-1.54 ns over four corners (tt 1.26) | settle, CI run E |
| DNL, INL | <= 0.5 LSB | DNL 0.30, INL 0.18 LSB, worst of 30 samples at each of four corners (ss_cold) | linearity, CI run E |
| wake-up | <= 100 ns | 25-40 ns over four corners (tt 38.9) | wakeup, CI run E |
| power, code ramp, tt | <= 24 mW | 10.55 mW | power, CI run E |
| power-down current, ff, 1.98 V, 85 C | <= 60 uA | 52.6 uA | powerdown, CI run E |
| weight walk against the code sweep | <= 0.1 LSB | 3.6e-05 LSB, worst of 30 samples at tt | linearity, CI run E |
| SFDR, 19 MHz tone | >= 48 dBc | not built | model (pending) |

## Test mode

Not built yet: the sequencer and the tester procedure come with it (signoff/pending). The switch
core already takes T[11:0] and TEST_EN: with TEST_EN high, cell k goes to IOUTP when Tk is high.
