# nagsteer_bias notes (scratch, bias)

- Wake bench, trapezoidal integration: array current showed a +-4 % ripple and a fake 350 ns
  "settling" tail although VBN/VBC were settled. Cause: trap ringing on the 1-ohm ideal switch
  into the 1.2 V source (sub-ps time constant vs 50 ps step). Fix: `.option method=gear` in the bench.
- pfet_01v8 Vth ~1.03 V (tt), 1.15 V (ss_cold): a switch at a ~0.86 V node (VBN) cannot be closed
  at ss 1.62 V by either nfet (Vgs 0.74) or pfet (Vsg 0.86). Fix: boost legs are cut at their
  sources (nfet at VSS, pfet at VDD); the PD tie VBN-IREF is only DC (weak at ss_cold is fine).
- First cut (24 VBN legs, 8 VBC sections, PMOS W=20 L=1, 4 ref legs): settle 72 ns at tt.
  Causes: (a) closing the boost pfet source switches kicks PG up 0.2 V (channel/Cgs of 36 PMOS);
  PG recovers slew-limited (80 uA into ~6 pF) so VBN sags 94 mV before PDS falls;
  (b) the array kicks VBC by +0.69 V at PDS (cascode channel charge of 255 units, ~4 pC);
  (c) PDS delay came out 12 ns, not 5.
# nagsteer_swcore design notes (scratch)

1. Break-before-make at first try (tt): NOR2 final pull-down L=0.30 and AOI p-stack 0.84 gave a
   gate crossing near 1.5 V, but the switches only conduct above Ck+Vt(body) ~1.5 V, so the cell
   current collapsed to ~0 during the transfer (tail dip 80-118 mV). Cause: crossing point not
   high enough for a 0.8 V tail. Fix: slow fall path (NOR2 pull-down L=0.6, AOI p-stack 0.42);
   tail dip 11-25 mV at tt.
2. Per-cell delay spread 15 ps (tt) with drivers as wide single devices scaled x1/x2/x4/x8:
   the x1 (min-width 0.42) devices sit in a different model bin and carry fixed perimeter and
   stack-node load, so x1 was slower. A width trim on one pfet fixed tt (2.2 ps) but not the
   corners (ss_cold 23 ps, ff_hot 11 ps, opposite signs): narrow-width effects do not track.
   Fix: build every cell from identical x1 slices (parallel instances of the same devices),
   so scaling is exact at every corner.
3. Ck = 0.54-0.57 V at ss_cold 1.62 V with 0.4 um/unit switches (< 0.6 V for the cascodes).
   Fix: switches widened (see current sizes in the cell file).
