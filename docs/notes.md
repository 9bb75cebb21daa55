# Design notes

Each design failure met, its cause and its fix. Figures name the run that made them.

## State at the end of the first session on issue 2 (work in progress, not signed off)
- Built and tested: measure/ (glitch, settle, DNL/INL and walk, SFDR from exact edge times,
  skew, wakeup) with known-answer tests (`python -m pytest measure/tests`: 29 passed);
  cells/gen_array.py and the generated cells/nagsteer_array.spice; nagsteer_core wiring; the
  benches glitch, settle, linearity, wakeup, power, powerdown, skew, zout.
- Drafted by the block designers, each with a reason beside every device, not yet simulated in
  the whole DAC: cells/nagsteer_bias.spice, cells/nagsteer_latch.spice,
  cells/nagsteer_clkgen.spice, cells/nagsteer_swcore.spice (written by cells/gen_swcore.py),
  and benches/cin.sp. Their designers were stopped before handing back figures.
- Missing: the dtiming bench (review case S1), signoff/pending, the README. No bench has run on the whole DAC yet,
  so no figure of a row exists. docs/wip/helper-notes.md holds the block designers' raw notes,
  to be folded in here with their causes and fixes.
