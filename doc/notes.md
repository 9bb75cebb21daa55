# Design notes

Each design failure met, its cause and its fix. Figures name the run that made them: `signoff sim
signoff/nagsteer.toml BENCH --corner C` (one bench, one corner, no mismatch unless said), on the
netlists of the commit that carries the note.

## Simulation cost of the whole DAC
- **First whole-DAC glitch run stopped after 9 minutes at 40 ns** (glitch, tt, first CI run:
  every whole-DAC run there ended with exit code -9 after 1134 s in all). Cause: the switch core
  drew every parallel slice and every DCC dummy as its own instance (~430 driver slices, ~4700
  devices) and the bias every boost leg (227 devices): ~5700 devices, solved with Sparse 1.3 and a
  10 ps step cap. An operating point took 35 s and 20 ns of transient 175 s. Fix: n identical
  parallel slices (and bias legs, and DCC dummies) are one instance with m=n on each device,
  electrically the same circuit (the layout still draws n); KLU as the solver (operating point
  3.8 s on the old netlist); a 20 ps step cap. glitch at tt now runs in 66 s.
- **Glitch step cap**: glitch at tt gives 0.453 pV.s with the 20 ps cap of the deck and 0.475
  pV.s with a 5 ps cap (Gear; ngspice on a copy of CI run D's glitch/tt run folder with signoff's
  .spiceinit, cap edited, then measure.glitch): the 20 ps cap used in CI reads ~5 % low, far
  inside the 3 pV.s limit.
- **Linearity by alter + op took ~2 s a code** (each op starts again and most need gmin
  stepping): 120 runs would not fit in CI. Fix, in three steps: (1) the 256 codes are one .dc
  sweep of the code source (each point starts from the one before); (2) in Gray order, so one bit
  moves a step: 116 s against 142 s a run (tt, sample 1, one core); (3) a larger gmin across each
  junction in the linearity deck, first 1e-11 S: a single bit flip at DC made Newton fail at ~20 % of the points
  (51 of 256) and fall back to gmin stepping, 75 % of all iterations (39083); with 1e-11 S, 22
  points and 20264 iterations, 66 s against 140 s, and DNL 0.201416 / INL 0.102099 / walk
  2.8093e-05 LSB against 0.201415 / 0.102099 / 2.819e-05 without it (tt, sample 1). The CI run
  on that commit showed samples far worse than sample 1 (sample 11: 270 fallbacks, 387 s with
  eight runs sharing the machine); with 1e-9 S sample 11 needed 17 fallbacks and 143 s, its DNL
  moving by 1.1e-4 LSB (0.0585411 against 0.0584302). CI B, on the commit with 1e-9 S, then showed
  that 1e-9 S is wrong: 18 of its first 51 samples (tt and ss_cold) gave DNL of 1.3 to 28 LSB,
  from a few codes whose operating points came out wrong (tt sample 15: DNL -20.2 at code 165,
  against 0.038 in CI A at 1e-11 S). One sample checked at 1e-9 S (sample 11) had looked right.
  The deck is back to 1e-11 S, the value CI A ran clean on (14 tt samples, all DNL <= 0.20); CI
  B was stopped at 26 minutes. Probes that
  did not help (64-code sweep): Sparse, itl2 150-1000, abstol 1e-10/1e-9, vntol 1e-5, rshunt 1e9,
  gminsteps 0/1/3/10/100, optran, a ramped D between codes. With VBN and VBC from ideal sources
  the 64-code sweep needed gmin stepping at 2 points instead of 12: the bias is part of the cause
  (its dead state, found after CI C and fixed, below, explains the run that never ended; the
  number of fallbacks did not fall with that fix: 37 to 265 a run, linearity at ss_cold, 30
  samples, sim).
  The single-sample figures of this bullet that came from ngspice run by hand on a copy of a run
  folder (not from signoff or CI) were not recorded with the .spiceinit they used; the CI C note
  below shows that without signoff's the same deck behaves otherwise. The CI runs named had it.
- **The second CI try was stopped at 13 minutes**: 16 linearity runs done, ~1.2 a minute
  with eight in parallel (each ~2.7 times slower than alone; eight ngspice runs of ~1 GB each
  share the memory bandwidth), so the 120 runs alone would have taken ~100 minutes. The gmin step
  above came from that.
- **Power at a 50 ps step cap ran past 10 minutes**: the ramp is 2.56 us. The cap is now 0.5 ns;
  edges are still resolved by the step control. power at tt: 4.5 min.
- **Wakeup did not finish in 30 minutes** (tt and ss_cold, Gear). Cause: CLK and PD came from
  B-sources scaling unit waves (so the control block could alter them); with them every step took
  ~39 Newton iterations (one macro, PD low, 10 ns: 15945 iterations for 404 steps), against 237
  for 81 steps with plain sources (tt, trapezoidal). Fix: plain PULSE/PWL sources whose levels and
  PD time are parameters, changed by alterparam and reset. wakeup at tt now runs in 93 s.

- **CI C failed on one linearity run that never ended** (ss_cold, sample 11: ngspice had not
  finished after 15 minutes; the whole CI run took 61 minutes, so the DC sweep's cost fits the
  limit). A rerun of that sample here (signoff sim, same deck) showed the sweep at one point
  passing dynamic gmin stepping (failed),
  true gmin stepping (failed), source stepping (failed) and then a transient operating point that
  did not end. Cause: the bias had a second, dead state. Its loop IREF -> reference legs -> PG ->
  VBC -> cascodes of those same legs holds with VBC = 0: every cascode off, no current into PG,
  IREF pulled up to its source's compliance. Gmin stepping from a bad iterate could slide into
  it. The same fault stops a cold power-up: bias alone, tt, supply and IREF source ramped from 0
  in 100 ns (uic), VBC was 16 mV and IREF 2.38 V at 2 us. Fix: a start-up source follower from
  IREF onto VBC (nagsteer_bias, XMSU), off by 0.32-0.43 V when awake (op of the linearity deck,
  sample 11, four corners). With the device the bias starts from a cold ramp at every corner
  (startup bench, project row bias_startup; figures in the README). The sample-11 deck with the device added
  ran through in 3 min 12 s, every fallback ending in dynamic gmin stepping (ngspice on a copy of
  the run folder with signoff's .spiceinit, one core, and an optran setting that no point
  reached; the added device shifts the mismatch
  draws, so this is not the same sample), and all 30 linearity samples at ss_cold then ran with no
  failed fallback: DNL <= 0.297, INL <= 0.181 LSB (sim, ss_cold, 30 samples, 17 minutes on eight
  cores). Reproducing such a run needs signoff's .spiceinit
  (SPICE_USERINIT_DIR): without its `ngbehavior=hsa`, samples 10 and 11 at ss_cold ran with 8
  fallbacks each, and sample 10 gave a full-scale current of 4.66 mA against 5.06 mA with it, so
  a run outside signoff is no check of these figures. The gmin of 1e-11 S in the linearity deck
  stays as a speed aid only: the fix did not change the number of fallbacks. Checked with signoff
  on the netlist with the start-up device (tt, samples 1-4, eight runs sharing eight cores): DNL
  and INL agree with the default gmin within 1.4e-6 LSB, and the four runs took 1348 s against
  1786 s.

## nagsteer_swcore, hand-written schematic
- **Inverter-only compensation dummies made the carry glitch twice as large** (glitch 1.0 pV.s
  against 0.45 on the schematic, tt). A dummy built as the slice's input inverter alone, with its
  sources on the rails, loads its Q port about 4 ps more heavily while switching than a real
  slice, whose AOI stack sits between the input devices and the rails. Fix: the dummy repeats
  the slice's input stage (the AOI's data stack, with the select pfet held on from VSS and the
  enable nfet gated by TEB) and carries the NOR gate's input as its load (pfet W = 2.52, nfet
  W = 0.85 L = 0.6, 1.15 times the NOR input to cover its wiring). Delays through that dummy
  agree with a full slice within 0.2 ps at four corners (a bench of one port loaded by full
  replicas against the same port loaded by dummies).
- **Wider slices moved the carry glitch up**: slices of 8 and 16 units, to cut the device count,
  gave 1.19 and 1.72 pV.s (glitch, tt) against 0.45 with 4-unit slices, as the small cells (bits
  2 to 4) then need fractional slices. The 4-unit slice stays; the count is cut in the extraction
  instead (below).
- **Power-down current of the dummies**: the first dummy form (a whole slice with its switch
  cut) leaked 18 uA of the core's 26 uA at ff_hot (review C6). The input-stage dummy above has
  no switch and no NOR stack: the powerdown bench at ff_hot fell from 52.6 to 40.2 uA on the
  schematic core.

## nagsteer_swcore, layout
Failures met while bringing the layout script to zero DRC errors in KLayout and Magic and an LVS
match, each with the change that cleared it:

