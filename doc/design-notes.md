# Scitap design notes

Each design failure met, with its cause and fix, and each recorded attempt at
a missed limit (what was changed, the figure).  Figures name the bench and
corner that made them; all are schematic (no block is drawn yet).  Block
figures marked "stand-ins" came from block benches in which the other blocks
were simple stand-ins with the real ports, before the blocks were joined.

## Logic co-simulation (rtl/, benches/logic_io.inc)

- ngspice 45's ivlng (d_cosim with Icarus) stalled the whole run at the
  logic's first output change when the output port was 103 bits wide: with a
  port of 36 or 104 bits the run made no progress at all, at 32, 64, 96 or
  128 bits it ran.  A second run showed that a 64-bit port keeps only its low
  32 bits.  Fix: one 32-bit input word (padded with two constant zeros) and
  four 32-bit output ports, declared most significant first; ngspice lists
  them as one output vector, MSB first (the order checked by a run that set
  every fifth bit of 128).
- A port declared `output logic` gave d_cosim no ports at all (0 of 103);
  `output wire` works.
- An asynchronous reset held low from time 0 never reset the counters in
  Icarus (no falling edge is seen at time 0), so blank_cnt and boost were X.
  Fix in the stimulus: rst_n starts high and falls at 5 ns.
- The flag bench missed its flag at every corner (flag_errors 1: no flag at
  all) and the sum on the wire grew by two taps a chip.  Cause: the clock
  reached the logic through an adc_bridge with in_low 0.4 and in_high 0.6 of
  the supply, which gives X between them; Icarus takes 0->X and X->1 as two
  rising edges, so the shift register moved twice a chip (seen on pon3..5:
  tap 1 switched on at the chip that shifted the first echo sample into tap
  0).  Fix: one threshold at half supply for every adc_bridge
  (benches/gen_logic_io.py).
- ngspice lowers trtol to 1 wherever XSPICE devices are present, which gave
  684 time points for the first 300 ns of the whole core against 426 with
  `.option xtrtol=7` (ngspice's own trtol default); with KLU the first 1 us
  of the flag bench at tt took 64 s.  Both are set for every bench in
  signoff/scitap.toml.

## Simulation time (CI budget)

- The first whole CI run (every bench, every corner) took 81 minutes and
  failed: three runs were killed for memory (exit -9, eight ngspice runs of
  1.7 GB each) and the decide bench did not finish in 30 minutes.  Causes,
  each measured on one run at tt:
  - The trim search ran 64 operating points, each after `alterparam ...;
    reset`.  A reset reads the whole circuit again; with the kit's models a
    deck of 1000 nfets took 30 s to read and one of 2000 took 109 s without
    signoff's `ngbehavior=hsa` (the model cards are copied for each
    instance), so two codes took 6 minutes outside signoff and the 64 codes
    took 16.7 minutes under it.  Fix: the code is a source whose bits
    B-sources decode, changed with `alter`, and bisected (5 operating points
    and the two neighbours a side); the full scale at the corner is a second
    short run.
  - Under `ngbehavior=hsa` every operating point, even a DC-sweep point that
    starts from the last one, falls back to dynamic gmin stepping: 7.5 s for
    the whole core, against a 2 s read.  A bias block alone shows it; with
    `ngbehavior=a` only the first point of a sweep steps.  A 128-point DC
    sweep (tried before the bisection) took 13 minutes.  Not mended (the
    compatibility mode is signoff's); the benches keep operating points few.
  - The offset bench's alterparam and reset per trial are replaced by
    `alter iin dc=...`: the circuit is not read again, and the sample's
    mismatch is kept by construction.  30 samples at tt then took 11.7
    minutes on 8 cores (offset sigma 0.457 units, schematic), most of it in
    the seven operating points a sample.  Then one transient a sample:
    `stop when time > ...` at each trial's end, alter, `resume`; tt sample 1
    gave 0.5625 units both ways, in 73 s against about 110 s (one ngspice,
    idle machine).  The maximum step stays 0.5 ns: with 1 ns the same sample
    gave 0.6875 and with 2 ns 0.3125 units, and `.option bypass=1` gave
    1.0625 (bypass skips device evaluations that the latch's small input
    needs).
  - Device count: 2450 instances in the core, 1800 of them in the array
    (72 devices of driver logic a tap).  Now 1100 (see the current cells).
- The whole run after these changes (`.ci/run` on a clean clone of 873cfbb):
  1907 s on 8 cores, SIGNOFF OPEN, against a 30-minute aim: 107 s over
  (a second run on 1f144f5, same circuit: 2170 s, the same figures).
  The 90 offset samples (30 a corner, one transient of 2.1 us each at a
  0.5 ns step) take about two thirds of the core time.  Open: a shorter
  offset run that keeps its accuracy (a larger step moved a 0.5-unit
  decision, above).


## Start-up (startup row) and power-down at ff_hot (pd_current row)

- The start-up stimulus was uninformative for 15 chips after each reset: a
  window that is filling has sums under 20 units, where only a threshold
  above the sum fits in 0..127, so every decision there is 0 and a
  comparator stuck at 0 passed them.  A depth-first search over sample
  sequences (every value -7..7) showed that no sequence alternates from the
  third or fourth chip after a reset (searched to the end); from the fifth
  to the thirteenth it stopped at its limit of 400 000 nodes undecided.  Fix for case (a): pd stays high until 1.85 us, so the
  register (which shifts during pd) holds a full window at the release; the
  measure ignores decisions that flag shows before the event; the last two
  chips of (a) are not judged (their flag shows after rst_n falls for (b)).
  Case (b) keeps the fill: rst_n clears the register.
- The last judged chip of (a) was read while the supplies fell, so the old
  record gave 999 for case (a) whatever the circuit did.
- startup, tt, schematic, case (a): 26 chips with the first cut (limit 16);
  wrong decisions at net +-20 units scattered up to 25 chips after pd falls
  (chips 22, 24, 34 and 43 of the record); case (b) correct from the first
  judged chip.
  - Attempt 1: vbp's boost raised from 1.15 x to 7.9 x (MBP W=4 L=0.5 to
    W=8 L=0.5 m=20, its switch W=1 to W=8; blk_cells, tt): startup 28 chips
    (tt).  The slow line is not vbp; not found yet.  The whole run then
    gave 28 (tt), 999 (ss_cold: no chip with 16 correct decisions after it)
    and 24 (ff_hot) for case (a), and 5 at every corner for case (b).
