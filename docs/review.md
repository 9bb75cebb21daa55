# Nagsteer review table

The project's own table of the findings of the plan's design review (R1-R10) and of the second
review's cases (S1, S2), each with the test or run that shows it closed and its status today.
Status words: *closed* (the named run shows it at the named corners), *open* (built, the run
does not show it yet, or has not run at every corner), *not built* (the part does not exist yet).
The runs named are those of the results table in the README; "sim" is one `signoff sim` run.

| # | finding | fix in this design | shown closed by | status today |
|---|---|---|---|---|
| R1 | Wake-up kick on VBN/VBC after a long power-down | nagsteer_bias: 1x keep-alive leg in PD, same-density boost legs awake, PDS released after the boost legs are on | `wakeup` bench (codes 0 and 255, PD released in the CLK low phase and just after a rising edge, from the PD operating point, final from the awake operating point) | closed on the schematic at four corners: wakeup 38.9 ns tt, 40.0 ss_cold, 33.0 ss_hot, 25.3 ff_hot (CI run E), both codes, both PD timings |
| R2 | Single-rail drive skews bit 7 at the major carry | nagsteer_swcore: dual-rail drivers, gP from Q and gN from QB through identical chains; both Q and QB padded | `glitch` row; `skew` bench (per-bit delay rising and falling) | closed on the schematic at four corners: glitch 0.453 pV.s tt, 0.521 ss_cold, 0.305 ss_hot, 0.432 ff_hot (CI run E, README); open against its budget: the skew bench gives bit 7 rising ahead of bits 0-6 falling by 6.8 ps tt, 5.4 ss_cold, 4.5 ss_hot, 7.8 ff_hot (CI run E), past the 4 ps budgeted, though the glitch row holds |
| R3 | Switch pair both off at the crossing | make-before-break drivers; tail dip measured | `skew` bench, project row `tail_dip` (<= 50 mV, every corner) | closed on the schematic at four corners: tail dip 25.5 mV tt, 20.5 ss_cold, 22.3 ss_hot, 29.2 ff_hot (CI run E) |
| R4 | DCC dummies from a static capacitance drift with corner | dummies are replicas of the driver input stage with their own loads, counted from the .ac Cin | `cin` bench; `skew` bench at every corner; `glitch` row | closed on the schematic at tt: cin gives Q0/QB0 0.250, Q1/QB1 0.500 and Q2-Q6 1.000 of Q7's load (67.9 fF), as every cell is built from identical slices; skew at four corners as under R2 |
| R5 | DCC blind to wiring | Cin at the latch-output ports of the extracted core | `cin` and `glitch` on the extracted core | not built: the switch core is not drawn yet (pending `swcore_layout`) |
| R6 | Partial-DCC residue of bits 0-1 | strong latch output stage, load-dependent delay <= 55 ps at ss_cold | latch characterisation (helper run named in docs/notes.md), `skew` bench, `glitch` at ss_cold | open: no bench isolates the latch's load-dependent delay yet; the skew bench at tt has bit 0 falling 17 ps and bit 1 3 ps after bit 7 rises |
| R7 | PD current of blocks that keep clocking | nagsteer_clkgen gates CLK at its first gate (NAND with not-PD); sequencer not built | `powerdown` row at ff_hot on nagsteer_core; on nagsteer once the sequencer exists | open: 52.6 uA at ff_hot on nagsteer_core (CI run E); the sequencer, whose clock gate the finding is about, is not built (pending `sequencer`, `nagsteer`) |
| R8 | Test-mode entry and PD mid-walk | synchronisers and asynchronous clear in the sequencer | sequencer bench, seqwalk row | not built: the sequencer does not exist yet (pending `sequencer`) |
| R9 | CI time of the model bench | model and model_glitch split | CI wall time in the README | not built: the model does not exist yet (pending `model`) |
| R10 | Model timing too coarse | per-cell rise and fall delays in the model | `measure/tests/test_sfdr.py::test_unequal_rise_and_fall_gives_known_even_harmonic` (the measure side); glitch_agreement row | open: the measure's known-answer test passes; the model is not built |
| S1 | D timing: the latches are transparent while CK is high, so a D change while CLK is high passes straight to the switches | interface rule: D stable from t_setup before CLK rises until t_hold after CLK falls; hosts launch D on the falling edge (datasheet, interface) | `dtiming` bench, project rows `d_setup` and `d_hold` at every corner | closed on the schematic: the datasheet states t_su = 100 ps and t_h = 300 ps; dtiming gives setup -107/-142/-144/-90 ps and hold 114/168/152/92 ps at tt/ss_cold/ss_hot/ff_hot (CI run E); project rows d_setup and d_hold |
| S2 | SFDR from point samples 32 a clock cannot see cell skews of a few ps | the model's spectrum is taken from the exact edge times (measure/sfdr.py), never from point samples | `measure/tests/test_sfdr.py` (one cell skewed 5 ps, seen wherever it falls; point samples miss a 100 ps skew) | open: the rule and its tests exist; the model that uses them is not built (pending `model`) |
