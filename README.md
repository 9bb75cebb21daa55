# Nagsteer

An 8-bit, 100 MS/s binary-weighted current-steering DAC hard macro on SKY130 for video output:
255 cascoded NMOS units in a 16 x 16 common centroid, twelve switch cells (bit 6 split in two,
bit 7 in four), dual-rail make-before-break switch drivers, eight gated-SR retiming latches with
dynamic capacitance compensation (latch loads padded to 1/4, 1/2 and full), a wide-swing cascode
bias with a keep-alive leg for power-down and a start-up device, and a weight-walk test mode. Its
headline is a major-carry glitch of at most 3 pV.s.

```
   CLK ──► clkgen ──CK──► latch 0 … latch 7 ──Q, QB──► swcore: 12 dual-rail drivers ──► IOUTP
   PD ───► (gates CLK at its first gate)                       12 switch pairs       ──► IOUTN
   D[7:0] ───────────────► latches                             DCC replica loads   (50 ohm || 2 pF
   TEST_EN, PD ─► sequencer ──T[11:0]──────────────────────────►    ▲ C0…C11  ▲ PDS   to VDD each)
   IREF, PD ─► bias ──VBN, VBC──► array: 255 cascoded units, 16 x 16 common centroid
                └── PDS (PD, its fall delayed until the boost legs are up) ──► swcore
```

The switch core is drawn in Magic (layout/nagsteer_swcore.tcl, 149 x 196 um) and every whole-DAC
bench runs on its extraction; the bias, array, latches and clock buffer are hand-written SPICE.
The test-mode sequencer is SystemVerilog (rtl/nagsteer_seq.sv), checked in Icarus and routed on
the kit's sky130hd standard cells by the stock OpenROAD flow, which writes it as SPICE
(build/flow/nagsteer_seq.spice); the top level, cells/nagsteer.spice, wires it to the analog core.
The real-number SystemVerilog model (model/) takes its parameters from the transistors at each
corner and sample: each cell's weight from the test-mode walk, its rise and fall delay and switch
charge from a short carry transient, and its output impedance from .ac.

![switch core layout](doc/plots/layout.png)

![major-carry glitch, tt](doc/plots/glitch.png)

## Results

doc/results.md holds every row at every corner of CI run I: `bash .ci/run` on a clean clone of
commit dc47dc6 with the shared documents beside it, started 2026-12-23 21:37, green, written by
doc/results.py from that run's table. In short: the major-carry glitch is 0.59 to 0.87 pV.s over
the four corners on the extracted core (stretch 1.5), settling 1.26 to 1.71 ns, DNL 0.21 and INL
0.14 LSB at worst over 30 samples at each corner, wake-up 33 to 48 ns (IREF from a pfet mirror
alone), power 10.8 mW at tt and power-down current 54.1 uA at ff_hot, both on the top level with
the routed sequencer. The model's SFDR is 61.3 dBc at worst over 120 samples (stretch 54), and its
carry glitch agrees with the extracted one to 0.11 to 0.18 of the bound. The walk made by the
sequencer's transistors matches the bench-driven walk to 0.013 LSB. Full scale is within -1.65 to
+0.15 % of 255 x IREF and the smallest headroom margin is 101.3 mV (ss_hot), both without trim.

signoff/swcore.toml, the drawn core alone, ends SIGNOFF PASS: zero DRC errors in KLayout and
Magic, LVS match, and the spread of its cells' switching times within 3 ps at every corner.
signoff/nagsteer.toml ends SIGNOFF PASS. signoff/pending holds two rows. One is the headroom margin
under mismatch (review B9, outside CI: 52.4 mV at worst against 100 mV; design notes). The other is a tool remark:
signoff's start-up file puts ngspice in a mode that solves every .dc point from a cold start,
and the decks that sweep clear it for their sweeps (design notes).

CI run M (`bash .ci/run` on a clean clone of commit 3be7c8d, 2026-12-25) ended SIGNOFF PASS on both
configurations, caught all six planted faults and printed `CI wall time: 4632 s` (77 minutes) on
this machine's 8 cores, over the 60 minutes that the mode-change issue asks for: the whole-macro
simulations took 3185 s, the planted faults 944 s, the switch core's sign-off 330 s, the
sequencer's flow 126 s. Its figures: glitch 0.662 pV.s, settling 1.71 ns, DNL 0.284 and INL 0.155
LSB (worst of 120 samples), wake-up 54.2 ns (IREF from a pfet mirror alone) with a 15.4 mV
excursion, test-mode tail dip 25.9 mV and state error 0.044 LSB 9.7 ns after a step, the
sequencer's walk on 100 MHz clocks 0.016 LSB, SFDR 64.9 dBc, power 10.83 mW, power-down current
53.2 uA (worst corner of each). doc/results.md still holds CI run I's table. The extracted core
holds 3447 transistors, 553 after merging, and 3276 capacitors.