- pd_current, ff_hot, 85 C, schematic: 1492 nA (limit 500; tt 231 nA,
  ss_cold 71 nA).  A powered-down operating point at ff_hot listed the
  paths: scitap_rgc pulls s (and sr) to vdda in pd, and the lvt copy of the
  common gate XMs (W=20 L=0.35, gate g1 at vdda, Vgs = 0) leaks 1.3 uA from
  s into the wire, which drains through the P switches into dump_p and its
  diode; the replica's XMsr leaks 0.46 uA into wr and through XMcgr to y,
  which the latch clamps to vssa in pd.  Not mended yet: the lvt devices
  leak at Vgs = 0 whatever their gate's pull-up, so the fix is in the
  paths (a pd switch in the dump_p diode, x and y not clamped while their
  sources leak) or in a regular-Vt copy.

## Benches

- `option temp=27` in a control block after `alterparam ... ; reset` took
  effect only when given after the reset (a reset brings back the header's
  .temp): the trim search sets it after every reset (a diode-connected nfet's
  Vgs moved from 0.732 V at -40 C to 0.687 V, the value of a plain 27 C run).
- Start-up stimulus: with echo-like random samples only 2 of 84 decisions
  were 1, so a comparator stuck at 0 would have looked right; the window sums
  can't alternate by 20 units either way with random data (their mean is at
  most 7 units).  Fix: samples alternating -7 and +6, the one pair whose full
  windows sum to +20 and -19 in turn with this code (every pair tried); while
  the window fills, samples are moved toward 0 until no sum falls below -20.
  A chip qualifies only if 16 correct decisions follow it.

## Current cells and bias (scitap_tap, scitap_array, scitap_dac, scitap_bias)


Benches: `benches/blk_cells.sp` (DC, mid trim, wire held by a bench stand-in
for scitap_rgc) and `benches/blk_cells_pd.sp` (powered-down current).

### Fewer instances: cells with m = mult, two-inverter drivers

- Cause: the simulation time of the whole core grows with its devices, and
  1800 of its 2450 were in the array: seven units and seven cascodes a side
  a tap as separate instances, four dummies, and six make-before-break
  drivers of 12 devices (two inverters and two cross-coupled NOR or NAND
  gates).