| failure | fix |
|---|---|
| the script's port procedure clashed with a Magic command of the same name | renamed to `pin` |
| device cells written as "(UNNAMED)" | each tile is loaded by name before it is drawn |
| met1.1 at the switch, met1.2 at via landings | switch aligned to the tile; via1 pads drawn to the rule |
| met3.6 and met4.4a (minimum area) at pads with no wire | pads widened to the minimum area |
| m2.2 notches at strap jogs | jogs drawn as one rectangle |
| each QB bus coupled 4.1 fF to the next bit's Q bus, which moves against it at the major carry | grounded metal4 shields beside every bus |
| shields at +-0.8 um raised every bus load | shields at +-1.2 um |
| m3.2 at the shields' ties to VSS | ties moved beside the TEB strap |
| LVS: TEB shorted to VSS through a reused loop variable | each loop names its own coordinate |
| tails of bits 6 and 7 of unequal length on IOUT | every tail of a pair runs to the pair's last switch row |
| bit 7's output drop carries 2.56 mA, one via4 is rated 2.49 mA | two cuts |
| LVS: cell 11's TSEL shorted to VSS: a select-track filler started on the rail at the foot of cell 10's rows, across cell 11's TSEL jog | a group above another ties its fillers to the rail two rows up |
| LVS: TEST_EN shorted to T2 when bit 2's select row moved to row 34: its T stub fell on the TEST_EN line | the inverter's pair keeps the T stub of row 32 |

