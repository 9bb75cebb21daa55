Nagsteer design review
======================

Each case found in the review of the plan (R1 to R10), in the second review (S1, S2), in the
review of the first circuit (C1 to C12), in that of the top level (T1), in that of the built
specification (B1 to B10) and in that of the plan's mode changes (P1, P4), with its severity, the
fix or the reason for none, and the test or run that covers it. Severity: *high* would miss a binding row, *medium* eats a
budget or hides a miss, *low* is a matter of method or form. Status says what the named run
shows today: *closed*, *open* (built, not yet shown), or *not built*.

Runs: "CI run M" is ``bash .ci/run`` on a clean clone of commit 3be7c8d; "CI run L" the same on
commit 30883d1; "CI run K", the CI of commit 37fd2f5, failed its spec check after 6187 s, and
only the tail of its output is on record; "CI run I" the same on commit dc47dc6; "CI run G" the same on commit f25c13c, before the model, the sequencer and the
top level; "CI run F" the same on commit 95fd387, before the bias and array repairs of C8
and C9; "sim" is one ``signoff sim`` run of the named bench and
corner. The switch core is its drawn layout's extraction in every whole-DAC bench.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - case
     - severity
     - failing case
     - fix
     - covered by, status
   * - R1
     - high
     - Wake-up kick on VBN and VBC after a long power-down.
     - nagsteer_bias: 1x keep-alive leg in power-down, same-density boost legs awake, PDS
       released after the boost legs are on.
     - wakeup row, every corner, both codes, both PD timings. Closed: wakeup 39.9, 41.0, 31.7 and 37.2 ns at tt, ss_cold, ss_hot and ff_hot (CI run F).
   * - R2
     - high
     - Single-rail drive skews bit 7 at the major carry.
     - Dual-rail drivers, gP from Q and gN from QB through identical chains; Q and QB both
       padded.
     - glitch row; skew bench (each cell's switch current at the carry, both directions).
       Closed: glitch 0.675, 0.869, 0.540 and 0.618 pV.s at tt, ss_cold, ss_hot and ff_hot on the extracted core; carry_skew row 1.6 to 3.1 ps against 4 (CI run F). The 6.8 ps first quoted here came from vd crossings of isolated steps (C5).
   * - R3
     - high
     - Both switches of a pair off at the crossing.
     - Make-before-break drivers.
     - tail_dip row (skew bench), every corner. Closed: 19.9, 10.1, 11.1 and 28.4 mV (CI run F).
   * - R4
     - medium
     - Compensation dummies sized from a static capacitance drift with corner.
     - Dummies repeat the slice's input stage with the NOR input as load; counts from the .ac
       Cin.
     - cin bench; skew bench and glitch row at every corner. Closed: glitch and carry_skew at every corner as under R2 (CI run F).
   * - R5
     - medium
     - Compensation blind to wiring.
     - Cin measured at the ports of the extracted core; buses drawn to equal length and load;
       re-pad if a ratio moves more than 3 %.
     - cin bench on the extraction; glitch row on the extraction. Closed: cin on the extraction (tt, sim): Q7 130.7 fF, Q0 0.2527, Q1 0.5008, Q2 to Q6 0.9977 to 0.9984 of Q7; no ratio moved 3 %, no re-pad.
   * - R6
     - medium
     - Partial-compensation residue of bits 0 and 1 grows with the latch's load-dependent
       delay.
     - Strong latch output stage.
     - latch_load_delay row (latch bench), every corner. Closed: 35.1, 44.4, 46.2 and 29.5 ps; dcc_residue row 0.005 to 0.113 pV.s against 0.2 (CI run F).
   * - R7
     - high
     - Power-down current of blocks that keep clocking.
     - clkgen gates CLK at its first gate; the sequencer's clock goes through a kit clock gate.
     - pd_current and power rows on the top level, nagsteer, with the routed sequencer's
       transistors. Closed: 54.1 uA at ff_hot and 10.83 mW at tt (CI run I); five cells stay on
       CLK in power-down (seq_pd_clocked row, flow bench).
   * - R8
     - high
     - Test-mode entry and PD mid-walk.
     - Synchronisers and asynchronous clear in the sequencer.
     - seq_failures and seq_reset_unknown rows (seq bench, RTL), gates_seq_failures and
       gates_reset_unknown (the same bench on the routed netlist), seqwalk and seqwalk_misses rows
       (seqwalk bench, the sequencer's transistors on the top level). Closed: 0 failures in logic;
       on transistors every walk state within 0.013 LSB of the bench-driven walk, and PD and a
       TEST_EN pulse mid-walk return it to all-off at every corner (CI run I). The planted walk
       fault (seq_no_all_on.patch) is caught by seq_failures.
   * - R9
     - medium
     - CI time of the model bench.
     - model and model_glitch split.
     - CI wall time in the README. Closed: the 120 model runs took about 6500 core-seconds and the
       whole CI run I 46 minutes (2758 s), against 60.
   * - R10
     - medium
     - Model timing too coarse for the agreement row.
     - Per-cell rise and fall delays in the model.
     - measure/tests/test_model.py (unequal rise and fall move the glitch with its sign);
       glitch_agreement row. Closed: 0.110 to 0.176 of the bound at four corners (CI run I). The
       per-cell delay spread, 17 to 47 ps, misses its 5 ps budget; the sfdr row holds with 13 dB
       to spare (design notes).
   * - S1
     - high
     - The latches are transparent while CK is high, so a late D bit passes straight to the
       switches.
     - Interface rule: D stable from 100 ps before CLK rises until 300 ps after CLK falls;
       the host launches D on the falling edge (datasheet).
     - d_setup and d_hold rows (dtiming bench), every corner. Closed: setup -160 to -100 ps, hold 96 to 183 ps (CI run F).
   * - S2
     - medium
     - SFDR from point samples cannot see skews of a few ps.
     - The spectrum is taken from the exact edge times (measure/sfdr.py).
     - measure/tests/test_sfdr.py; the model bench takes its spectrum from the model's event
       times (model/simulate.py). Closed: sfdr 61.3 dBc at worst over 30 samples at four corners
       (CI run I), stretch 54 met.
   * - C1
     - medium
     - Start-up device at the kit's bin edge (W = 0.42, L = 1): every DC point fell back to
       gmin stepping.
     - Start-up device at W = 0.5. On the extracted core the sweep still fell back at most codes; the netlist merger now turns every device's source toward its rail (half were reversed), which cleared a repeated-code test on CI run F's netlists (design notes). Pins through 1 kOhm; gmin of 1e-11 S kept as a speed aid. The sweeping decks (linearity, the model's characterisation, the seqwalk reference) clear signoff's HSPICE mode for their sweeps.
     - bias_startup row; linearity run time. Closed: the cause was signoff's HSPICE mode, in which
       ngspice solves every .dc point from a cold start; the sweeping decks clear it after the
       netlist is read. The 120 linearity runs took about 5500 core-seconds in CI run I against
       30420 in CI run G, and start-up is 144 to 453 ns.
   * - C2
     - low
     - The start-up fault had its own pytest runner.
     - A ``[[fault]]`` of signoff/nagsteer.toml (tests/cases/no_startup.patch, fails
       spec:bias_startup); the runner is removed.
     - faults check of CI run F. Closed: the fault is caught (CI run F).
   * - C3
     - medium
     - Ideal sources drove the macro's pins; IREF in the startup bench could rise above VDD.
     - benches/host.spice: D, PD, TEST_EN and T from the kit's buf_2 on a host supply, CLK
       through 50 ohm and 1 pF, IREF from a pfet mirror on the host supply.
     - Every whole-DAC bench of CI run F. Closed: the DC linearity deck alone feeds its pins through 1 kOhm from ideal levels, as the kit cells made its runs pass 15 minutes (design notes); startup and fullscale take IREF from the host mirror.
   * - C4
     - medium
     - The crossings of the specification's ranges had not been run.
     - Each block's shortest bench at five crossings (``make crossings``).
     - Table in the design notes. Closed: every row read by those benches holds at the five crossings. The res and cap crossings change no figure, as no kit resistor or capacitor lies in a simulated path.
   * - C5
     - medium
     - The skew bench timed vd's crossing of isolated steps and quoted 6.8 ps where the carry
       has 1.2 to 1.7 ps.
     - Each cell's switch current timed at the carry, both directions; latch bench added.
     - skew and latch benches, every corner. Closed: carry skew, per-bit lag and tail dips at every corner; latch bench added (CI run F).
   * - C6
     - high
     - Power-down current 51.6 uA on the core, 18 uA of it in the dummies; with the
       sequencer's clocked cells about 58 of 60.
     - Dummies cut to the input stage; the sequencer's synchronisers and clock gate in the
       powerdown bench.
     - pd_current row, ff_hot. Closed on the row: 54.1 uA of 60 (CI run G; 52.5 in CI run F); leakage of switches, array and logic is 27.8 uA against its 15 uA budget (sim, split by block, design notes).
   * - C7
     - medium
     - The zout bench measured the tail, not the cell's output.
     - Z0(f) at IOUT through the on switch, at the real output and tail levels.
     - zout bench, every corner. Closed: 330 to 674 MOhm at DC and 3.46 to 4.18 MOhm at 19 MHz; zout_dc and zout_19mhz rows (CI run F).
   * - C8
     - high
     - Full scale 3 to 7 % low: the bias's PMOS mirror had no cascode and unequal Vsd.
     - Cascoded pfet mirror (W = 20, L = 0.25 a 10 uA) on the diode and the VBN legs, gate PC from a weak diode; the VBC sections stay plain (with cascodes every DC point fell back to gmin stepping); VBC keep-alive cut to a quarter unit for the power-down current.
     - fs_error row (fullscale bench), every corner. Closed: -0.83, -1.65, -1.06 and +0.15 % at tt, ss_cold, ss_hot and ff_hot (CI run G).
   * - C9
     - medium
     - No bench showed the operating margins.
     - margin bench: vds - vdsat of the unit source, cascode and on switch. Array cascode W = 4.8, L = 0.3 with its replicas, VBC generator's triode bottom at L = 1.52 (W = 12 met by more but slowed every linearity run; design notes).
     - margin row, every corner. Closed: 119.2, 102.1, 101.3 and 140.0 mV at tt, ss_cold, ss_hot and ff_hot (CI run G); 1.3 mV to spare at ss_hot, with no mismatch in the row.
   * - C10
     - low
     - The README's results were copied by hand; no plots.
     - doc/results.py writes doc/results.md from a run; doc/plots.py and layout/plot.py make
       the PNG plots.
     - doc/results.md and doc/plots/ from CI run I. Closed.
   * - C11
     - low
     - Review table, test inputs and file heads not where or how the specification keeps
       them.
     - This file; tests/cases/; title-only file heads.
     - Closed for the file heads: every file this change touched opens with its title only
       (checked line by line at review). The body comments were not all reread.
   * - C12
     - high
     - At wake-up the tails recharge from IOUTP: the output peaked at 3 to 4 times full scale
       and VBC was kicked to 1.68 V.
     - Removed by the wake pulse of B3: both switches of every pair on while the tails recharge,
       from both outputs alike (design notes, mode changes).
     - wake_excursion row (wakeup bench), every corner, in place of wake_peak. Closed by B3: 15.4 mV
       at worst, wake-up 54.2 ns at worst (CI run L).
   * - T1
     - medium
     - In test mode a walk state settles far more slowly than a code does in service: up to
       0.77 LSB off 10 to 15 ns after a large step at ss_cold, decaying with about 7 ns, so a
       tester reading at 100 MHz would file wrong weights.
     - Cause found in B1 (the test select broke before it made) and fixed there. The datasheet's
       tester procedure steps the walk at 100 MHz and reads the last quarter of each period, as
       the seqwalk bench does.
     - seqwalk row, every corner. Closed by B1 and P4: 0.016 LSB at worst on 100 MHz tester
       clocks; test_settle 0.044 LSB at worst 9.7 ns after a step (CI run L).
   * - B1
     - high
     - Test mode broke before it made (cause of T1): TSELP came one inverter after TSELN, and a
       rising TSEL climbed through two series minimum pfets, so the on-going switch was always
       the later one; tail C8 fell to 0.22 V at ss_cold.
     - Test select rebuilt: a phase splitter (inverter and always-on pass gate) gives TN and TD
       at one depth, and two OAI21 gates rise through W=2 pfets and fall through a W=0.42 L=0.5
       nfet. T from flops in the sequencer. TEST_EN entry and exit ordered by TEB = NOR(TEST_EN,
       TED) to the selects and TEBS = NAND(TEST_EN, TED) to the slices.
     - tail_dip row (tails bench: carry, TEST_EN entry and exit, all-off to all-on and back, cell
       6 to cell 7), every corner; planted fault old_test_select.patch. Closed: tail_dip 25.9 mV at worst over four corners; the
       fault gives a failing tail_dip (faults 5 of 5 caught) (CI run L).
   * - B2
     - medium
     - The bias is a loop (IREF, reference legs, PG, VBC, master cascode gate) and no bench
       showed its loop gain or its step response.
     - No circuit change. bias_loop bench: T(f) broken at the master cascode's gate in a copy
       of the bias netlist, voltage and current injection, whole core at code 255, awake and in
       power-down. iref_step bench: IREF stepped by +10 % and -10 % through the host's mirror.
     - bias_loop_awake, bias_loop_pd, iref_step_overshoot and iref_step_ringing rows, every
       corner. Closed (sim): largest \|T\| 0.030 to 0.045, no unity crossing; array current
       overshoot 0.043 to 0.106 %, no ringing.
   * - B3
     - high
     - Wake-up: the tails, at 0 V in power-down, recharged from IOUTP alone; vd went 705 mV past
       final and VBC was kicked, which set the wake-up time.
     - WAKEB from the bias holds both switches of every pair on through a wake pulse after PDS
       falls; PDS falls as a ramp so the tails recharge over about 1 ns from both outputs; WAKEB
       ramps up so the release is spread.
     - wake_excursion row (at most 64 mV), every corner, codes 0 and 255, three PD timings, from
       the opposite code; planted fault no_wake_pulse.patch. Closed: 15.4 mV at worst; the fault gives
       a failing wake_excursion (caught); wake-up 54.2 ns at worst (CI run L). The single-ended dips are printed: per run and code in the wakeup bench output.
   * - B4
     - medium
     - In a sampled run the model's cell delays and switch charges came from probe copies of the
       switches that drew their own mismatch; cells 8 to 11 took the mean conductance and
       capacitance of cells 5 to 7.
     - The characterisation reads each cell's own switches in the extracted core: its channel
       current, and a 0 V sense in series at its output for the switch charge; each cell's
       conductance and capacitance from its own IOUTP switch on and off by .ac at codes 127 and 128.
     - measure/tests/test_model.py (switches found, signed and sensed; each cell its own
       admittance; a missing switch fails); model bench. Closed: the probes moved a cell's delay by
       at most 7 ps and a 32-unit cell's by at most 3.2 ps; sample 18's bit-7 rise/fall
       differences are the cells' own (33.8 and 41.8 ps), sfdr 61.31 dBc (ss_cold, samples 1 to 4
       and 18, design notes). The size of those differences comes from the merged extraction,
       which gives a cell's slices one mismatch draw (design notes).
   * - B5
     - medium
     - The cin bench drove only the Q ports.
     - cin prints each Q and QB port and every port's share of Q7.
     - dcc_pair and dcc_share rows (at most 3 %), every corner. Closed: dcc_pair 0.087 %, dcc_share 2.64 % at worst (CI run L); no
       re-pad.
   * - B6
     - medium
     - The tester passes parts on INL', which no row compared with the sweep.
     - linearity prints max |INL' - INL| with the LSB from the all-on level, as the tester
       procedure computes it.
     - walk_inl row, 30 samples at tt. Closed: 0.00029 LSB (CI run L).
   * - B7
     - medium
     - The model restored every switch at once when PD fell, and moved test-mode cells as in
       service: a system simulation showed neither the wake-up excursion and time nor test-mode
       settling.
     - Forms in the model: a delay and four settling terms on both outputs, fitted by model_glitch
       to a wake-up from power-down and to test-mode steps of the transistors at each corner.
     - measure/tests/test_model.py (the model follows a known form exactly, a short PD pulse
       restarts the wake, each test step its own form, a known form is fitted back, garbled forms
       fail); model_glitch prints both sides. Closed: wake-up time within 2.8 ns and excursion
       within 4.8 mV of the transistors' at four corners, test-mode settling up to 1.6 ns late
       and error 10 ns after a step 0.18 LSB at worst against 0.012 (CI run M).
   * - B8
     - low
     - settle took its final as a mean 20 to 30 ns after the edge, not a DC level.
     - settle judges against awake operating points of codes 255 and 0 and prints the held
       mean's gap from them.
     - settle row, every corner. Closed: 1.71 ns at worst; the held means differ from the operating
       points by the amounts the settle bench prints (CI run L).
   * - B9
     - low
     - The crossings table left out fullscale, margin and latch; the margin row had 1.3 mV to
       spare at ss_hot without mismatch.
     - make crossings runs them (and wakeup and tails); make margin-samples runs the margin
       bench over 30 samples at ss_hot.
     - make margin-samples: 52.4 mV at worst of 30 samples at ss_hot, 26 below 100 mV. Open: on signoff/pending (design notes). make crossings not rerun in this change.
   * - P1
     - high
     - The wake-up bound failed at t = 0+ by definition, and a bench starting with the latches
       set could not see the old code steered after PD.
     - wake_excursion is the excursion outside the band between 0 and final; the wakeup bench
       starts from the opposite code; the wake_release row shows the switches leave power-down
       only once the latches hold the new code.
     - wake_excursion and wake_release rows, every corner. Closed: release margin 14.9 ns (CI run L).
   * - P4
     - medium
     - Test mode within 0.05 LSB at 10 ns was out of reach with the 7 ns decay, and a
       combinational decode of the walk state glitched at 0111 to 1000.
     - B1's test path; T registered from the decoded next state in the sequencer.
     - test_settle row (tails bench, 10 ns after the CLK edge), every corner; seqwalk row on
       100 MHz tester clocks. Closed: 0.044 LSB at worst (ss_hot); seqwalk 0.016 LSB at worst (CI run L).
   * - B10
     - medium
     - Wake-up, start-up and IREF-step times hold with the mirror alone on IREF, and 2 pF fails
       wake-up (not rerun here).
     - Datasheet: keep other capacitance off IREF.
     - No bench loads IREF. Open in the circuit, and written in the datasheet.