- Fix: a cell of c units is one instance with m = mult = c (the kit's
  mismatch term divides by sqrt(l*w*mult), so its spread is that of c
  units; the layout draws c fingers in the row 4 2 4 1 4 2 4), the DAC's bit
  i one instance of 2^i units and scitap_rgc's 20-unit I_B one instance
  each; each driver is two skewed inverters (P pair: strong pull-down, weak
  pull-up, so a switch turns on fast and off slowly, and the dump switch's
  gate falls as soon as the wire switch's gate starts to rise; N pair the
  mirror).  The core has about 1100 devices.
- Figures (blk_cells, tt, schematic): full scale 104.42 units at mid trim
  (104.4 before); tap 0 swapped +7 -> -7 -> +7 with 1 ns edges: error 45 ns
  after each edge 0.027 and -0.037 unit (0.028 and -0.036 before); glitch
  charge 3.38 fC and -3.20 fC (0.98 and -5.5 fC before); peak deviation
  46.7 and 7.1 units for under 1 ns (31 and 46 before).

### Unit geometry changed from the first cut (DR6)

- Cause: the first-cut P unit, pfet_01v8 W=1 L=4, reads Vsg = 1.29 V and
  vdsat = 200 mV at ss_cold and 0.5 uA (long-L pfets in this kit have a
  high threshold: 1.08 V). With the wire at vdda - 0.3 V the P side keeps
  0.3 V for unit, cascode and switch, so that unit would leave saturation.
- Fix: P unit pfet_01v8 W=4 L=1 (vdsat 65 mV at ss_cold, 76 mV tt, 86 mV
  ff_hot), the same 4 um2 of gate, so vbp's load for DR10 is unchanged; P
  cascode pfet_01v8 W=2 L=0.5 (vdsat 67 mV). The N unit and cascode keep the
  first cut (W=1 L=4, W=1 L=1): the N side has 0.9 V or more. scitap_rgc's
  I_B sources copy the new P unit.

### N switches are lvt nfets working as a second cascode

- Cause: an nfet_01v8 switch from the wire (about vdda - 0.5 V) to the
  cascode drain has Vgs <= 0.5 V with its gate at vdda, below its threshold
  at ss_cold (0.63 V); a plain switch analysis says it cannot pass the
  current.
- Fix: the switch's source is the cascode drain, which falls until the
  switch passes the cell's current; nfet_01v8_lvt (W 0.5 um a unit) needs
  about 0.5 V of Vgs, so the cascode drain sits near vdda - 0.5 V or at the
  wire, whichever is lower. Read at ss_cold with the wire at vdda - 0.7 V:
  N unit Vds 0.26 V, cascode 0.57 V, switch 0.09 V.

### vcp sets the P unit's Vds just above vdsat

- Measured: a pfet diode W=0.42 L=1 at 0.5 uA sits 95 (ss_cold) to 140 mV
  (ff_hot) above the cascode's Vsg; with W=0.42 L=1.5 the P unit read
  Vsd = 89 mV (ss_cold), 128 mV (tt), 149 mV (ff_hot) with the wire at
  vdda - 0.3 V, and the cascode 202 / 167 / 147 mV; the switch under 10 mV.
  Full scale moves -0.24 % (ss_cold) from the wire at vdda - 0.5 V to
  vdda - 0.3 V.

### Full scale moved 4 % with vdda (trim mirror output conductance)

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

### Full scale drifted 1.5 to 2 % from 27 C to -40 C (self-cascode top)

- Cause: with the self-cascode top W=1 L=0.5, a leg held at 0.2 V against
  the diode (about 0.55 V) copies 0.964 at ss -40 C and 0.972 at ss 27 C.
  Full scale at mid trim went from 102.5 (ss, 27 C, 1.8 V) to 101.0 (P)
  and 102.6 to 100.6 (N) at ss_cold.