- **Cell spread of 5.9 ps on the first extraction** (swspread, tt; 1.95 to 5.9 ps over the four
  corners against 0.18 to 1.11 on the schematic, and the 3 ps of the row). The slice wiring was
  the same per slice within 1 % except on the A node between the AOI and the NOR gate. Two
  causes: every TSEL strap that passes another cell's rows crosses that cell's A bar (bit 7's
  cell 8 was crossed by three, cell 9 by two, cell 10 by one, +0.25, +0.21 and +0.05 fF a
  slice), and a group that starts on the bottom row carries about 0.25 fF more on A from the
  edge (6 % of a one-slice cell's A node). Setting those capacitances equal in a copy of the
  extracted netlist gave 1.73 ps. Fix: VSS lines on the free select tracks of every slice row,
  the shields' bottom ties moved from 0.3 to 1.0 um below the rail, and bits 2 to 4 start at
  row 2 (their buses still start at row 0). Result: 2.63, 1.38, 2.21 and 2.12 ps at tt, ss_cold,
  ss_hot and ff_hot (signoff sim of swspread on the merged extraction).

## nagsteer_swcore, layout of the test select of equal depth
The test select is one tile of 16 devices: the phase splitter in the middle, and the two OAI21
gates drawn by one procedure as mirror images, so that TSELP and TSELN carry the same wire
(11.16 and 11.16 fF for cell 0, 57.97 and 57.91 fF for cell 11 with its strap). WAKEB runs along
the top beside TEB and PDS, comes down each pair on a metal2 strap on either side, and crosses
each select row on metal3. Figures below are from `signoff run signoff/swcore.toml -j 2` on commit
ee36191 (SIGNOFF PASS; "the swcore run") or from `signoff sim` of the named bench and corner.

| failure | fix |
|---|---|
| the tile needs metal2 at 4.7 to 13.3 um across the pair, where each pair's PDS straps cross the select rows | PDS lifted to metal4 at the foot of the pair's first select row |
| LVS: 285 nfets against 283 and 261 pfets against 259 (parallel ones as one): the first lift sat in the row below the select rows, which in pair 7 is a slice row, and cut its PDS gates off | the lift sits in the first select row itself (0.35 um above its foot in an even row, 4.0 in an odd one) |
| TD carried 2.11 fF of wire against 1.99 fF on TN: the pass gate's strips are joined on metal2 | TN leaves the inverter from its nfet strip: 2.08 against 2.11 fF (make extracted) |

- **IOUTP carried 1.3 % more capacitance than IOUTN** (review finding: the IOUTP metal4 line of
  each pair ran on 4.6 um past its drop, under the IOUTN trunk). The cout bench measures each
  output of the extracted core by .ac at 100 MHz, output at mid-scale and the other held, and
  compares IOUTP at code 0 with IOUTN at code 255 and the reverse, where the switches stand
  alike: 1.33 % at tt with the stub (signoff sim, commit fbafcf2). Fix: every output line ends at
  its own trunk's far edge, 1 um past its drop; the only crossing left is the IOUTN line under
  the IOUTP trunk, which two stacked trunks need. The extracted wiring went from 179.9 and 176.0
  fF to 174.7 and 173.6 fF. out_cap_match 0.369, 0.356, 0.353 and 0.383 % at tt, ss_cold, ss_hot
  and ff_hot, out_cap 408.0, 404.3, 412.5 and 413.2 fF (the swcore run).
- **Cell spread** 2.880, 1.418, 2.559 and 2.163 ps at tt, ss_cold, ss_hot and ff_hot (the
  swcore run), against 2.834, 2.059, 2.714 and 2.317 in CI run I and 0.407 ps on the schematic at
  tt (signoff sim --schematic). The row holds with 0.12 ps to spare at tt. Cell 10's TSEL, whose
  jog track at 3.0 um runs through the rows of cells 8 and 9, couples 1.27, 1.34 and 2.16 fF to the
  A, AN and AP nodes of each; the new select holds TSEL low through the long WAKEB nfet in series,
  so such kicks weigh more than before. Not probed further.
- **Compensation on the extracted core** (review B5; cin bench, signoff sim on the merged
  extraction of commit ee36191): every QB port within 0.024 % of its Q port (dcc_pair 0.013,
  0.016, 0.024 and 0.013 % at tt, ss_cold, ss_hot and ff_hot); Q7 131.1, 107.7, 122.5 and
  127.2 fF; latch 0 at 0.2539, 0.2543, 0.2552 and 0.2532 of Q7, latch 1 at 0.5013, 0.5006, 0.5035
  and 0.4997, latches 2 to 6 at 0.9931 to 1.0018. The largest departure, latch 0 at ss_hot, is
  2.08 % (dcc_share), so no dummy was re-padded.
- **Carry timing on the whole DAC** (skew bench, signoff sim on the merged extraction of the
  same layout): carry_skew 1.62, 2.18, 1.15 and 1.46 ps, tail_dip 17.3, 9.3, 13.4 and 24.8 mV,
  dcc_residue 0.007, 0.007, 0.087 and 0.010 pV.s at tt, ss_cold, ss_hot and ff_hot.
- **Device counts** (make extracted, commit ee36191): 3436 transistors, 542 after
  layout/merge_fingers.py, and 3110 capacitors, against 3364, 470 and 2671 before the new select.
- **`make layout` empties build/layout**, and the merged netlist with it: a whole-DAC bench
  started after it stops with "there is no file build/layout/nagsteer_swcore.merged.spice".
  Run `make extracted` before a whole-DAC bench.

## nagsteer_swcore, layout of TEB and TEBS
The test-enable tile covers the top row of pairs 2 and 3, where no select row sits. Its left half
holds the starved inverter (L = 2 and 1.5 um), the MOS cap on TEDB, the restoring inverter and the
NAND of TEBS. The 2 um nfets of the cap and of the NAND pull-down stand upright in a 4.3 um window
of the well, since the nmos row takes at most 0.875 um. The right half holds the NOR of TEB with
its four devices turned, so that the two 4 um pull-ups stack in the pmos row. TEBS keeps the old
straps and line and reaches every slice's and dummy's mode input. TEB has a line of its own along
the top and a metal2 strap down each side of every pair to its first select row, where each select
row's metal3 line at gateY is tied to it. Figures below are from `signoff run signoff/swcore.toml
-j 2` on commit 5d16758 (SIGNOFF PASS; "the TEBS swcore run"), from `signoff sim
signoff/nagsteer.toml tails --corner C` on the merged extraction of the same layout ("the tails
runs"), or from ngspice on copies of those run folders with more nodes saved or the netlist edited
as stated ("a copy").

| failure | fix |
|---|---|
| TEB coupled 49.9 fF into WAKEB, 40 % of WAKEB's 123 fF of wire (make extracted, first cut): its strap ran 0.29 um from the WAKEB strap and its line beside the WAKEB line. A weak pull-up (W = 0.42, L = 3) holds WAKEB, and TEB falls at every test-mode entry | TEB strap at x = 0.4, beside the TEBS strap; TEB line outermost, beside the TEBS line alone (the top edge moves up 1.1 um): 15.8 fF to WAKEB, 33.1 fF to TEBS |
| test_settle missed at ss_cold on the extraction, 0.068 LSB against 0.05 (the tails runs) | not mended; see below |

- **DRC and LVS** were clean at the first run of the tile. The core is 149 x 196 um, 29253 um2.
- **Device counts** (make extracted, commit 5d16758): 3447 transistors, 553 after
  layout/merge_fingers.py, and 3276 capacitors, against 3436, 542 and 3110 with the single TEB.
- **Cell spread** 2.586, 2.021, 2.457 and 1.992 ps at tt, ss_cold, ss_hot and ff_hot (the TEBS
  swcore run), against 2.880, 1.418, 2.559 and 2.163 with the single TEB (the swcore run on
  ee36191 above). out_cap 408.0, 404.3, 412.5 and 413.2 fF and out_cap_match 0.369, 0.356, 0.353
  and 0.383 % are unchanged.
- **Tails on the extraction** (the tails runs, and `--schematic` runs of the same bench): the
  TEST_EN entry dips the tails by 17.2 mV at tt and 14.2 mV at ss_cold, against 23.3 and 17.0 mV
  on the schematic. The exit dips them by 7.5 and 5.6 mV. The largest dip is the cell 6 to cell 7
  step, 21.4 and 17.7 mV, so tail_dip holds.

  | step, dip in mV | tt, extracted | tt, schematic | ss_cold, extracted | ss_cold, schematic |
  |---|---|---|---|---|
  | entry, all-off (dip_step0_off_mv) | 17.17 | 23.32 | 14.19 | 16.99 |
  | all-on | 8.05 | 4.73 | 6.73 | 6.11 |
  | all-off | 7.96 | 6.31 | 6.84 | 5.67 |
  | cell 6 | 0.55 | 1.34 | 0.82 | 1.79 |
  | cell 7 | 21.45 | 19.22 | 17.75 | 16.09 |
  | all-on | 13.38 | 13.38 | 10.91 | 10.91 |
  | exit, service (dip_step6_service_mv) | 7.54 | 8.89 | 5.57 | 5.63 |
  | major carry, larger direction | 15.98 | 11.87 | 9.14 | 9.79 |
  | test_settle, LSB | 0.0460 | 0.0024 | 0.0681 | 0.0064 |

- **Why test_settle is missed at ss_cold**: the all-off state after entry stands 0.068 LSB from its
  DC level 9.7 ns after TEST_EN rises (limit 0.05), and 0.046 LSB at tt; every other state is
  within 0.015 LSB. Two causes, both in the wiring. First, the TEBS network carries 805 fF of wire,
  541 fF of it to the A and AP straps beside its straps, where the NAND was sized for about 0.5 pF
  of gates. At tt TEBS crosses half supply at 74.6 ns against 73.2 ns on the schematic, so both
  switches of cell 6 stay on for 3.3 ns instead of 2.0 ns (a copy of each tt run). Second, the 24
  TSEL nets couple 97 fF into PDS: 28 fF from cell 11's TSEL jog beside the PDS strap of pair 7,
  most of the rest from the long TSEL straps of cells 1 to 5 and 7. The single-TEB layout had the
  same coupling. At entry the twelve TSELN rise together and kick PDS up by 49 mV (10 mV on the
  schematic), and at 80 ns VBN still stands 95 uV low (13 uV on the schematic), recovering with a
  time constant of about 4 ns (copies of both ss_cold runs). On copies of the extracted run: the NAND
  pull-downs doubled give 0.042 LSB, the TSEL-to-PDS capacitors moved to VSS give 0.025, both give
  -0.001, and the TEB and TEBS capacitors to WAKEB moved to VSS give 0.070. With the single-TEB
  extraction (commit e6e3f5a) in place of the core, the same instant stands 1.2 LSB off. Not mended
  here: the NAND's sizes are the schematic's, and the driver that holds PDS is the bias's.
- **WAKEB still dips at entry**, by 188 mV at tt and 175 mV at ss_cold against 6 mV on the
  schematic at tt (copies), from the 27 fF that TEB and TEBS keep to it. The settling does not
  change when that coupling is taken away (above).

## Extraction in the whole-DAC benches
- **3364 transistors in the extracted core** (signoff extract, 17 s). Every finger of the 302
  compensation dummies and the twelve cells' slices is its own device. On the schematic, the
  core written out finger by finger made the glitch run take 150 s against 65 s with parallel
  slices as one device with m (tt, one core). Fix: layout/merge_fingers.py merges fingers with
  the same model, size and four nets into one device with m, summing the junction areas, and
  keeps every capacitor: 470 transistors and 2671 capacitors. nagsteer.toml names that netlist
  as the core's extraction. Checked: swspread at tt gives 5.928 ps on it against 5.945 ps on
  signoff's unmerged extraction (the first layout), and glitch at tt runs in 102 s on one core.

## Convergence
- **"Timestep too small" at a falling CLK edge**: skew at ss_cold stopped at 130 ns (trouble
  reported at vd7#branch); the first glitch run at tt (old netlist) stopped the same way at 40 ns
  (xbias.pdi). Cause not isolated: the stop sits on a CLK fall, when the latches close;
  trapezoidal integration rings there. Fix: `method=gear` for every run ([spice] options); the
  same skew deck at ss_cold runs through 140 ns in 56 s with Gear.

## Benches
- **Control-block vectors lost between analyses** (cin, zout, dtiming first runs): a `let` vector
  belongs to the plot of the analysis that made it, so after the next `ac`, `tran` or `reset` it
  is gone ("no such vector vmid"). Fix: values that must outlive an analysis pass in `set`
  variables.
- **dtiming first cut moved D while CLK was falling** (ts = 2.5 ns put the D edge on the first
  CLK fall at 0.5 ns, so the reference delay was measured on a latch that had taken the new value
  early). Fix: ts <= 2 ns.
- **The first startup bench passed a dead bias**: it timed VBC against 90 % of VBC's own value at
  2 us, and a dead bias is its own end state (without the start-up device: VBC 0.16 V at 2 us,
  "met" at -10 ns; tt). Fix: the bench judges the function, the unit array current against 255 x
  the reference current actually delivered, prints no figure when that ratio ends below 0.5 (a
  dead bias gives ~1e-6), and times 90 % of the final current. A planted fault
  (tests/cases/no_startup.patch, a `[[fault]]` of signoff/nagsteer.toml) removes the start-up
  device, and the startup row must fail.
- **`.meas ... when v(vbc)='0.9*vbc_v'` stopped ngspice** ("Undefined parameter [vbc_v]") under
  signoff's HSPICE-compatible parsing: a .meas result is not a netlist parameter. Fix: the
  measures run in the control block, the threshold passed as `$&thr`.

## nagsteer_swcore (from its designer's notes, first cut, tt)
- **Break-before-make at the first try**: NOR2 pull-down L = 0.30 and AOI p-stack 0.84 put the
  gate crossing near 1.5 V, but a switch only conducts above Ck + Vt(body) ~ 1.5 V, so the cell
  current collapsed during the transfer (tail dip 80-118 mV). Fix: slow fall path (NOR2
  pull-down L = 0.6); tail dip 11-25 mV at tt in the designer's run.
- **Per-cell delay spread 15 ps** with drivers scaled as single wide devices x1/x2/x4/x8: the x1
  devices sit in another model bin and carry fixed perimeter and stack-node load. A width trim
  fixed tt (2.2 ps) but not the corners (ss_cold 23 ps, ff_hot 11 ps, opposite signs). Fix: every
  cell is built from identical x1 slices, so scaling is exact at every corner.
- **Ck = 0.54-0.57 V at ss_cold** with 0.4 um/unit switches (< 0.6 V for the cascodes). Fix:
  switches widened to 0.7 um/unit.

## nagsteer_bias (from its designer's notes, bias alone)
- **Wake bench ripple with trapezoidal integration**: the array current showed +-4 % ripple and a
  false 350 ns settling tail with VBN/VBC settled. Cause: trapezoidal ringing on an ideal 1-ohm
  switch. Fix: Gear (now used for every run).
- **No switch closes at a 0.86 V node at ss, 1.62 V** (pfet Vth 1.15 V at ss_cold). Fix: boost legs
  are cut at their sources (nfet at VSS, pfet at VDD); the PD tie VBN-IREF only holds DC.
- **First cut settled in 72 ns at tt** (24 VBN legs, 8 VBC sections, PMOS W = 20 L = 1): closing
  the boost pfet switches kicked PG up 0.2 V; the array kicked VBC by +0.69 V at PDS; the PDS delay
  came out 12 ns, not 5. Fixes in the current cell: 12 VBC sections, PMOS L = 0.5, a shorter PDS
  delay element.

## Linearity run time on the extracted core (review C1)
- **The start-up device at W = 0.42 (the kit's minimum width) stalled Newton**: with it every DC
  point fell back to gmin stepping (review C1). At W = 0.5 and with the switch core as its
  schematic, a 64-code sweep (tt, sample 1; ngspice on a copy of a signoff run folder with its
  .spiceinit) needed one fallback and 23 s; at W = 0.42 it had fallen back 58 times in its first
  70 s. With the new latch or the new switch-core schematic in place it needed 0 and 1.
- **On the extracted core every run passed 15 minutes** (linearity, tt, samples 1 and 2, signoff
  sim: the row had no value). Found by swapping parts on copies of the run folder: with the
  extraction in place of the schematic the same 64-code sweep fell back 46 times in its first
  minute; neither its capacitors nor its junction areas were the cause (removed, or set to the
  schematic's: 38 and 35 fallbacks in 45 s), and its devices equal the schematic's one for one. Solved with Sparse 1.3 in
  place of KLU, the sweep needed none (23 s), so KLU's pivoting on the flat netlist is the cause;
  but Sparse is slow on the whole sweep (3 minutes for sample 1) and sample 2 still fell back at
  most codes; KLU with pivrel = 0.5 helped on 64 codes and not on the whole run.
- **The kit's buf_2 on every pin made each fallback expensive**: dynamic gmin stepping then
  failed too and ngspice went on to true gmin and source stepping. With the pins fed through 1 kOhm
  from ideal levels (a driver's output resistance; at DC the pins draw no current) dynamic gmin
  stepping succeeds every time: linearity at tt, samples 1 and 2, ran in 5 min 22 s on two cores
  (176 and 270 fallbacks; DNL 0.109, INL 0.078 LSB at most), on the first filler layout. That is what the deck does now, with the
  gmin of 1e-11 S kept as a speed aid. Going straight to source stepping (gminsteps = 0) cut a
  14-point walk from 152 s to 44 s but not the whole run.
- **CI run F took 85 minutes** (5115 s, 8 cores), most of it in the 120 linearity runs at 4 to 8
  minutes each; three stray debugging simulations shared the machine for its first 28 minutes.
  Reordering the merged netlist's devices cell by cell cut the fallbacks of a 64-code sweep in
  its first minutes (7 against 51) but made the sweep slower overall; not adopted.
- **CI run G took 81 minutes** (4836 s, 8 cores, f25c13c): the 120 linearity runs took 30420
  core-seconds (134 to 456 s a run with eight in parallel; 34345 in CI run F), still falling back
  at most codes with this change's bias and array.
- **Newton fails on the extracted core even where nothing changes** (ngspice on copies of CI run
  F's run folders with signoff's .spiceinit). A sweep that holds code 0 at three points falls
  back at the two repeated points (ss_cold sample 1); with the switch core as its schematic, at
  none. Neither iteration limits (itl2 = 300 or 1000) nor tolerances change it, and the bias
  replaced by ideal sources changes nothing, so it is the conditioning of the flat netlist, not
  the bit flips. Latches replaced by ideal ones halve the fallbacks of a whole sweep (151 of
  270). Sparse 1.3 in place of KLU: no fallback at tt samples 1 and 11 (68 and 77 s), 15 at ss_cold
  samples 1 and 2, but every point at ss_cold sample 5 and ss_hot sample 7 (276 s and more), with
  DNL and INL within 4e-8 LSB of KLU's. A gmin of 1e-9 S clears the repeated point but not a
  whole sweep (212 to 237 fallbacks) and moves levels by up to 0.0077 LSB. A transient through
  the codes (50 ns a code) agrees with the sweep within 2e-4 LSB but takes 7 to 10 iterations a
  timepoint with 40 % rejected: no faster. None landed; the failing node is not yet named.
- **The merger turned half the devices the wrong way round.** Magic writes each transistor's
  drain and source in either order (of the 3364, 436 nfets with VSS as drain, 293 pfets with VDD
  as drain, half the switches with the tail as drain), and the merger put them in alphabetical
  order. Fix: layout/merge_fingers.py turns each device so that its source faces its rail
  (channel steps from VSS for nfets, from VDD for pfets; the outputs count as farthest), as a
  schematic draws it. On CI run F's netlists (ss_cold sample 1, ngspice on a copy of the run
  folder) the three-point repeated-code test then needs no fallback (3 before), and a 32-code
  sweep 6 fallbacks in 12.8 s against 32 in 27.7 s. With the bias and array of this change the
  runs still fall back at most points (linearity, ss_cold and tt, samples 1 and 2: 254 to 270
  fallbacks, 231 to 412 s each with four to eight runs sharing the machine; sim): the cause left
  is in the circuit's conditioning, not the netlist's order.
- **Every fallback first spent 150 Newton iterations that could not succeed.** When a DC point of
  the sweep fails its itl2 = 50 iterations, ngspice tries a plain operating point (itl1 = 100)
  before gmin stepping. With `itl2=20 noopiter` in the linearity deck, a 64-code sweep with the
  walk took 19639 iterations against 30694, with levels within 3e-7 LSB (ss_cold, sample 1,
  ngspice on a copy of a CI run folder of this change); a gminfactor of 100 on top gave no more
  (21690). Landed in the deck.
- **Twelve floating metal2 lines in the first filler layout**: the VSS fillers of the groups that
  start at row 2 were tied to a rail outside their own span. LVS does not see metal with no
  device; the extraction listed them as nets with capacitors only. Fix: each filler ties to the
  rail at its foot where no slice group lies below.
- **Every DC point was solved from scratch: the cause of C1.** signoff's .spiceinit sets
  `ngbehavior=hsa`, and in HSPICE mode the .dc sweep of ngspice-45 runs a full operating point at
  each step, from the junction defaults rather than from the step before. With `noopiter` that is
  gmin stepping at every step whatever the circuit. Shown on a two-resistor divider with the deck's
  options: it fell back at each of 4 points (92 iterations), and at none with `noopiter` removed
  (12) or with hs cleared (9). The linearity deck with bias, latches, clkgen and array all ideal
  fell back at 4 of 4 points at one repeated code, with the extraction or the schematic as the
  core alike (ss_cold, sample 1, ngspice on a copy of the run folder with signoff's .spiceinit).
  Every earlier probe of this section (tolerances, iteration limits, Sparse, the bin edge, device
  order, the repeated code) ran in that mode, where a repeated code is a cold start too; what
  they changed was how fast a cold start converges. Fix: the deck clears hs once the netlist is
  read (`set ngbehavior=a`, a blank circuit read with circbyline, `remcirc`), so each point steps
  from the one before. The netlist keeps its HSPICE-mode reading. Before and after (linearity,
  signoff sim, samples 1 and 2, two runs sharing two cores, the machine shared with other runs):

  | corner | before: s (fallbacks) | after: s (fallbacks) | largest level change, LSB |
  |---|---|---|---|
  | ss_cold | 335, 309 (267, 270) | 58, 79 (28, 48) | 4.9e-5, 1.7e-5 |
  | tt | 238, 177 (270, 270) | 65, 32 (34, 7) | 5.2e-5, 7.6e-5 |
  | ss_hot | 103, 201 (270, 270) | 23, 25 (6, 6) | 3.4e-5, 8.3e-5 |
  | ff_hot | 304, 330 (270, 270) | 29, 30 (6, 6) | 6.6e-5, 7.2e-5 |

  In all, 1997 s before and 341 s after. Over these eight runs DNL moved by at most 3.5e-5 LSB,
  INL by 1.1e-7 and the walk error by 7.1e-5. These changes sit within Newton's tolerance, and no
  row moved near its limit.
  Samples 1 to 12 at ss_cold after the change took 42 to 104 s each, with 13 to 50 fallbacks, none
  failed. Worst DNL was 0.212 LSB, INL 0.132 and walk 3.4e-4 (sample 11 for DNL and INL,
  sample 10 for walk; signoff sim, two at a time, 8 minutes in all).
- **The fallbacks left come from the bias.** With the bias as ideal sources, a sweep holding
  code 0 at four points fell back only at its first, cold point; with the real bias it fell back
  at one of the repeated points as well (ss_cold, sample 1, hs cleared, copy of the run folder). Not pursued. The start-up device note above and
  the bin-edge trap in the shared signoff notes were measured in HSPICE mode as well.

- **CI run I took 46 minutes** (2758 s for `make test`, 8 cores, dc47dc6): the 120 linearity
  runs took about 5500 core-seconds and the 120 model runs about 6500 (first to last file of each
  run folder), the simulation phase of signoff/nagsteer.toml 2285 s.
- **CI run K failed after 6187 s** (the CI of 37fd2f5; only the tail of its output is on record:
  SIGNOFF FAIL on the spec check, faults 1095 s). Its linearity runs were about three times slower
  than CI run I's. On a profile run of f741baf (signoff run -j 6, stopped after 62 linearity
  runs at tt) the runs took 77 to 581 s: time went with the fallbacks (7 to 98 a run, about
  2.5 s each) and 4 of 28 samples had points where dynamic gmin, true gmin and source stepping all
  failed and ngspice went on to a transient operating point, about 100 s each. itl2 = 50 alone
  (f741baf) did not clear them (sample 3: two). Bisected on sample 3 by sweeping the first N
  steps (ngspice on copies of the run folder): none up to step 140, the first between steps 141
  and 160, in the half where bits 7 and 6 are set. A full dump of the sweep shows the nodes between
  the two off pfets of each test select's OAI21 floating at 0.36 V, set by leakage alone. With
  `rshunt = 1e9` (1 GOhm from every node to ground), at itl2 = 20 or 50, no point failed its fallback in samples 1, 3,
  5, 9 and 11 (sample 11: 581 s, 94 fallbacks, two transient operating points before; 144 s and
  51 fallbacks after, four runs sharing the machine); the outputs moved by up to 0.011 mV, a gain,
  and by at most 3e-4 LSB off a straight line. The VBN gate of the PDS ramp sources, taken to IREF
  or to VDD in a copy, changed nothing that mattered (18 and 15 fallbacks over 176 steps against
  15); the core's capacitors removed changed nothing (DC). The commit before this issue's changes
  (c64ffaf) ran sample 1 in 101 s with 34 fallbacks against 126 s and 40 now, with rshunt.
- **The power run came within 5 minutes of its time-out** (CI run L: 2087 s against 40 minutes,
  tt, eight runs sharing the machine; 19.5 minutes in CI run I). A slower CI machine would fail it
  on the time-out alone. Fix: the time-out is 60 minutes; the bench is unchanged.

## nagsteer_bias, review repairs
- **Full scale 3 to 7 % low** (review C8; fullscale bench, signoff sim: -6.8 % ss_cold, -4.5 %
  ss_hot, -3.2 % tt, -0.6 % ff_hot). Two losses at ss_cold: the PMOS diode runs at Vsd 1.25 V
  while its outputs run at 0.74 V (VBN legs) and 0.43 V (VBC sections), -3.9 %; PG sits at
  0.37 V, so the reference legs' NMOS cascodes are in triode (Vds 0.094 V), -1.5 %. Attempt 1: every
  PMOS mirror device at W = 20, L = 0.25 a 10 uA with a cascode of the same size, gate PC from a
  weak pfet diode at 5 uA with 1.7 pF to VDD. Full scale -1.6 to +0.1 % at the four corners and
  start-up 174 to 533 ns, but every linearity run passed 15 minutes (tt, samples 1 and 2, with
  the buf_2 pins and KLU above) and the cascode margin at ss_hot went to -9 mV. Not landed then.
  Attempt 2, landed: the same cascoded mirror on the diode and the VBN legs; the VBC sections
  keep plain pfet outputs (below), and the VBC keep-alive section is a quarter of a unit (5 uA):
  with a half section uncascoded, pd_current came to 60.2 uA at ff_hot (powerdown, sim, with the
  W = 12 cascode below), against 54.1 uA now (CI run G).
  Full scale -1.65 % ss_cold, -1.06 % ss_hot, -0.83 % tt, +0.15 % ff_hot (fullscale bench, sim).
- **Cascoded VBC outputs made every DC point fall back to gmin stepping**: with the pfet
  cascodes on the VBC sections, a 32-code sweep (ss_cold, sample 1, ngspice on a copy of a run
  folder) fell back at 32 of 32 points in 52 s; with the VBC outputs plain, at none, in 8 s.
  Replacing the PC generator by an ideal source, a capacitor for its MOS capacitor, or the
  mirror's L = 0.25 by 0.3 or 0.5 changed nothing. Cause not found; fix: no cascode on the VBC
  outputs (VBC only sets X, and the triode bottoms are sized with the real section current).
- **PC leg at 2.5 uA stopped the wake-up at ss_cold**: to win back power-down current the PC
  diode's leg was halved, but the wakeup bench at ss_cold then ended 0.52 LSB off its final level:
  PC, holding 1.7 pF, likely recovers from the boost cascodes' kick too slowly on 2.5 uA (not
  probed). Fix: back to
  5 uA, with the weak diode at W = 1 (from 0.5), which lifts PC to 0.33 V ss_cold .. 0.87 V
  ff_hot (probe of the fullscale deck, code 255, sim).
- **Margins** (review C9; margin bench, signoff sim, codes 0 and 255 alike by symmetry): the unit
  source sat 94 to 98 mV above its vdsat at tt, ss_cold and ff_hot, 106 mV at ss_hot, where the
  cascode had only 14.5 mV. At ss_hot and code 255 the tail sits at 0.646 V, the source's vdsat is
  0.319 V and the cascode's 0.224 V: 104 to 120 mV were left for the two together, however VBC is
  set. Fix: a cascode of lower vdsat, with its replicas in the bias, and the VBC generator's
  triode bottom shortened to move X down. Tried (least margin over the four corners, sim): W = 8,
  L = 0.5 with the old bottom, 46 mV (X rose 55 mV); W = 12, L = 0.5 with the bottom at L = 1.55,
  105.5 mV; W = 12, L = 0.35 as two fingers, bottom at L = 1.5, 105.6 mV, and 114 mV once the VBC
  outputs lost their cascodes (bottom 1.3). The W = 12 cascode was not landed: with it the
  linearity runs fell back at most points (ss_cold, samples 1 and 2, 183 fallbacks and more,
  past 270 s with two in parallel), and a 32-code sweep fell back at 17 to 22 points with
  W = 6 to 12 against 7 with W = 4 (old bias; nf and bin made no difference). W = 4, L = 0.35 left 87 mV
  (bottom 1.45). Landed: W = 4.8, L = 0.3, bottom at L = 1.52: margins 119.2 tt, 102.1 ss_cold,
  101.3 ss_hot, 140.0 mV ff_hot; cascode vdsat 0.079 to 0.120 V. Z0 of a unit cell 356 to 505
  MOhm at DC and 3.42 to 4.14 MOhm at 19 MHz (zout, sim). The row is met by 1.3 mV at ss_hot:
  mismatch is not in this row's run.
  The margin bench first stopped on a singular matrix: it probed the switch core by its schematic
  names, which the extraction inside nagsteer_core does not carry (signoff renames only a drawn
  cell placed in the deck itself). Fix: the flat names, xsw.xc0_gp.
- **Wake-up excursion** (review C12): not removed. A slow PDS fall (a 40 uA pull-down referenced
  to VBN) lifted the dip of IOUTP from 0.82 to 1.27 V at tt, but the drivers' gain still snaps the
  switch gates on, VBC is still kicked to 1.68 V and the switches came on 31 ns after PD. Holding
  the cascodes off in power-down (VBC to VSS, an inner VBC for the bias) left VBC at 0.48 V 27 ns
  after PD and IOUTP fell below its final level, and it would no longer open the switches in
  power-down as the specification asks. The wake_peak row holds the excursion below 1.2 V.

## Latch and carry timing, on the extracted core
- **The latch missed review R6 on the extracted load** (131 fF a port against 68 fF on the
  schematic): load-dependent delay 98 ps at ss_cold, 69.5 ps at tt, against 55. Fix: output stage
  2.5 times wider (n 9, p 24), first stage scaled with it; now 29 to 46 ps (latch bench).
- **Scaling the buffers evenly moved the Q/QB offset**: the rising output led the falling one by
  83 ps at ss_cold, against 35. Fix: a weak first-stage nfet (1.8 against 7) and a stronger
  cross-coupled NAND; about 40 ps, CLK to Q 574 ps.
- **The stronger latch doubled the carry glitch** (0.364 to 0.674 pV.s at tt, glitch). The old
  latch's lead on bits 0 and 1 had cancelled a lag of bits 2 to 4 from the core and the array
  (by current centroid bit 2 lags bit 7 by 16 to 23 ps, bit 3 by 8 to 13, bit 4 by 4 to 5; by the
  50 % point a few ps), which looks like the tail charge of the small cells. It stays within the
  1.5 pV.s of the stretch row at every corner.
- **The skew bench's probes failed on the extraction** (singular matrix at the probe's E source):
  the same naming fault as the margin bench. Fix: the flat names.
- **CLK to switch gate is 790 and 801 ps at ss_cold and ss_hot** against the 0.6 ns of the settle
  budget (settle bench, clk_gate_ps); about 575 ps of it in clkgen and the latch. The settle row
  holds with 3 ns to spare.

## Output and supply benches
- **zout measured the tail** (review C7): sources held every tail at 0.75 V. Fix: the test
  voltage at IOUTP through the cell's own switch, the output at mid-scale (VDD - 127.5 mV), the
  tails free; the switch current read through a probe device. A unit cell gives 281 to 699 MOhm
  at DC and 3.46 to 4.16 MOhm at 19 MHz over the four corners (zout, signoff sim); on the
  schematic at tt 710.7 MOhm and 2.86 MOhm, against the review's 668 and 2.88. Most of the
  switch's 2.1 to 2.4 fF is drain junction and overlap that stays on IOUT in either state: the
  part that moves with the code is printed apart (z0_step).
- **Power-down current rose from 50.7 to 57.5 uA** (powerdown, ff_hot) when the latch output
  stage grew: the eight latches leak 13.2 uA against 6.4. Split by block (one supply source a
  block, on a copy): bias 24.2, latches 13.2, switch core without its dummies 8.0, dummies 5.6,
  clkgen 1.1, the sequencer's four synchroniser flops, enable gate and clock gate 5.4 uA.
  Leakage of switches, array and logic is 27.8 uA against its 15 uA budget; the row holds with
  2.5 uA to spare.
- **The res and cap crossings test nothing here**: ss with res and cap low gives figures equal to
  ss_cold, ff with them high equal to ff_hot. No kit resistor or capacitor lies in a simulated
  path, and the extracted and estimated wire capacitances are plain capacitors that the corner
  does not scale.

## Known repetition
- measure/swspread.py times a cell by the 50 % point of its current's share on IOUTP, and
  measure/skew.py by the centroid and 50 % point of each rail's step: two measures of one kind,
  written by two hands. They are not merged yet; the swspread row and the skew figures each
  have their own known-answer tests.

## Crossings (review C4)
Each block's shortest bench once at each crossing of the specification's ranges (signoff sim
with the corners of benches/crossings.corners, 0 samples, on the circuits of the day; the glitch
and swspread runs on the first filler layout, the others on the switch core before the fillers,
the bias as committed). Every row holds at every crossing.

| bench | ss 1.98 V -40 C | ff 1.62 V 85 C | ff 1.98 V -40 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|
| startup, t_up (ns, <= 1000) | 220.3 | 253.1 | 185.1 | 509.9 | 172.5 |
| dtiming, setup / hold (ps, <= 100 / 300) | -112.8 / 128.9 | -128.6 / 120.6 | -92.0 / 98.9 | -160.0 / 182.6 | -100.5 / 96.5 |
| swspread, cell spread (ps, <= 3) | 1.25 | 2.10 | 0.23 | 1.38 | 2.13 |
| zout, at DC / 19 MHz (MOhm) | 974 / 4.15 | 333 / 3.52 | 644 / 3.75 | 559 / 4.16 | 661 / 3.46 |
| powerdown (uA, <= 60) | 27.3 | 41.9 | 28.7 | 25.7 | 57.5 |
| glitch (pV.s, <= 3) | 0.759 | 0.563 | 0.727 | 0.858 | 0.619 |

`make crossings` runs the same benches at the same crossings into build/crossings.

## Test-mode sequencer
Figures from `bash flow/run.sh` (the flow bench, its own Liberty corners) and `bash tb/run.sh`
(the seq bench), or from hand ngspice decks kept outside the tree, as named: the routed netlist
alone (build/flow/nagsteer_seq.spice) at ff, 1.98 V, 85 C, CLK at 100 MHz through 100 ohm,
PD high, TEST_EN low, mean I(VDD) from 100 to 300 ns.
- **The first routed block put eight clkbuf_8 on CLK itself**: the tree builder's root, leaf and
  two latency-balancing buffers toward the clock gate's branch. CLK keeps running in power-down,
  so each would have been clocked there, against review R7's four flops and one clock gate. Fix:
  the tree is built on the gated walk clock only (CTS_ARGS in flow/config.mk); CLK drives its
  five sinks directly, and the project row seq_pd_clocked counts them on the routed layout.
- **The reset test was blind in RTL**: with the walk register's asynchronous clear removed (a
  scratch mutant), the decoder's if chain read the unknown state as all-off, so T stayed 0 and
  reset_unknown 0. Fix: the bench watches the state register too, and the flow runs the same
  bench on the routed netlist, where the kit's cell models carry the unknown to T.
- **The first synchronisers doubled the sequencer's power-down current**: 7.71 uA against 5.35 uA
  for the six stand-in cells of the powerdown bench (hand decks above). Their first flops took a
  constant 1 at D while held in reset, and paid for it on every CLK edge; with CLK stopped the
  routed block draws 0.013 uA, so all of it was clocked. Fix: each first flop samples its own
  pin (TEST_EN, or PD inverted), which is low while the reset holds; 5.36 uA.
- **Removal at the enabling edge is timed although it cannot fail**: the walk register's clear is
  released one CLK edge before the clock gate passes an edge, yet OpenSTA checks removal at that
  edge, and the flow put two hold buffers (dlygate4sd3_1) on the enable. No exception was taken;
  the worst hold slack, 0.121 ns at ff, -40 C, is that removal path.
- **Run times** on this machine, 2 cores: seq bench 0.7 s (signoff sim, RTL, 94 states), flow
  bench 69 s (signoff sim; the stock flow 58 s of it), the transistor-level walk of the routed
  netlist at tt about 50 s for 230 ns (hand deck, CLK at 100 MHz, PD falling at 20 ns and
  TEST_EN rising at 32 ns). That walk read all-off for five edges, cells 0 to 11, all-on and
  all-off again, sampled 9 ns after each edge.

- **The planted walk fault was not counted as caught in CI run H** (clean clone of 1996479):
  the sequencer bench ended with $fatal on a failure, so on the patched copy the seq bench exited
  1 and gave no figure, and signoff counts a crash as no catch. Fix: the bench prints its failures
  as figures and ends normally; tb/run.sh fails only when no figure was printed, and `make seq`
  checks the figures itself. In CI run I the fault is caught by seq_failures.

## Top level and the transistor-level walk
- **The walk's levels at 100 MHz missed the seqwalk row by twice its limit**: with the
  sequencer's routed cells clocked at 100 MHz, the mean of vd 6 to 10 ns after each edge was up to
  0.108 LSB from the bench-driven walk at DC in the first walk (0.131 in the second; seqwalk at tt,
  signoff sim on a scratch configuration, reltol 1e-4, 10.4 minutes). The error decays by about
  three times every 10 ns after a large step (all-on, cell 7, the TEST_EN rise): the bias returns
  VBN and VBC to their DC points with a time constant of about 10 ns, as its budget allows. Fix: the
  bench clocks the walk as a tester does, one state every 40 ns, and reads each level over the
  last 10 ns: 0.0027 LSB at tt, but 0.039 LSB at ss_cold, where the error after a large step is
  three to five times larger and decays with about 7 ns (0.77 LSB 10 to 15 ns after the all-off
  edge that follows all-on; signoff sim). With 50 ns states read over their last 12.5 ns: 0.013
  LSB at ss_cold (signoff sim, 5 minutes 27 seconds). The PD and TEST_EN pulses run at 100 MHz in
  the same record. The tester procedure in the datasheet keeps the 50 ns. The tail is larger in
  test mode than in service (the settle row's full-scale steps are within 0.5 LSB after 1.71 ns
  at ss_cold); its cause in the test-mode path of the drivers was not probed.
- **reltol 1e-4 made the walk's transient three times slower** and was not needed: at 1e-3
  (signoff's default) the all-off level before TEST_EN rises matches the DC walk's to 4e-5 LSB
  (seqwalk at tt, the run above with 40 ns clocks, 3 minutes 46 seconds).
- **The kit's cells of the routed sequencer were missing from the decks**: signoff supplies a kit
  cell only for an instance in the deck itself, not inside an included netlist ("unknown subckt"
  on the first powerdown run on the top level). Fix: the generated netlist includes the kit's
  SPICE library; ngspice ignores the second definition of a cell that the deck also uses.

- **The power bench took 19.5 minutes on the top level**, against 11 minutes on nagsteer_core
  alone (power at tt, signoff sim, the machine shared with other runs; 10.827 and 10.819 mW), and
  its time-out was 20 minutes. The cause of the slower steps with the sequencer's standard cells
  in the deck was not probed. Fix for now: a 40-minute time-out; in CI run I the bench took about
  20 minutes, in parallel with the sampled runs.

## Real-number model (model/, benches model and model_glitch)
- **Z0 from the switch probes was noise under mismatch** (model, tt, sample 2, first cut): the
  probes' conductances at 10 Hz came out between -2.9e-6 and 7.2e-6 S, of either sign, against
  the 2.2e-9 S of a unit. Cause: each probe copy draws its own mismatch, so its small-signal
  current no longer cancels against the real switch's tail movement. Fix: Z0 from the real
  devices alone. A sense source carries the current into IOUTP, and each bit's admittance is that
  at code 127 less that with the bit cleared (one .ac each, at mid-scale). The probes stay for
  the transient, where only their large-signal current is used.
- **The model read vdd as 0 V and ran on** (measure/tests/test_model.py, first run): Icarus 13
  compares strings in `if` but not in `case`, printed "VVP ERROR" for each key and exited 0.
  Fix: an if chain, and the runner fails on any "error" or "fatal" in the simulator's log.
  Icarus also refused unpacked array parameters (functions stand in for them) and the names
  `cell` and `before`, keywords of the language.
- **Pure delays gave the model half the extracted glitch** (model_glitch, tt): 0.425 and -0.184
  pV.s against 0.654 and -0.388 on the transistors (agreement 0.458). The charge that each switch
  pair draws through its capacitances, read from the probes' terminal less channel current after
  each edge, puts +-0.122 pV.s on vd at the carry. With it as a jump of q / C on each output at
  the switch event the model gives 0.584 and -0.348 pV.s (agreement 0.140). The last 0.07 pV.s
  is not placed; the t_lat of the two runs differs by 23 ps, worth 2 mV x 23 ps = 0.05 pV.s.
- **Cell delay spread 21.6 ps against the 5 ps budget of the sfdr row** (model, tt): cell 2 lags
  cell 1 by 21.6 ps rising and 22.0 ps falling, the small-cell lag that the skew bench shows too.
  The budget is missed, but the model's SFDR at tt is 65.01 and 64.99 dBc (samples 1 and 2)
  against 64.99 dBc for an ideal 8-bit quantiser on the same tone: at 1 to 4 LSB the spread is
  below what the quantisation shows. Not mended. At ss_cold the worst of 30 samples (sample 18)
  gives 61.32 dBc, its spur the second harmonic (bin 778): there the bit-7 cells fall 1 to 41 ps
  after they rise (C8 956 and 990 ps, C11 965 and 1006 ps), an even-order error, against 65.0
  dBc at sample 1 with the same spread. The row holds with 13 dB to spare. These delays were read
  from probe copies of the switches; the next two notes separate the probes from the cells.
- **Run time** (one core each, two runs sharing the machine): model 58 s a sample at tt (12 s
  deck load, walk 9 s, eight .ac and the 20 ns transient 28 s, Icarus and the spectrum 9 s,
  from the files' times in the run folder) and 57 s at ss_cold; 30 samples took 12 min 35 s at
  tt and 15 min 56 s at ss_cold on two cores. model_glitch 126 s at tt, most of it benches/glitch.sp (signoff sim, tt).

## Bias loop (review B2; benches bias_loop and iref_step)
- **What the benches show.** The loop IREF -> reference legs -> PG -> VBC -> master cascode gate
  never reaches unity gain. Broken at the master cascode's gate on the whole core at code 255,
  with a voltage and then a current injected there (Middlebrook's double injection), the largest
  |T| from 10 Hz to 10 GHz is 0.0318, 0.0339, 0.0384 and 0.0298 awake and 0.0360, 0.0409, 0.0447
  and 0.0297 in power-down at tt, ss_cold, ss_hot and ff_hot: a gain margin of at least 27.0 dB,
  no unity crossing, so no phase margin exists to print (bias_loop, each corner, signoff sim). At
  DC T is real and positive, so the feedback is negative. Awake, |T| peaks slightly near 4 to 5
  MHz (0.0318 against 0.0303 at DC, tt); in power-down the array's 255 gates hang on IREF through
  the PD tie and |T| falls from about 100 kHz.
- **Voltage injection alone reads 7 to 15 times high from 1 to 10 GHz**: at 1 GHz, awake, tt,
  -v(VBC) / v(gate) is 0.0020 where the combined T is 0.00029, the rest being feedthrough of the
  injection through the master cascode's gate capacitances (bias_loop, tt). The current
  injection takes it out. Awake, below 10 MHz, the two agree within 1 %; in power-down they
  differ by 5 % already at 1 MHz.
- **The reference legs' cascodes close a second path of the other sign.** VBC also drives the
  gates of the reference-leg cascodes, whose sources move their mirror devices' drains: more VBC,
  more current out of PG. With those gates moved to the break as well, T at DC is -0.0018 (the two
  paths nearly cancel, as the legs match the master), and its largest value is 0.057 at 45 MHz
  awake and 0.018 in power-down (ngspice on a copy of the bias_loop tt run folder, signoff's
  start-up file, gates of XMKRC and XMBRC also on the break). The rows break the master's gate
  alone, the loop the plan names.
- **IREF steps of +10 and -10 %** through the host's pfet mirror (1 ns edges at its input): the
  array current overshoots by 0.092, 0.043, 0.073 and 0.106 % of its step at tt, ss_cold, ss_hot
  and ff_hot, does not ring, and is within 0.5 LSB of the new full scale 45.7, 39.9, 52.4 and 50.4
  ns after the step (iref_step, each corner, signoff sim; the final levels come from operating
  points at 22 and 18 uA). The array current is judged because the outputs carry it. VBC
  overshoots its own 25 mV move by 4.0 to 6.1 % and returns over about 100 ns (iref_step, same
  runs). Cause: PC, the cascode gate of the PG diodes, held by 1.7 pF and set by a 5 uA leg, moves
  14 mV over about 100 ns, so PG overshoots by 5.9 % and the VBC sections, which
  have no cascode, follow it (ngspice on a copy of the iref_step tt run folder with PC and PG
  saved). The VBN outputs share PC with their diodes, so VBN and the array current do not see it
  (VBN overshoot 0.045 % at most). No change.
- **The probe never edits the cell.** The bias_loop command reads nagsteer_bias from the netlist
  that signoff hands it and moves the gate of the one device whose drain is IREF and gate VBC; a
  bias with none or two such devices stops the bench instead of probing the wrong one. Edits to
  the bias's logic section pass through unchanged.
- **Run time**: bias_loop 10 to 18 s of ngspice a corner (four .ac of 181 points, each after its
  own operating point), iref_step 38 to 51 s (two operating points, two 600 ns transients),
  from the run folders' file times, two runs sharing the machine.

- **Cell timing read from probe copies that drew their own mismatch** (review B4). Each cell's
  delays and switch charge came from a copy of its switches driven by E-sources from the real
  gate, tail and output, and each copy drew its own threshold; cells 8 to 11 took the mean
  conductance and capacitance of cells 5 to 7. Fix: the characterisation finds each cell's own
  switches in the extracted core (a kit nfet between IOUTP or IOUTN and the tail Ck), puts a 0 V
  sense in series with each at its output in a copy of the netlist, and reads the delays from the
  switches' own channel current and the charge from the sense less that current. Each cell's
  conductance and capacitance is the admittance into its own IOUTP switch on less that off, from
  an .ac at code 127 (cells 0 to 7 on) and one at 128 (cells 8 to 11 on), two .ac runs in place of
  eight. At tt, with no mismatch, the delays agree with the probes' within 0.01 ps (spread 21.56
  against 21.56 ps rising) and the coupled area is 0.122 pV.s in both (model_glitch, tt, signoff
  sim, before and after). Under mismatch, at ss_cold:

  | sample | spread rise, ps | spread fall, ps | largest delay change, any cell / 32-unit cells, ps | fall - rise of cells 8, 9, 10, 11, ps | sfdr, dBc |
  |---|---|---|---|---|---|
  | 1 | 38.8 -> 39.7 | 43.5 -> 40.0 | 4.9 / 3.2 | 4.6, -3.7, 30.2, 13.6 -> 6.5, -3.9, 29.8, 12.2 | 65.014 -> 65.014 |
  | 2 | 30.0 -> 31.1 | 50.4 -> 54.6 | 2.5 / 1.4 | 7.5, -17.4, 22.6, -2.0 -> 7.3, -17.5, 24.2, -4.0 | 64.985 -> 64.985 |
  | 3 | 45.4 -> 47.0 | 39.4 -> 35.4 | 3.9 / 2.5 | -28.8, -24.9, 21.9, 14.3 -> -29.3, -27.0, 22.3, 13.6 | 64.960 -> 64.960 |
  | 4 | 44.4 -> 42.2 | 44.7 -> 43.9 | 3.3 / 2.1 | 0.8, 0.9, -7.7, -5.9 -> 1.0, 1.8, -9.7, -4.5 | 65.005 -> 65.005 |
  | 18 | 46.9 -> 54.9 | 43.6 -> 40.1 | 6.9 / 1.7 | 33.4, 29.7, 0.9, 41.4 -> 33.8, 29.4, 0.8, 41.8 | 61.316 -> 61.307 |

  So the probes moved a cell's delay by at most 7 ps (the one-slice cells 0 to 2) and a 32-unit
  cell's by at most 3.2 ps: the spreads (30 to 55 ps here) and sample 18's 34 and 42 ps bit-7
  rise/fall differences are the cells' own, and the worst SFDR is not a probe effect. The probes'
  switch charge was off more (coupled area 0.071 against 0.107 pV.s at sample 1). Runs: before,
  samples 1 and 2 from `signoff sim signoff/nagsteer.toml model --corner ss_cold --samples 2`;
  after, samples 1 to 4 from the same with `--samples 4`. signoff sim draws samples 1 to N and
  cannot run one alone, so samples 3 and 4 (before) and 18 (before and after) ran the model
  command by hand in a folder holding a copy of a sample's header.spice with its seed set to the
  sample's number, the same cells.spice and signoff's .spiceinit; the old code came from
  `git archive` of c64ffaf. Such a copy gives signoff's own sample 1 exactly (sfdr 65.0145 dBc
  both) and CI run I's sample 18 (61.3164 against 61.316 dBc).
- **Cells 8 to 11 are not like cells 5 to 7 at 19 MHz.** With each cell read on its own, cell 11
  moves 5.2 fF with the code against 14 fF for cells 8 to 10 (ss_cold sample 1), so its unit Z0 at
  19 MHz is 34.6 MOhm against 16.2 to 19.2 MOhm for cells 5 to 10 at tt (model_glitch, tt). Its
  tail couples 13.4 fF to IOUTP in the extraction against 4.6 fF for its neighbours; that current
  circulates through its switch while the cell is on and leaves IOUTP while it is off. Every cell
  stays far above the 1 MOhm of the budget; the mean of cells 5 to 7 that cells 8 to 11 took hid it.
- **The merged extraction gives each cell's driver the mismatch of one slice.** layout/merge_fingers.py
  merges a cell's parallel slices into one device with m, and the kit draws one threshold a
  device, scaled by 1/sqrt(l w mult) with mult = 1: a 32-unit cell's eight slices then mismatch as
  one. Rerun of sample 18 at ss_cold (by hand as above, the code of this note) with `mult` set to m
  on the core's 282 merged devices: the bit-7 rise/fall differences fall from 33.8, 29.4, 0.8 and
  41.8 ps to 13.9, 11.9, 2.7 and 16.5 ps, and sfdr from 61.31 to 65.01 dBc, the quantisation
  limit. The worst sample of the sfdr row thus comes from the merge, not from the circuit. Fix:
  layout/merge_fingers.py now writes mult = m beside m, so a merged device's draw is the mean of
  its fingers' (CI run L's figures).
- **Run time of the sampled characterisation after the B4 fix**: 48 to 65 s a sample at ss_cold
  against 71 to 76 s before (from characterise.sp to the end of command.log in the signoff sim
  runs above, one core, the machine shared); side by side by hand, 53 and 56 s against 64 and
  66 s (samples 18 and 1). The probes (24 transistors, 72 E-sources) and six .ac runs are gone.
- **The model restored every switch at once when PD fell** (review B7), and moved a cell in test
  mode as it does in service. Fix: forms. The model_glitch bench runs a second deck, code 255,
  from the power-down state (latches set by .ic) with PD falling in the CLK low phase, then test
  mode from all-off to all-on at 10 ns and back at 60 ns, and fits to each step a delay and four
  current terms a_j e^(-s / tau_j) on the output the cells join and b_j on the one they leave,
  passed through the model's own output pole. What was tried (tt, fits on one record of the
  second deck run by hand with signoff's .spiceinit; wake-up time and peak of the fitted model
  against the transistors' 37.76 ns and 698.8 mV):

  | fit | wake time, ns | peak, mV | why not |
  |---|---|---|---|
  | three terms, free time constants | not run | not run | two test-mode terms met at one time constant with amplitudes of +-13460 |
  | three terms, each time constant 3 x the one before | 38.47 | 444.9 | the tail takes the terms, and the spike of the tails' recharge is cut by a third |
  | four terms, ratio 2, weight 3 % of the distance from final | 37.78 | 574.7 | test-mode fall settling 2.70 against 2.25 ns |
  | five terms, ratio 2, weight 2 % | 38.03 | 666.3 | terms of -24, +46 and -26 cancelling; 62 s a fit |
  | four terms and a charge drawn at once | 38.54 | 418.5 | a jump decays with the output pole, unlike the recharge |
  | four terms, ratio 3, weight 5 %, the peak point weighted ten times | 37.96 | 692.6 | landed |

  The transistors' record is read every 10 ps for 5 ns after the event and every 100 ps after,
  so a fit takes about 1 s. model_glitch figures, transistors against the model: wake-up 37.76
  and 37.96 ns, peak 698.8 and 692.6 mV, test-mode settling 2.23 / 2.25 ns and 2.27 / 2.12 ns, the
  error 10 ns after a step 0.109 and 0.108 LSB (tt); wake-up 44.29 and 44.28 ns, peak 521.2 and
  511.0 mV, test-mode settling 16.55 / 12.14 ns and 16.84 / 11.62 ns, error 1.19 and 1.07 LSB
  (ss_cold); wake-up 48.25 and 49.59 ns, peak 496.2 and 604.8 mV, test-mode settling 6.48 / 3.08
  ns and 4.40 / 2.96 ns, error 0.358 and 0.315 LSB (ss_hot); wake-up 32.91 and 33.60 ns, peak
  839.1 and 867.4 mV, test-mode settling 1.85 / 1.52 ns and 1.63 / 1.58 ns, error 0.013 and 0.012
  LSB (ff_hot; each a signoff sim of model_glitch at one corner). ss_hot is the worst fit: the
  peak 22 % high and the test-mode rise 2.1 ns early, where the tail lingers near the 0.5 LSB band
  so that a small difference moves the settling time far; not pursued. The glitch agreement is
  0.140, 0.109, 0.175 and 0.152 at tt, ss_cold, ss_hot and ff_hot (0.140437 at tt before). model_glitch takes 4 min 34 s at tt against 3 min 30 s (signoff sim, one core, the
  machine shared): the second deck is 62 s. The sampled model bench does not run it. The form is
  built on today's wake-up circuit; the wake pulse of the redesign needs only a new fit.
- **The model started with both outputs at VDD** (measure/tests/test_model.py, first run of the
  B7 change): the cells' side was read through a combinational copy that Icarus had not yet
  evaluated when the model settled at time 0. Fix: the model reads the steering word itself.


## Mode changes: wake-up and test mode (review B1, B3, P1, P4)
- **Wake pulse.** At wake-up the tails, held at 0 V in power-down, recharge to 0.8 to 0.9 V. The
  switch core now holds both switches of every pair on while WAKEB is low, so that charge and
  the array's current come from both outputs alike and vd stays at 0. The bias makes WAKEB: low
  at once when PDS rises, high a wake pulse after PDS has fallen (a low-threshold inverter on
  PDS, a starved inverter with a MOS cap, two buffers). In each test select, WAKEB is the third
  input of the two OAI21 gates: TSELP = !((TN | TEB) & WAKEB), TSELN = !((TD | TEB) & WAKEB).
- **First cut: WAKEB timed from N2, not from PDS** (wakeup bench, schematic core, tt, by hand on
  a copy of the run folder). With PDS made to fall slowly, WAKEB rose 1.5 to 7 ns before the
  switch gates did, so the switches went straight to the code and drew the tails' charge from
  IOUTP alone (IOUTP down to 1.18 V, vd 370 mV past final). Fix: WAKEB counts from PDS itself,
  through the low-threshold inverter, so it cannot rise before PDS is nearly down.
- **Fast PDS: a 630 mV dip on both outputs** (same run, PDS from the W=3 NAND, 0.5 ns fall). The
  gates of all 130 slices rose within about 0.3 ns and the tails drew about 12 mA from each
  output for a few hundred picoseconds; VBC was kicked from 1.01 to 1.45 V. Fix: PDS falls as a
  ramp, pulled down by four unit current sources on VBN (about 80 uA into about 0.5 pF), so the
  gates rise over about 1 ns: each output then dips about 300 mV below VDD at tt, 25 mV past its
  full-scale level at ss_cold (schematic core, signoff sim). A clamp of L = 0.6 in the slice,
  tried to soften the gates' rise further, changed the dip by 7 mV and was not kept.
- **Release through a strong WAKEB: 60 mV excursion at ss_cold** (wakeup bench, schematic core,
  signoff sim). At the end of the pulse the off-going switch of every pair turns off at once and
  all their gate charge couples into one output, a negative spike of vd with nothing to cancel
  it. Fix: WAKEB's pull-up is weak (W=0.42 L=3), so WAKEB ramps and the test selects let go one
  after another: 29.8 mV at ss_cold (same bench), at the cost of about 3 ns of wake-up time.
- **Test path of unequal depth** (review B1). TSELP was NOR(TB, TEB), one inverter later than
  TSELN = NOR(T, TEB), and its rise came through two series minimum pfets. Now TN = INV(T) and
  TD = T through an always-on pass gate leave T at the same depth, and each OAI21 rises through
  W=2 pfets and falls through a W=0.42 L=0.5 nfet: the on-going switch leads, as in the data path.
  T itself comes from flops in the sequencer (registered from the decoded next state), so the
  0111 to 1000 decode hazard never reaches the switches.
- **Entry into test mode broke before it made: 179 mV tail dip** (tails bench, schematic core,
  tt, cells 5 to 7, code 127 to all-off). TEB acted on the slices' data path directly (the
  off-going gate two stages after TEB) and on the on-going one through the test select (three
  stages). Fix: the slices take TEBS, which falls a delay after TEB; 23 mV. That made the exit
  break before it made (233 mV at tt, cells 8 to 11 from all-on to code 127): TEB now rose
  faster than TEBS, whose load is four times larger. Fix: TEB = NOR(TEST_EN, TED) and TEBS =
  NAND(TEST_EN, TED) with TED a delayed copy of TEST_EN, so each edge reaches the on-going side
  first; 9 mV at the exit, 23 mV at worst over every step at tt and 17 mV at ss_cold (tails,
  schematic core).
- **The tail dip of a test step is read against the tail's level just before the step**, not one
  period earlier as at the carry: steps 10 ns apart put the previous step's transient in that
  period (a 96 mV false dip at the off to cell 6 step at tt).
- **Depth alone is not the fault that matters.** With the new sizes kept and only TSELN's gates
  taken back to T (one stage early), the worst test-step dip stays 23 mV at tt (tails, schematic
  core); with the old test select's sizes as well (minimum series pfets, short pull-down) it is
  191 mV. The planted fault restores both.
- **On the drawn core the weak WAKEB pull-up was too slow** (wakeup bench on the extraction,
  signoff sim). The WAKEB line carries about 0.1 pF of wire on top of 0.11 pF of gates, so with
  W=0.42 L=3 WAKEB took 70 ns from 10 to 90 % at tt and wake-up took 72.8 ns at tt, 107.6 ns at
  ss_cold and 102.5 ns at ss_hot, past the 100 ns limit, with an excursion of 0.2 to 2 mV. L=1
  gave 65.7 and 63.4 ns at tt and ss_cold (excursion 5.6 and 4.2 mV). Landed, with PDS starting
  sooner (N1's pull-down L=4 to 2), eight unit sources on the PDS ramp instead of four, a shorter
  wake pulse (N3's cap W=2 to 1) and the pull-up at L=0.5: 46.2, 43.9, 37.8 and 54.1 ns at tt,
  ss_cold, ss_hot and ff_hot, excursion 4.2, 5.8, 1.7 and 14.9 mV. On that circuit at tt PDS starts
  to fall 3.5 ns after PD, the tails recharge from 11.8 to 12.6 ns, and WAKEB rises from 18.4 to
  31.4 ns (10 to 90 %; by hand on a copy of the run folder with the inner nets saved).
- **Wake-up time aimed at 20 ns, not reached.** After the release vd sits about 2 LSB past final
  and comes back with about 15 ns: the array current is high while VBN returns from the kick of
  255 units leaving triode (VBN 0.787 to 0.889 V against 0.859 V awake, VBC 1.008 to 1.495 V
  against 1.205 V, same hand run). That recovery is the boost legs' (about 30 pF on VBN against
  about 2.9 mS); a faster release only moves the same tail earlier. The wakeup row's limit is
  100 ns.
- **test_settle missed on the drawn core: 0.068 LSB at ss_cold, 0.102 at ss_hot** (tails bench on
  the extraction with the drawn test enable; 0.0064 LSB on the schematic). The 24 TSEL nets couple
  about 97 fF into PDS, so a test-mode step kicked PDS by about 49 mV; PDS was held down only
  through the eight unit sources of its ramp, whose gates are VBN, and the kick reached VBN. Fix:
  once the wake pulse has begun N3 opens the sources' path and N4 holds PDS at VSS through a W=1
  nfet: 0.0088, 0.027, 0.044 and 0.0041 LSB at tt, ss_cold, ss_hot and ff_hot. The worst is the
  TEST_EN entry at ss_hot, where TEBS, with 0.8 pF of wire on it, falls slowly; a NAND of twice
  the width (0.042 LSB at ss_cold with the old PDS hold, by hand) needs the test-enable tile
  redrawn and was not landed.
- **The model's wake form missed the new wake-up** (model_glitch, tt): fitted from PD as a delay
  and four decaying terms, it gave 54.4 ns and an 82.6 mV excursion against the transistors'
  45.7 ns and 4.7 mV, since a held plateau and a release are not a sum of decays. Fix: the form is
  fitted from the release, where vd leaves 0, and the model holds its power-down state until
  then, which gives the same vd: 45.3 ns and 4.67 mV. The single-ended outputs differ before the
  release (the model at VDD, the transistors about 130 mV lower with the current shared).

## Headroom under mismatch and the crossings (review B9)
- **The margin row holds without mismatch only** (make margin-samples on f741baf: the margin
  bench over 30 samples at ss_hot on the extracted core, two runs at a time). The smallest margin
  is 52.4 mV (sample 2) against 101.3 mV without mismatch, and 26 of the 30 samples fall below
  100 mV. The cascode sets it: 52.4 to 120.4 mV (sigma 16 mV); the unit sources give 79.1 to
  136.1 mV (sigma 9.9 mV) and the switches 498.6 mV at least. The cascode's Vds is the tail,
  VDD at the switch's gate less the switch's Vgs, less its source X, VBC less its own Vgs: the
  thresholds of the switch and of the cascode move it one for one, and neither has room to give
  at ss_hot and 1.62 V. Raising it by the 50 mV that the worst sample lacks needs a lower switch
  Vgs (low-threshold switches, or wider ones at a cost in glitch) and so a redrawn core; not done
  in this change, and kept on signoff/pending.