## Commands

    make              # the sign-off: signoff run signoff/nagsteer.toml (draws and extracts the core first)
    bash .ci/run      # CI: installs what it needs, then `make test`

`make test` runs the known-answer tests (pytest), the sequencer's bench and flow, then
`signoff run signoff/swcore.toml`, then `signoff run signoff/nagsteer.toml`. Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the switch core into build/layout (Magic, batch) |
| `make extracted` | extracts it (`signoff extract`) and merges its parallel fingers into build/layout/nagsteer_swcore.merged.spice |
| `make swcore` | signs off the drawn core alone |
| `make crossings` | runs each block's shortest bench at the five crossings of the specification's ranges, outside CI |
| `make array` | writes cells/nagsteer_array.spice from its generator |
| `make seq` | runs the sequencer's Icarus bench on the RTL (tb/run.sh), about a second |
| `make flow` | routes the sequencer on sky130hd, checks DRC and timing at four Liberty corners, runs the bench on the routed netlist and writes build/flow/nagsteer_seq.spice (flow/run.sh), 70 s in CI run I |

The project needs the `signoff` command (the machine's tested sign-off tool), ngspice, Magic,
Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME,
and the SKY130 kit under PDK_ROOT; `make` builds a Python venv (numpy, scipy,
pytest, matplotlib) in build/. The last line of `signoff run` is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means everything that failed is on the pending list, signoff/pending,
which CI prints.

While designing, one bench at one corner:

    signoff sim signoff/nagsteer.toml glitch --corner tt

After a run, the results page and plots come from its folder:

    python3 doc/results.py build/signoff/nagsteer signoff/nagsteer.toml "CI run I" > doc/results.md
    python3 doc/results.py build/signoff/swcore signoff/swcore.toml "CI run I (switch core alone)" | sed 's/^#/##/' >> doc/results.md
    build/venv/bin/python doc/plots.py build/signoff/nagsteer tt doc/plots
    klayout -zz -r layout/plot.py -rd png=doc/plots/layout.png

## Files

| path | what |
|---|---|
| cells/ | one block a file: nagsteer_bias, nagsteer_array (generated by gen_array.py), nagsteer_latch, nagsteer_clkgen, nagsteer_swcore (the schematic that LVS compares the layout with), and the wiring nagsteer_core |
| layout/ | nagsteer_swcore.tcl (the core's layout script), merge_fingers.py, plot.py |
| benches/ | ngspice decks: glitch, settle, linearity, wakeup, power, powerdown (locked rows); skew, tails, latch, dtiming, startup, fullscale, margin, cin, iref_step (project rows); zout (design bench); swspread and cout (the core alone); host.spice (the host's pin drivers) |
| measure/ | the posts that turn waveforms into figures, with known-answer tests in measure/tests; decks.py, the helpers of the decks that the command benches build; bias_loop.py is also the command of the bias_loop bench, which breaks the bias loop in a copy of the bias netlist |
| model/ | nagsteer_model.sv (the real-number model) and its bench on Icarus; characterise.py (the transistor decks of its parameters and the fits of its wake-up and test-mode forms), simulate.py (its runs), run.py and glitch.py (the commands of the model and model_glitch benches) |
| signoff/ | nagsteer.limits.toml and swcore.limits.toml (the locked rows and corners, never edited), nagsteer.toml and swcore.toml (cells, benches, project rows, planted faults), pending |
| rtl/ | nagsteer_seq.sv, the test-mode sequencer |
| tb/ | the sequencer's self-checking bench around the real-number model, and its runner |
| flow/ | the sequencer's ORFS configuration and constraints, its run script, the routed checks and timing, and write_spice.py |
| tests/cases/ | the planted faults, each a patch that says it is a deliberate test bug |
| doc/ | datasheet.md, results.md (generated), design_review.rst, notes.md (design failures, cause and fix), plots/ and the scripts that make them |
