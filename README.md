# Scitap

Scitap is a 15-tap current-summing correlator IP on SKY130 (analog supply
1.62 to 1.98 V, -40 to 85 C). It correlates a stream of signed 4-bit samples
with a 15-chip code at 10 Mcps and raises `flag` at the chip whose window
matches the code, for a duty-cycled coded-echo sensor. Each tap steers
binary-weighted current cells (1, 2 and 4 units of 0.5 uA) onto one summing
wire, P cells sourcing for a positive product and N cells sinking for a
negative one; cells not in use are steered to a dump, so the array draws a
constant current. A 7-bit current DAC subtracts the threshold on the same
wire, a regulated cascode holds the wire, and a current latch decides once a
chip. The logic (shift register, tap encoder, threshold register, flag with
blanking, boost one-shot) is synthesisable SystemVerilog.

```
 sample_in[3:0], code[14:0], thresh_in[6:0], pd, rst_n, clk
        |
 +------v---------------------------- rtl/scitap_logic.sv ---------+
 | 15 x 4 shift register -> tap encoder    threshold register      |
 | flag register (blanked 12 chips after pd or reset), boost       |
 +----+---------------------------+----------------+--------^------+
      | pon[44:0], non[44:0]      | thr[6:0]       | boost  | dec
 +----v-------------+      +------v-------+        |   +----+---------+
 | scitap_array     |      | scitap_dac   |        |   | scitap_latch |<- clk, pd
 | 15 x scitap_tap  |      | 1..64 units  |        |   | current latch|
 | +1 +2 +4 P cells |      | sunk from    |        |   | with SR hold |
 | -1 -2 -4 N cells |      | the wire     |        |   +--^-------^---+
 +----+--------+----+      +------+-------+        |     x|       |y
      |  wire  | dump_p, dump_n   | wire           |  +---+-------+---+
      +--------+------------------+----------------+->| scitap_rgc    |
                                                   |  | regulated     |
 iref 5 uA --> scitap_bias <-- pd, trims, boost ---+  | cascode,      |
               vbp vcp vbn vcn vbb -----------------> | class AB      |
                                                      +---------------+
```

Blocks, one SPICE subcircuit a file in `spice/`, written by hand (sizes and
their reasons are beside each device): `scitap_tap` and `scitap_array`,
`scitap_dac`, `scitap_rgc`, `scitap_latch`, `scitap_bias`, joined in
`scitap_core`. The array is drawn by `layout/scitap_array.py` (klayout.db:
15 taps of 29.1 x 27.0 um, units in the row order 4 2 4 1 4 2 4 with a
dummy at each end, 11,910 um2 in all) and every bench simulates its
extraction; the other blocks are simulated from their SPICE.

![the first tap of the drawn array](doc/scitap_array.png)

## Results

Figures from the whole sign-off run of `.ci/run` on a clean clone of commit
44e46c2 (2026-12-23, 1201 s on 8 cores, `signoff run` of
`signoff/scitap_array.toml` then `signoff/scitap.toml`), copied from their
spec/values.csv. Source: **extracted array**, the other four blocks
**schematic** (signoff labels such a mixed netlist "schematic"); the
full-scale rows are judged a second time in `signoff/scitap_array.toml` on
the extracted array with the same figures. Offset is the sigma of 30
mismatch samples a corner. Verdicts: SIGNOFF PASS for scitap_array (zero
DRC errors in KLayout's deck and Magic's rules, LVS match, the planted layout
fault caught); SIGNOFF OPEN for scitap (every failed item stands on
`signoff/pending`; the planted circuit fault caught).

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| fullscale_pos (units) | -3 to 3 | -0.177 | -1.380 | -0.155 | met |
| fullscale_neg (units) | -3 to 3 | 0.089 | 1.387 | -0.647 | met |
| offset_sigma (units, 30 samples) | at most 1 | 0.417 | 0.460 | 0.362 | met |
| recovery (ns, slow corner only) | at most 60 | - | 55.07 | - | met |
| startup (chips) | at most 16 | 9 | 9 | 9 | met |
| pd_current (nA, 85 C) | at most 500 | 32.8 | 36.0 | 34.3 | met |
| mean_current (uA, tt only) | at most 320 | 224.2 | - | - | met |
| flag_test (chips) | 0 | 0 | 0 | 0 | met |
| function_tt (wrong decisions, 3 units) | 0 | 0 | - | - | met |
| function (wrong decisions, 6 units) | 0 | 0 | 0 | 0 | met |
| stability (deg, -16 to +16 units) | at least 60 | 74.6 | 76.3 | 80.5 | met |
| bias_settle (ns, project row) | at most 400 | 258.9 | 300.0 | 267.9 | met |
| stability_clamped (deg, project row) | at least 60 | 79.6 | 71.1 | 86.9 | met |
| loop_gain_under_unity (dB, project row) | at most 0 | -3.14 | -15.28 | -28.01 | met |
| model_agree (% FS) | at most 2 | - | - | - | pending: no model yet |
| detect_prob, false_flags (stretch) | 0.9, 1e-3 | - | - | - | not measured: no model yet |
| logic_bench (failures) | 0 | - | - | - | pending: not built |
| logic_route, logic_setup, logic_hold | 0, 0 ns, 0 ns | - | - | - | pending: not built |

Mean offset over the samples (DR3): +0.233, +0.263 and +0.204 units at tt,
ss_cold and ff_hot (nominal, without mismatch, +0.0625 at tt). Start-up:
the row's figure is read at flag, which the logic blanks for 12 chips after
pd falls; read at dec the decisions are right from the first chip after pd
falls at every corner, and from the 4th or 5th chip after the supply ramp.
Recovery from the deepest clamps (deep_ns, ss_cold): 55.06 ns. The loop has
no unity crossing at +105 units at tt and ss_cold; its peak gain there is
the loop_gain_under_unity row. The crossings of the ranges (six more
corners, each block's shortest bench) met every row: `doc/crossings.md`.

![flag test at tt](doc/flag_tt.png)

The flag test at tt, from `make flag` (extracted array, other blocks
schematic): the net current as the latch sees it, x - y, against the ideal
window sum less the threshold, with the decision instants. Below about -15
units the input stage clamps (the common gate keeps its least current and
the push sources the rest), so x - y stays near there at idle. flag rises
once, in the chip after the aligned window.

## Commands

The project needs `signoff`, the machine's sign-off command (`signoff help`),
with ngspice (built with Icarus co-simulation), Icarus Verilog, Magic,
Netgen, KLayout (and its Python module) and the SKY130 kit under
`$PDK_ROOT`. The last line of each `signoff run` is its verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands on `signoff/pending`, the list of open items, with its reason.

The main job, the flag test at tt (a full-scale echo among idle chips, whole
core and logic on transistors), with its plot in `doc/flag_tt.png`:

    make flag

The tests: the project's own pytest, then the sign-off, whole, of each
configuration in `signoff/` (1201 s on 8 cores in the last run):

    make test

`.ci/run` installs what these need and runs `make test` from a clean clone.
Outside CI: `make crossings` (the crossing runs, recorded in
`doc/crossings.md`), `make gds` (build/gds/scitap_array.gds), `make
layout_png`, `make wirecap` (the extracted wiring capacitance), `make
bias_plot` (`doc/bias_startup_ss_cold.png`).

## Documents

- `doc/design-notes.md`: each design failure met, with its cause and fix,
  and each recorded attempt at a missed limit.
- `doc/design_review.rst`: the findings of the plan's review and of the
  first cut's, each with its severity, fix and the test or run that covers
  it.
- `doc/crossings.md`: the crossing runs, written by `make crossings`.
