# Design notes: current cells and bias (scitap_tap, scitap_array, scitap_dac, scitap_bias)

Benches: `benches/blk_cells.sp` (DC, mid trim, wire held by a bench stand-in
for scitap_rgc) and `benches/blk_cells_pd.sp` (powered-down current).

## Unit geometry changed from the first cut (DR6)

- Cause: the first-cut P unit, pfet_01v8 W=1 L=4, reads Vsg = 1.29 V and
  vdsat = 200 mV at ss_cold and 0.5 uA (long-L pfets in this kit have a
  high threshold: 1.08 V). With the wire at vdda - 0.3 V the P side keeps
  0.3 V for unit, cascode and switch, so that unit would leave saturation.
- Fix: P unit pfet_01v8 W=4 L=1 (vdsat 65 mV at ss_cold, 76 mV tt, 86 mV
  ff_hot), the same 4 um2 of gate, so vbp's load for DR10 is unchanged; P
  cascode pfet_01v8 W=2 L=0.5 (vdsat 67 mV). The N unit and cascode keep the
  first cut (W=1 L=4, W=1 L=1): the N side has 0.9 V or more. scitap_rgc's
  I_B sources copy the new P unit.

## N switches are lvt nfets working as a second cascode

- Cause: an nfet_01v8 switch from the wire (about vdda - 0.5 V) to the
  cascode drain has Vgs <= 0.5 V with its gate at vdda, below its threshold
  at ss_cold (0.63 V); a plain switch analysis says it cannot pass the
  current.
- Fix: the switch's source is the cascode drain, which falls until the
  switch passes the cell's current; nfet_01v8_lvt (W 0.5 um a unit) needs
  about 0.5 V of Vgs, so the cascode drain sits near vdda - 0.5 V or at the
  wire, whichever is lower. Read at ss_cold with the wire at vdda - 0.7 V:
  N unit Vds 0.26 V, cascode 0.57 V, switch 0.09 V.

## vcp sets the P unit's Vds just above vdsat

- Measured: a pfet diode W=0.42 L=1 at 0.5 uA sits 95 (ss_cold) to 140 mV
  (ff_hot) above the cascode's Vsg; with W=0.42 L=1.5 the P unit read
  Vsd = 89 mV (ss_cold), 128 mV (tt), 149 mV (ff_hot) with the wire at
  vdda - 0.3 V, and the cascode 202 / 167 / 147 mV; the switch under 10 mV.
  Full scale moves -0.24 % (ss_cold) from the wire at vdda - 0.5 V to
  vdda - 0.3 V.

## Full scale moved 4 % with vdda (trim mirror output conductance)

- Cause: the trim legs (nfet W=0.5 L=4 at 40 nA, weak inversion) sink from
  vbp and from the N mirror diode, both about vdda - 1 V; 0.36 V of vdda
  moved full scale from 105.4 to 110.0 units (P) and 101.4 to 106.5 (N) at
  tt, against a supply budget of 0.4 unit.
- Attempt 1: every trim element the bottom of a self-cascode pair (top
  nfet W=1 L=0.5), the N mirror pfet likewise: 105.0 to 106.7 (P), 103.0 to
  105.5 (N). Still over.
- Attempt 2: an nfet cascode (W=4 L=1) under each trim's summing node, its
  gate vct from an nfet diode W=0.42 L=8 fed from the untrimmed pbb mirror
  (no loop: pbb comes from nr through a fixed leg): 102.37 to 102.44 (P),
  102.22 to 102.66 (N) over 1.62 to 1.98 V. Met.

## Full scale drifted 1.5 to 2 % from 27 C to -40 C (self-cascode top)

- Cause: with the self-cascode top W=1 L=0.5, a leg held at 0.2 V against
  the diode (about 0.55 V) copies 0.964 at ss -40 C and 0.972 at ss 27 C.
  Full scale at mid trim went from 102.5 (ss, 27 C, 1.8 V) to 101.0 (P)
  and 102.6 to 100.6 (N) at ss_cold.
- Fix: self-cascode top nfet W=4 L=1 (W/L 32 times the bottom's): the leg
  copies 0.9952 / 0.9957 (ss -40 C / 27 C) and 0.9953 / 0.9948 (ff 85 C /
  27 C). Full scale at mid trim, ss: 104.5 -> 104.0 (P), 104.5 -> 104.0 (N)
  from 27 C 1.8 V to ss_cold.

## Powered down, the wire drains into dump_p

- Found in blk_cells_pd: with the drivers' rail off, the P switch gates fall
  to vssa, so both P switches of a cell conduct and join the wire to dump_p,
  whose diode nfet pulls it down (1 uA at ff_hot from the bench's wire
  stand-in). No vdda current flows that way (the P sources are off), so the
  pd figure is unaffected, but scitap_rgc sees its wire near the dump
  diode's threshold, not at Vw, when pd falls.
- Open: either scitap_rgc restores the wire within its start-up, or the
  drivers park the switches off in pd (that needs a gate held at vdda by an
  always-on device).

## Boost (DR10): not met yet

- Measured at tt (blk_cells, op with boost high): current gain on the line
  diodes vbp 1.15 x (the boost sink MBP, nfet W=4 L=0.5 on nr, is far too
  small: it needs W/L about 140), vcp 10.3 x, vbn 10.6 x, vcn 6.1 x; and
  vdda reads 1356 uA while boost is high, against about 195 uA without it;
  the path is not yet found. Open: size MBP, find the 1.1 mA path, then a
  transient of pd falling with 2 chips of boost to show the settling.

## Switching transient (tt)

- Tap 0 swapped +7 -> -7 -> +7 with 1 ns edges, the other 14 at +7: step
  -13.95 units, back within 0.012 unit; error 45 ns after each edge 0.028
  and -0.036 unit; glitch charge 0.98 fC and -5.5 fC; peak deviation 31 and
  46 units (under 1 ns, gate charge of the switches onto a wire held by an
  ideal source; the regulated cascode will see it filtered).

## Powered-down current

- blk_cells_pd: 32.2 nA (tt), 23.4 nA (ss_cold), 30.3 nA (ff_hot), against a
  270 nA share. Of it, 14 nA at ss_cold flows through the dump_n diode into
  the off lvt N switches (temperature-independent: gate-induced drain
  leakage, gate at 0 V with dump_n near vdda).
