# Nagsteer datasheet

Nagsteer is an 8-bit, 100 MS/s binary-weighted current-steering DAC hard macro for video output
on SKY130 (nfet_01v8 and pfet_01v8 only), with one supply VDD of 1.62 to 1.98 V from -40 to
85 C. Its switch core is drawn and every figure below that involves it comes from the extracted
layout; the bias, unit array, latches and clock buffer are simulated as schematics with junction
areas and estimated wire loads; the test sequencer is its routed standard cells at transistor
level. Each figure names its run and says whether it comes from the transistors or from the
real-number model. "CI run I" is the sign-off run of the README, whose every row and corner is in
doc/results.md. "CI run L" and "CI run M" are the same, `bash .ci/run` on a clean clone, on
commits 30883d1 and 3be7c8d.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog and logic supply |
| IREF | input, current | 20 uA sunk; the pin sits near 0.8 V | reference, one LSB; give it a source of its own whose compliance reaches the pin, and keep other capacitance off the pin (see Wake-up) |
| CLK | input | 0 to VDD, up to 100 MHz | conversion clock; the latches are transparent while CLK is high |
| D[7:0] | input | 0 to VDD | code, straight binary; see the interface rule below |
| PD | input | 0 to VDD | power-down, active high; CLK may keep running |
| TEST_EN | input | 0 to VDD | weight-walk test mode, stepped by CLK (see Test mode) |
| IOUTP, IOUTN | output, current | from VDD down to VDD - 255 mV at full scale | code k sinks k x IREF from IOUTP and (255 - k) x IREF from IOUTN |

Load each output with 50 ohm to VDD in parallel with 2 pF, as every figure here assumes. At full
scale the output sits 255 mV below VDD.

## Full-scale current

Full scale is 255 x IREF by design, with no trim: 5.1 mA at the nominal 20 uA. Against the
reference current the pin receives it is -0.83 % at tt, -1.65 % at ss_cold, -1.06 % at ss_hot and
+0.15 % at ff_hot (fullscale bench, no mismatch, CI run I). The gain error is common to every
code, so DNL and INL are not affected.

## Interface rules

**D timing.** The retiming latches are transparent while CLK is high. Hold D stable from
t_su = 100 ps before CLK rises until t_h = 300 ps after CLK falls. A D bit that changes while CLK
is high goes straight to its switches, and the bits then move at their own times: a 100 ps spread
at the major carry is a glitch of about 25 pV.s against the 3 pV.s of the headline. Launch D from
the falling edge of the same CLK, with at least t_h of delay from that edge (a flop's
clock-to-output plus wiring), so D settles in the low phase. At 100 MHz with a 50 % duty cycle
this leaves 5 ns - t_su - t_h = 4.6 ns for D to settle.