- Fix: self-cascode top nfet W=4 L=1 (W/L 32 times the bottom's): the leg
  copies 0.9952 / 0.9957 (ss -40 C / 27 C) and 0.9953 / 0.9948 (ff 85 C /
  27 C). Full scale at mid trim, ss: 104.5 -> 104.0 (P), 104.5 -> 104.0 (N)
  from 27 C 1.8 V to ss_cold.

### Powered down, the wire drains into dump_p

- Found in blk_cells_pd: with the drivers' rail off, the P switch gates fall
  to vssa, so both P switches of a cell conduct and join the wire to dump_p,
  whose diode nfet pulls it down (1 uA at ff_hot from the bench's wire
  stand-in). No vdda current flows that way (the P sources are off), so the
  pd figure is unaffected, but scitap_rgc sees its wire near the dump
  diode's threshold, not at Vw, when pd falls.
- Open: either scitap_rgc restores the wire within its start-up, or the
  drivers park the switches off in pd (that needs a gate held at vdda by an
  always-on device).

### Boost (DR10): not met yet

- Measured at tt (blk_cells, op with boost high): current gain on the line
  diodes vbp 1.15 x (the boost sink MBP, nfet W=4 L=0.5 on nr, is far too
  small: it needs W/L about 140), vcp 10.3 x, vbn 10.6 x, vcn 6.1 x; and
  vdda reads 1356 uA while boost is high, against about 195 uA without it;
  the path is not yet found. Open: size MBP, find the 1.1 mA path, then a
  transient of pd falling with 2 chips of boost to show the settling.

### Switching transient (tt)

- Tap 0 swapped +7 -> -7 -> +7 with 1 ns edges, the other 14 at +7: step
  -13.95 units, back within 0.012 unit; error 45 ns after each edge 0.028
  and -0.036 unit; glitch charge 0.98 fC and -5.5 fC; peak deviation 31 and
  46 units (under 1 ns, gate charge of the switches onto a wire held by an
  ideal source; the regulated cascode will see it filtered).

### Powered-down current

- blk_cells_pd: 32.2 nA (tt), 23.4 nA (ss_cold), 30.3 nA (ff_hot), against a
  270 nA share. Of it, 14 nA at ss_cold flows through the dump_n diode into
  the off lvt N switches (temperature-independent: gate-induced drain
  leakage, gate at 0 V with dump_n near vdda).

## Regulated cascode (scitap_rgc)


Topology: lvt common gate XMcg (W=20 L=0.35) driven by a one-device lvt booster XMb1 (W=4 L=0.5,
2.5 uA vbb sink) whose gain is set low (about 2) by R1 = 70 kOhm to g1q, a two-diode reference at
g1's balance level; class-AB push XMp (regular pfet W=4 L=0.18) driven from s, the drain of XMs, a
copy of XMcg compared against Is = 1.25 uA; Miller Cc = 0.2 pF across the push. Replica on wr/y.
Benches ran on stand-ins (build/work/wb/standins.sp) for bias, array and latch.

Failures met, cause and fix:
- Booster with high gain (plain vbb load): wire-dominant loop cannot cross unity below g1's pole over
  the common gate's 9:1 gm range; g1-dominant needs about 1 pF on g1, 130 ns of slew. Fix: low gain.
- Push driven through XMs with no compensation: the local loop (wire, XMs, s, push) had negative phase
  margin in clamp (-12 deg at -26 units, tt). Fix: Miller Cc across the push.
- R1 tied to the replica's g1r: in deep clamp g1 rails and R1 pulled g1r beyond the replica sink, y
  collapsed, settle from -209 took 43 ns at tt. Fix: R1 to a separate reference g1q; 21.9 ns.
- Cc: 0.3 pF gave clamped PM 61 deg but 45.8 ns from -209 at ss_cold; 0.15 pF 33 deg; kept 0.2 pF.

Figures (stand-ins): pm_deg 72.7 tt, 74.0 ss_cold, 79.4 ff_hot; pm_clamped_deg 55.8 tt, 0 ss_cold
(+105: loop gain below unity, booster saturated; -24..-232 worst 47.6), 63.5 ff_hot; ugf_mhz 48.8 /
52.8 / 38.0. settle_ns 29.2 tt, 42.5 ss_cold, 26.5 ff_hot. vw_v 1.345 / 0.975 / 1.692.
x_minus_y_units -0.005 / +0.022 / -0.028. wire_dev -0.027..+0.051 tt, -0.031..+0.064 ss_cold.

Unmet: clamped PM 60 at ss_cold (48 deg, and +105 never crosses unity); XMcg gate 0.14 V above vssa
at +105 units at ss_cold (aim 0.25 V; 0.27 V at 0 net); wire undershoots about 0.6 V on entry to deep
clamp (Is/Cc slew of s) and recovers over about 100 ns; pd current and mismatch not yet run.

## Latch (scitap_latch)


Block: `spice/scitap_latch.sp`, ports `vdda vssa pd clk x y dec`.
Benches: `benches/blk_latch.sp` (the block alone, fed through stand-in pfet
common gates), `benches/offset.sp` (bisection with input stage, bias and array;
stand-ins for the blocks not yet in `spice/`, in one marked `.include` block).

### Topology and sizes

- **Input diodes** MDx, MDy: nfet_01v8 W=4 L=4 on x and y at all times, so x and
  y stay one Vgs above vssa through equalise and regeneration: 0.83 V at tt,
  0.86 V at ss_cold with 10 uA, 1.24 V at ss_cold with 62 uA (+105 units).
  W/L = 1 keeps the Vgs low enough for the common gate above it; L=4 and 16 um2
  for matching. A copy pair at W=4 L=4 has 0.94 % sigma (tt, 30 samples);
  W=4 L=1 has 4.3 %, W=8 L=2 1.5 %.
- **Copies** MIx, MIy: nfet_01v8 W=3.4 L=4 (MIy W=3.417), sources on vssa, so
  nothing switches under their gates. They copy 0.85 of the x and y currents
  into p and q.
- **Latch** (StrongARM form): MNa/MNb nfet W=2 L=0.5 and MPa/MPb pfet W=2 L=0.5
  cross-coupled, separate instances; precharge pfets on outa/outb (W=0.5) and
  p/q (W=1, they carry the copies in equalise). Equalise (clk high): p, q,
  outa, outb at vdda; the copies flow from vdda through the p/q precharge
  (the main current). clk falls: the precharge opens, p and q discharge at the
  copied currents, the pair regenerates; p and q end at vssa, so the copies
  stop and nothing flows until the next equalise.
- **Built-in bias**: MIy is 0.5 % wider than MIx, about +0.1 unit (the
  nominal offset reads +0.0625 unit, the 1/8-unit bin above 0), so a zero input
  resolves to dec = 0.
- **SR**: outa and outb each drive an identical inverter (sa, sb; hvt pfet
  W=0.84, nfet W=0.42), whose nfets (W=1.5) pull one side of a keeper (qs, qb)
  low; dec = not qb through an hvt W=1.5 / W=0.75 inverter into the logic input
  and 20 fF.
- **Logic inputs (DR7)**: pd is read by an inverter with an hvt pfet W=0.55 L=0.5
  (pdb), then pdi = not pdb; clk by a NOR2(clk, pdi), its first vdda gate, with
  hvt pfets W=2 L=0.5, the clk one on the vdda side. en0 is then buffered (en)
  to the precharge gates.
- **pd**: en low (precharged, no path to vssa), x and y clamped to vssa by
  minimum nfets on pdi (the copies carry nothing whatever the upstream does),
  qs pulled low by pdi (dec = 0 in pd and after it).

### Figures (schematic, stand-ins for rgc/bias/array)

blk_latch (x and y through pfet_01v8_lvt W=8 L=0.5 common gates, +-1 unit on
11 chips, 0 on 2 chips; pd entered once in clk high and once in clk low):

| corner | t_dec_ns | dec_errors | zero_resolves | ilatch_ua | dec_pd (V) | iq_latch_na |
|---|---|---|---|---|---|---|
| tt | 3.39 | 0 | 1 | 10.11 | 1.2e-8 | 0.71 |
| ss_cold | 4.46 | 0 | 1 | 9.72 | 1.1e-8 | 0.23 |
| ff_hot | 3.02 | 0 | 1 | 10.95 | 4.6e-8 | 1.18 |
| ff_hot, vdd_logic 1.62 | 2.86 | 0 | 1 | 10.90 | 4.8e-8 | 0.92 |
| ss_cold, vdd_logic 1.98 | 4.48 | 0 | 1 | 9.75 | 1.3e-8 | -0.46 |

Limits: t_dec 6 ns at ss_cold; iq budget 30 nA at ff, 85 C; about 10 uA.
The -0.46 nA with vdd_logic 0.36 V above vdda is the clk's edges pumping a
little charge into vdda; it is listed, not a fault.

offset (30 samples; bisection, 7 trials of 3 clocks, 1/8-unit resolution):

| corner | sigma (units) | mean (units) | range | nominal |
|---|---|---|---|---|
| tt | 0.362 | +0.079 | -0.56 to +0.81 | +0.0625 |
| ss_cold | 0.404 | +0.088 | -0.56 to +0.81 | +0.0625 |
| ff_hot | 0.299 | +0.092 | -0.44 to +0.69 | +0.0625 |

Budget: latch 0.55 unit sigma, mean below 0.3 unit. The stand-in rgc has ideal
I_B and replica sources, so the I_B-against-replica share (0.15 unit) is not
in these figures yet. Bracketing checked: the input shifted by +10 and -10
units prints 99; shifted by -3.3 units prints 3.4375.

For scitap_rgc: x and y each load the common gate with about 0.2 pF (Cgs of the
W=4 L=4 diode and the W=3.4 L=4 copy); the latch kicks x by +50 / -32 mV at
ss_cold (common to x and y), settled well before the next decision. x climbs to
1.24 V at 62 uA (ss_cold), where the stand-in common gate with a fixed gate
leaves saturation; from x at 0 A (deep clamp) to +1 unit within one chip the
decision is right at tt and ss_cold.

### Failures met (cause and fix)

1. **Tail-switch kickback, slow decision.** First cut: copies with a common
   tail switch on en. At clk's fall the tail node fell about 0.5 V and pulled x
   and y down through the copies' Cgs (~90 fF each against ~300 fF), so the
   copies nearly stopped until x recovered: t_dec 4.9 ns at tt. Fix: copy
   sources on vssa; the p/q precharge holds p and q while the copies flow
   during equalise. t_dec 2.5 ns at tt (same sizes), at the cost of the copies'
   current in equalise.
2. **Hysteresis from the SR's load.** NAND3 SR gates read outa/outb directly;
   their input capacitance depended on the held state, so a zero input
   followed the previous decision (a 0 after a +1 chip went to 1). Fix: an
   identical inverter on each of outa/outb, both in the same state during
   equalise, ahead of the SR. Zero input now resolves to 0 after a 1 and after
   a 0.
3. **pd current 252 nA at ff_hot.** Standard pfets at L=0.15 that are off in pd
   (en buffer, SR inverters, keeper, output) leak 52 nA/um at ff, 85 C. Fix:
   those pfets are hvt (0.07 nA/um). 2.6 nA.
4. **Crossing vdda 1.98 / vdd_logic 1.62 at ff_hot: 73 nA in pd.** An hvt pfet
   at L=0.15 with Vsg = 0.36 V passes 128 nA/um at ff_hot; at L=0.5, 0.015 nA/um.
   Fix: every pfet that reads a logic-level input is hvt with L=0.5, and pd
   gates clk through its vdda-level copy pdi. 2.1 nA.
5. **Model bin: pfet_01v8_hvt W=0.42 L=0.5 at ss_cold** passes 18 nA at Vsg = 0
   and 1.5 uA at Vsg = 0.36 V (W=0.55, W=1 and W=0.42 L=1 pass about 2 pA).
   Seen as 19 nA in pd at ss_cold. Fix: the pd receiver pfet is W=0.55 L=0.5.
6. **clk charge pumped into vdda in pd** (iq -0.3 nA at tt) through the NOR's
   middle node, floating between two off pfets. Fix: the clk pfet on the vdda
   side, so clk's edges couple into a node held at vdda. +0.7 nA.
7. **Mean current 11.9 uA at tt** against about 10 uA with 1:1 copies. Fix:
   copy ratio 0.85 (W=3.4): 10.1 uA; t_dec at ss_cold 4.06 to 4.46 ns; offset
   sigma at tt 0.32 to 0.36 unit (within the sampling error of 30 samples;
   0.75 gave 8.9 uA, 4.85 ns, 0.36 unit).

Bench notes: in ngspice's `compose ... values 1 -1` the minus is read as a
subtraction (one value, 0), so the signs of the chips are flags 0/1. Each
`tran` opens a new plot and the bisection's `let` vectors are left behind in
the old one: the range is kept in string variables (`set`) across trials.

### Open

- offset.sp runs with stand-ins (build/work/wc/standins.sp) for scitap_rgc,
  scitap_bias and scitap_array; swap the marked `.include` for the real files
  when they land. The dump returns are bench sources at vdda - 0.5 V until the
  core's diode returns exist.
- The offset with the real array, rgc (I_B against replica) and bias is not
  run yet.

## Array layout (layout/scitap_array.py)

`make gds` draws build/gds/scitap_array.gds with klayout.db (layer numbers
from the kit's sky130A.lyp; spacings from its KLayout deck and Magic tech
file). `signoff run signoff/scitap_array.toml` judges it: the kit's KLayout
deck and Magic's full rules, LVS by Magic and netgen against
spice/scitap_array.sp and spice/scitap_tap.sp, and the fullscale bench on the
extracted array, with the bias, DAC, input stage and latch from their
schematic files (scitap/trim.py includes the blocks that the netlist lacks).
signoff/scitap.toml gives the array the same layout, so its benches simulate
the extracted array; the array's Cwire_est_* capacitors are gone.

### Floor plan

One tap is a cell of 29.14 x 26.97 um. Fifteen abut in x, so the rails that
each tap draws from edge to edge run across the array; the two dump diodes
stand in a 4.1 um column after the last tap. The array is 441.2 x 26.97 um:
11,910 um2 (scitap_array.area_um2; budget 0.015 mm2). A tap, from the bottom:

- vssa (metal 1, 0.5 um) over a ptap strip.
- N units: nine columns (dummy 4 2 4 1 4 2 4 dummy, pitch 1.75 um), each a
  unit nfet (W=1, L=4) under its cascode (W=1, L=1) in one diffusion with a
  contact between them (ns). The unit gates are one poly strip across the
  seven columns (vbn), the cascode gates another (vcn), each contacted in the
  six gaps to its metal-1 rail; the dummies' gate, source and drain are on
  vssa. ns goes to its cell's metal-1 track over the unit gates, nc to its
  cell's track above the columns.
- vssa_mid; the N row: the three lvt N switch pairs and the drivers' nfets,
  with the dump_n rail over it.
- the gap between the rows (2.9 um): each inverter's gate runs through it;
  contacts sit at four levels: li from inverter to inverter and to the
  switch gates (D and A), poly from the second inverter's gate to a switch
  gate, and the metal-2 inputs (C and B). pd is a metal-3 rail over level B;
  the nwell's edge is between B and C.
- the P row: the three P switch pairs, the drivers' hvt pfets, the pd
  inverters and the hvt header (two fingers of W=2), with the wire and
  dump_p rails over it; vsw (the header's rail, one per tap) and vdda_mid
  above it.
- P units: the pc tracks, seven cascodes (W=2, L=0.5), each with its source
  under its unit's drain, the ps tracks, and nine unit islands (W=4, L=1,
  same order, pitch 1.85 um); a unit's drain strip runs on in li to its
  cascode's source. vcp and vbp are poly bars contacted above each gate.
  vdda (metal 1, 0.4 um) over an ntap strip on top.
- In x the middle band is three slices of 8.15 um, one per cell: its P
  driver (two inverters), the P pair over the N pair, its N driver; then
  the pd inverters, the header and two metal-2 straps (vdda_mid to vdda,
  vssa_mid to vssa). Each N pair's wire side joins the P row's wire rail
  through a metal-2 strap. Each tap's six logic inputs come in on metal 2,
  pon from the top edge and non from the bottom edge, labelled there.

The middle band sets the width: the unit blocks fill 16.7 of the 29.1 um,
and the rest of their rows is empty. Drivers in two rows would take about a
third off the area; not done, since the area is within budget.

### DRC and LVS failures met (cause and fix)

1. poly.2 (KLayout 180, Magic 270): the contact pads in the gap, at 0.275 um
   from the N row and 0.32 um from the P row, came 0.01 to 0.055 um from the
   gates' end caps. Fix: levels D and A 0.5 um from the rows.
2. ct.1_b, ct.2, mcon.2 (300, 165, 330): the mcons of the unit source strips
   on the vdda rail fell on or beside the ntap strip's own row of mcons.
   Fix: strips that reach a tap strip join its li and have no mcon of their
   own.
3. m1.6 (KLayout 30, Magic 90): the ns1 and ps1 tracks join one unit only;
   at 0.29 x 0.23 um they had 0.067 um2 of metal 1 (least 0.083). Fix:
   tracks at least 0.5 um long.
4. poly.4 (Magic, 60): the header's gate extension, one rectangle across
   both fingers, touched the diffusion between them. Fix: one extension per
   finger, joined by a bar at level A.
5. diff/tap.10 (Magic, 16): the tap strips ran to each tap's edges, so at
   the array's ends the nwell did not enclose the ntap by 0.18 um. Fix: tap
   diffusion 0.2 um in from each tap's edges (li and metal stay continuous).
   The first contact then sat at the tap's end, licon.7 (Magic, 240): the
   first contact now 0.12 um in.
6. LVS refused the schematic while it held the ideal Cwire_est_*
   capacitors. Fix: removed (the extraction replaces them). Then LVS
   matched: 827 devices and 100 ports.

### Extracted wiring capacitance

`make wirecap` (Magic's extraction of the GDS, capacitance only, all
capacitors on the net summed). The first floor plan had the wire on a rail
in each row (joined in every tap) with the dump rails 0.25 um from it; the
wire then had 186.3 fF, 81 fF of it to the dumps, and the dumps 88.8 and
89.8 fF. One wire rail, in the P row, and the dump rails 1.2 um from it (centres):

| net | extracted (fF) | old estimate (fF) | largest parts (fF) |
|---|---|---|---|
| wire | 101.2 | 150 | dump_p 18.7, vdda 14.5, vssa 8.1 |
| dump_p | 76.5 | 150 | wire 18.7, vdda 14.6 |
| dump_n | 74.3 | 150 | vssa 46.9, wire 5.2 |
| vbp | 155.0 | 100 | vdda 117.2 (poly bar and rail over the nwell) |
| vcp | 98.5 | 100 | vdda 52.9 |
| vbn | 136.2 | 100 | vssa 84.2 |
| vcn | 73.5 | 100 | vssa 36.1 |
| pd | 63.5 | - | vssa 22.6, vdda 13.3, wire 7.0 |

The bias lines each carry about 3.5 pF of gates, so the 55 fF and 36 fF
above the estimates on vbp and vbn add 1.6 % and 1.0 % to their charge
at start-up. Whole array: 2210 fF of wiring (scitap_array.wiring_fF).

### Full scale on the extracted array

`signoff run signoff/scitap_array.toml` (extracted array, other blocks
schematic), after the single trim (codes 17 and 17 at tt):

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| fullscale_pos (units) | 0.0804 | -1.0736 | 0.096 | -3 to 3 |
| fullscale_neg (units) | -0.2666 | 0.9156 | -1.489 | -3 to 3 |

The same as the schematic's to the printed digits: the bench reads
operating points, the extraction adds only capacitance, and the drawn
devices have the schematic's W and L.

### Run times (8 cores, shared)

- `make gds`: about 1 s. `signoff extract signoff/scitap_array.toml
  scitap_array`: 3 s.
- `signoff run signoff/scitap_array.toml`: 60 to 62 s wall in two runs,
  SIGNOFF PASS (drc 5 s, lvs 3 s, pex 3 s, spec 56 to 59 s for the three
  corners, faults 3 s).
- `signoff sim signoff/scitap.toml fullscale --corner tt`, whole core with
  the extracted array: 46 s; pos_err 0.0804, neg_err -0.2666 units.
- `signoff sim signoff/scitap.toml flag --corner tt` with the extracted
  array: ngspice error after the transient (215 s), no figure.
  benches/flag.sp sums the wire current for its plot from the taps' switch
  devices by name (`@m.xcore.xarray.xt0.xmpsw1...[id]`), and the extracted
  netlist renumbers its devices, so those vectors are missing and the run
  is void (at any corner: the names do not depend on it). The same deck
  without those lines (a scratch copy, not committed): flag_errors 0 at tt,
  215 s extracted against 118 s with the array's schematic. The array's
  5,500 extracted capacitors make the whole-core transients about 1.8 times
  slower.

### Planted fault

tests/faults/wire_mcon.patch leaves out the mcon under the metal-2 strap on
the N pairs' wire side. `signoff run signoff/scitap_array.toml` reports it
caught by lvs ("port wire lacks 45 nfet_01v8_lvt source/drain").

### Open

- benches/flag.sp needs a summed current that survives extraction, for
  instance a 0 V source between the array's wire pin and the wire in
  scitap_core, read by name.
- The whole-core benches' time with the extracted array (1.8 times the
  schematic's on the flag bench) against the CI budget.
