# scitap_latch: design notes (draft)

Block: `spice/scitap_latch.sp`, ports `vdda vssa pd clk x y dec`.
Benches: `benches/blk_latch.sp` (the block alone, fed through stand-in pfet
common gates), `benches/offset.sp` (bisection with input stage, bias and array;
stand-ins for the blocks not yet in `spice/`, in one marked `.include` block).

## Topology and sizes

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

## Figures (schematic, stand-ins for rgc/bias/array)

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

## Failures met (cause and fix)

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

## Open

- offset.sp runs with stand-ins (build/work/wc/standins.sp) for scitap_rgc,
  scitap_bias and scitap_array; swap the marked `.include` for the real files
  when they land. The dump returns are bench sources at vdda - 0.5 V until the
  core's diode returns exist.
- The offset with the real array, rgc (I_B against replica) and bias is not
  run yet.