What the circuit needs (dtiming bench, CI run I; the project rows d_setup and d_hold check it at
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
delay later: 0.76 ns at tt, 1.07 ns at ss_cold, 1.03 ns at ss_hot, 0.62 ns at ff_hot (t_lat of the glitch bench, CI run I).

**Reference current.** The full scale is 255 x IREF, and the output follows a change of IREF
without ringing. After a step of IREF by +10 % or -10 %, the full-scale current is
within 0.5 LSB of its new value 40 to 53 ns later (IREF from a pfet mirror alone; capacitance on
the pin lengthens these times), and passes that value by at most 0.11 % of the
step (iref_step bench, code 255, four corners, signoff sim). The bias's internal loop has a gain
of at most 0.045 at any frequency, awake and in power-down, far below the unity gain that an
oscillation would need (bias_loop bench, four corners, signoff sim). The plot shows both at tt.

![bias loop gain and IREF steps, tt](plots/bias.png)

## Power-up and power-down

**Power-up.** The bias starts by itself: a start-up device lifts it out of its zero-current
state, so no PD pulse is needed after the supply comes up. With VDD and the reference ramped
from 0 V in 100 ns, the unit array current holds above 90 % of its final value 198 ns (tt), 453 ns (ss_cold), 260 ns (ss_hot) and 144 ns (ff_hot) from the
start of the ramp (IREF from a pfet mirror alone; capacitance on the pin lengthens these times),
in the startup bench of CI run I. Allow the wake-up time after that before the first code counts.

**Power-down.** PD high opens both switches of every cell, so both outputs rise to VDD through
their loads, stops the clock at the clock buffer's first gate and keeps small bias legs alive. The
supply current is then 54.1 uA at ff, 1.98 V, 85 C, on the whole macro with the routed sequencer,
whose synchronisers and clock gate stay clocked (powerdown bench, CI run I).

**Wake-up.** After PD falls, write the code at the next rising CLK edge; the output is within
0.5 LSB of its final value within the wake-up time in the table below. These wake-up times are
with a pfet mirror driving IREF and nothing else on the pin. Capacitance on the IREF pin lengthens
them, because the IREF node moves when PD falls and settles with that capacitance: with 2 pF on
the pin the wake-up fails its 100 ns limit at ss, 1.62 V, 85 C and at ff, 1.98 V, 85 C. The
output stays inside the band between its power-down level (vd = 0) and its final value: in
power-down the unit sources hold their tails at 0 V, and for a wake pulse after PD falls every
switch pair holds both switches on, so the tails recharge from both outputs alike; then the
switches let go one cell after another and steer the code taken after PD fell. The differential output leaves that band
by at most 15.4 mV at any corner (each output's dip below its full-scale level is printed by the
bench), whether PD falls at the start or the end of the CLK low phase
or just after a rising edge, from the opposite code (wakeup bench, CI run L). The switches leave
the wake pulse 14.9 ns or more after the latches have taken the new code.

## Characteristics

| row | limit | measured | run |
|---|---|---|---|
| major-carry glitch, 127 to 128 and back | <= 3 pV.s | 0.59 to 0.87 pV.s over four corners (tt 0.65), extracted core | glitch, CI run I |
| full-scale settling to 0.5 LSB | <= 5 ns | 1.26 to 1.71 ns (tt 1.39) | settle, CI run I |
| DNL, INL | <= 0.5 LSB | DNL 0.21, INL 0.14 LSB, worst of 30 samples at each of four corners (ss_cold) | linearity, CI run I |
| weight walk against the code sweep | <= 0.1 LSB | 3.7e-04 LSB, worst of 30 samples at tt | linearity, CI run I |
| walk made by the sequencer against the bench-driven walk | <= 0.05 LSB (project row) | 0.016 LSB at worst, 100 MHz tester clocks; PD and TEST_EN pulses return it to all-off | seqwalk, CI run L |
| wake-up | <= 100 ns | 54.2 ns at worst, IREF from a pfet mirror alone (fails with 2 pF on the pin); excursion 15.4 mV at worst (project row, <= 64 mV) | wakeup, CI run L |
| power, code ramp, tt | <= 24 mW | 10.83 mW, whole macro with the sequencer idle | power, CI run I |
| power-down current, ff, 1.98 V, 85 C | <= 60 uA | 54.1 uA | powerdown, CI run I |
| unit cell output impedance at IOUT | >= 20 MOhm at DC, >= 1 MOhm at 19 MHz | 356 to 505 MOhm, 3.42 to 4.14 MOhm | zout, CI run I |
| SFDR, 19 MHz tone | >= 48 dBc (stretch 54) | 61.3 dBc at worst of 30 samples at each of four corners (ss_cold sample 18), up to 65.1 dBc; model with parameters from the transistors of each sample | model, CI run I |
| bias loop gain, awake and in power-down | <= 0.5 (project rows) | 0.030 to 0.045, no unity crossing | bias_loop, sim |
| IREF step of +10 % and -10 %, full-scale current | overshoot <= 10 %, no ringing (project rows) | overshoot 0.043 to 0.106 %, no ringing; within 0.5 LSB after 39.9 to 52.4 ns | iref_step, sim |
| model glitch against the extracted core | <= 1 (agreement) | 0.11 to 0.18 over four corners; model 0.51 to 0.81 pV.s, extracted 0.59 to 0.87 pV.s | model_glitch, CI run I |


The plots below come from CI run I's waveforms (doc/plots.py): the carry glitch and the
full-scale step at tt on the extracted core, the DNL and INL of all 120 mismatch runs, and the
wake-up at tt.

![major-carry glitch, tt](plots/glitch.png)

![full-scale settling, tt](plots/settle.png)

![DNL and INL, 30 samples at each of four corners](plots/linearity.png)

![wake-up, tt](plots/wakeup.png)

## Test mode

With TEST_EN high and PD low, the test-mode sequencer forces the twelve switch cells through a
walk of fourteen states, one state for each rising CLK edge, and then starts the walk again. CLK
is the tester's clock here, and D is ignored. The walk steps at any rate up to 100 MHz, and each
state's level is within 0.05 LSB of its DC value by the end of a 10 ns period (below).

| state | T[11:0], hex | units on IOUTP | ideal vd |
|---|---|---|---|
| all-off | 000 | 0 | -255 mV |
| cell k, k = 0 to 5 | 1 << k | 2^k | (2^k - 127.5) x 2 mV |
| cell k, k = 6 to 11 | 1 << k | 32 | -191 mV |
| all-on | FFF | 255 | +255 mV |

Cells 6 and 7 are the two halves of bit 6, and cells 8 to 11 the four quarters of bit 7. The
weight of cell k is its level less the all-off level.

**Entry.** TEST_EN passes through a two-flop synchroniser, so the outputs stay at all-off for two
rising edges after TEST_EN rises, and cell 0 follows at the third. Do not count edges to find a
state: read the all-off and all-on levels, which bracket every walk, and take the twelve states
between them as cells 0 to 11.

**Leaving and interrupting.** TEST_EN low or PD high returns the walk to all-off at once, without
a clock edge, and holds it there. A pulse of either, however short, restarts the walk: all-off
for two edges after the pulse ends, then cell 0. PD overrides TEST_EN. With TEST_EN low the
macro converts D as usual.

**Power-up.** Hold PD high or TEST_EN low while the supply comes up. T is then all-off from the
moment the inputs are driven, before any CLK edge, which the sequencer bench checks on the RTL
and on the routed netlist (reset_unknown = 0).

**Faults.** A state outside the walk, from an upset, reads as all-off and is followed by all-off
at the next edge.

**Power-down.** In power-down CLK reaches only the four synchroniser flops and the clock gate;
the walk register and the decoder do not toggle. The routed sequencer alone draws 5.36 uA there at
ff, 1.98 V, 85 C with CLK at 100 MHz, as the six stand-in cells of the powerdown bench do (5.35
uA; hand ngspice decks, design notes).

The sequencer is 95 kit standard cells (sky130_fd_sc_hd) on a 50 x 50 um block, routed by the
stock OpenROAD flow with no design-rule violation (picture in doc/plots/seq_layout.png). At
100 MHz with a 5 % derate its worst setup slack is 2.353 ns (ss, 1.60 V, -40 C) and its worst
hold slack 0.121 ns (ff, 1.95 V, -40 C), over the kit's ss and ff Liberty at -40 and 100 C
(flow bench).

## Tester procedure

The weight walk measures each cell's weight at DC, and from the twelve weights the tester
reconstructs the whole transfer curve, its DNL and its INL without sweeping 256 codes.

1. Power the macro as in service: VDD, IREF of 20 uA from its own source, 50 ohm to VDD on each
   output (the 2 pF may be the tester's). Hold PD low and TEST_EN low, and let the bias come up
   for at least 1 us after the supply.
2. Set TEST_EN high with CLK low. Pulse CLK once for each state: the walk steps on each rising
   edge. Clock it at up to 100 MHz and read each level over the last quarter of its period (the
   last 2.5 ns at 100 MHz). A test-mode step makes before it breaks, as a code change does, so
   a state's level has settled to within 0.044 LSB of its DC value 9.7 ns after its edge at
   every corner (tails bench, CI run L).
3. Read the differential output vd = v(IOUTN) - v(IOUTP) in each state, averaging over the
   tester's own aperture. Record the first 16 states after TEST_EN rises: two all-off states,
   cells 0 to 11, all-on and all-off again.
4. Anchor the walk on its levels, not on a count of edges. The lowest level is all-off and the
   highest, 255 LSB above it, is all-on. The state after all-on is all-off again. The twelve states
   from the all-off that precedes cell 0 up to all-on are cells 0 to 11 in turn. Reject the walk if
   a state is missing, if all-on does not follow cell 11, or if any cell's level is below
   all-off.
5. Compute, from one walk:
   - LSB = (v(all-on) - v(all-off)) / 255
   - w_i = v(cell i) - v(all-off), the weight of cell i
   - vd'(k) = v(all-off) + the sum of w_i over the cells of code k (bit b of k turns on cell b
     for b = 0 to 5, cells 6 and 7 for bit 6, cells 8 to 11 for bit 7)
   - DNL'(k) = (vd'(k) - vd'(k - 1)) / LSB - 1 for k = 1 to 255, and
     INL'(k) = (vd'(k) - vd'(0)) / LSB - k
6. Pass the part if |DNL'| and |INL'| are at most 0.4 LSB at every code. The 0.1 LSB guard band
   below the 0.5 LSB limits is the bound that the walk's reconstruction is specified to
   (walk_error_lsb at most 0.1 LSB against a full code sweep, under the mismatch run; the figure
   is 3.7e-4 LSB, CI run I). Also check that the full scale, 255 x LSB across 50 ohm, lies within
   the tester's gain limit: the design holds it within 2 % of 255 x IREF without mismatch.
7. Set TEST_EN low to leave test mode. The walk returns to all-off at once, and the macro
   converts D again from the next rising CLK edge.

On the sequencer's own transistors, with 100 MHz tester clocks, every state of the walk lies
within 0.016 LSB of the walk driven from the bench at DC at every corner, and PD or a TEST_EN
pulse mid-walk returns it to all-off (seqwalk bench, CI run L).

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
rise or fall delay after its latch changes, and pd opens every switch at once. Each output follows

    G = 1 / 50 ohm + sum of the on cells' conductance
    C = 2 pF + c_fixed + sum of the on cells' capacitance
    v = VDD - I / G, approached with tau = C / G

where I is the sum of the on cells' currents. A cell that switches also draws its switch pair's
charge through the switches' capacitances, which steps each output by -q / C. The single-ended
bow of the transfer, INL = R_L 2^(2N) / (4 Z0), follows from the cells' conductance.

Mode changes follow forms fitted to the transistors. When pd falls, every cell stays off for the
wake form's delay and then comes back; when a t bit moves a cell in test mode, the cell moves the
test form's delay after the t edge (test_rise toward IOUTP, test_fall toward IOUTN). From then,
with s the time since the move, a cell of current I sinks

    I (1 - sum a_j e^(-s / tau_j))   on the output it steers to
    I sum b_j e^(-s / tau_j)         on the other output

with four terms j, each passed exactly through the output's pole. The wake form carries the
release from the wake pulse, where vd leaves 0, and the recovery of the bias after it; the test
forms the slow tail of the test path. A pd pulse shorter than the wake delay restarts it. Without
forms a cell wakes at once and moves in test mode 650 ps after its t bit.

Each pair below is transistors / model, at code 255 for the wake-up (PD falling in the CLK low
phase) and for test mode with T stepped from all-off to all-on and back. IREF is an ideal 20 uA
source here, with nothing on the pin.

| corner | wake-up to 0.5 LSB, ns | wake-up excursion outside the band, mV | test-mode settling to 0.5 LSB, rise, ns | fall, ns | test-mode error 10 ns after a T step, LSB |
|---|---|---|---|---|---|
| tt | 45.72 / 45.33 | 4.71 / 4.67 | 1.99 / 2.07 | 2.10 / 2.80 | 0.0024 / 0.024 |
| ss_cold | 41.45 / 44.17 | 6.71 / 1.95 | 2.87 / 3.81 | 3.07 / 4.26 | 0.0059 / 0.119 |
| ss_hot | 36.26 / 36.91 | 1.59 / 0.19 | 3.10 / 4.42 | 3.29 / 4.86 | 0.0117 / 0.178 |
| ff_hot | 53.97 / 53.92 | 15.36 / 14.70 | 1.65 / 1.69 | 1.73 / 1.80 | 0.0013 / 0.0067 |

These come from the model_glitch bench of CI run M, one corner each, which runs both steps on the
transistors, fits the forms and runs the model through the same steps. The model's wake-up time is
within 2.8 ns of the transistors' and its excursion within 4.8 mV, both at worst at ss_cold. In
test mode the model settles up to 1.6 ns late (ss_hot, fall), and 10 ns after a step its error is
about 10, 20 and 15 times the transistors' at tt, ss_cold and ss_hot. Judge test-mode levels on
the transistors, as the Test mode section does.

Give the parameters with `+params=FILE`: lines `vdd`, `r_load`, `c_load` and `c_fixed` with one
number each, and one line a cell:

    cell K current_A rise_ps fall_ps conductance_S capacitance_F qp_rise_C qn_rise_C qp_fall_C qn_fall_C

and, if wanted, one line a form (wake, test_rise or test_fall), its delay and four terms:

    form NAME delay_ps tau1_ps a1 b1 tau2_ps a2 b2 tau3_ps a3 b3 tau4_ps a4 b4

Without a file the model has ideal weights (20 uA a unit), 650 ps delays, no output conductance
and no switch charge. A garbled or incomplete file stops the simulation. `+events=FILE` writes
each switch event (time, both settled levels, time constants and charge steps), from which the
spectrum is taken exactly.

![model spectrum, tt](plots/model_spectrum.png)

The spectrum above is that of the model bench at tt, sample 1 (CI run I): the largest spur, 65.0 dBc down at
bin 7, is that of an ideal 8-bit quantiser on the same tone (64.99 dBc), so the measured weights,
delays and output impedance add little to it at tt.

The model and model_glitch benches write this file from the transistors at their corner and
sample (model/characterise.py): weights from the test-mode walk; each cell's delays and switch
charges from a 127 -> 128 -> 127 transient through clkgen, the latches and the extracted core,
read from the cell's own switches (a 0 V sense in series with each switch at its output, and the
switch's own channel current); each cell's conductance and capacitance from .ac at IOUTP, as the
admittance into its own IOUTP switch on (at code 127 for cells 0 to 7, at 128 for cells 8 to 11)
less that off. The model_glitch bench adds the forms, fitted to a wake-up from power-down at code
255 (PD falling in the CLK low phase) and to test-mode steps from all-off to all-on and back.

## Layout

The switch core measures 149 x 196 um, 29253 um2 (signoff's area figure, `signoff run
signoff/swcore.toml` on commit 5d16758; picture in doc/plots/layout.png, from layout/plot.py). Its
ports: Q, QB, T and TEST_EN on metal4 at the top edge, the tails C0 to C11 on metal3 at the
bottom, IOUTP and IOUTN on metal5 at the right, PDS and WAKEB on metal3 at the top left, VDD and
VSS on metal2 at the left.

The core adds 404 to 413 fF to each output's 2 pF load, and IOUTP and IOUTN differ by 0.35 to 0.38 %
when each is taken at the code that sets its switches as the other's (cout bench on the extracted
core, every corner, same run).

![switch core layout](plots/layout.png)
