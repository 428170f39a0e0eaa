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

Blocks, one SPICE subcircuit a file in `spice/` (sizes and their reasons are
beside each device): `scitap_tap` and `scitap_array`, `scitap_dac`,
`scitap_rgc`, `scitap_latch`, `scitap_bias`, joined in `scitap_core`.
Each file is written by hand.

## Results

Figures from the whole sign-off run of `.ci/run` on a clean clone of commit
873cfbb (`signoff run signoff/scitap.toml`, 2026-12-22, 1907 s on 8 cores; the
run on 1f144f5, whose circuit and benches are the same, gave the same
figures in 2170 s),
copied from its build/signoff/scitap/spec/values.csv. All are from the
**schematic** (no block is drawn yet), with estimated wire loads; offset is
the sigma of 30 mismatch samples a corner. Verdict: SIGNOFF OPEN (every
failed item stands on `signoff/pending`).

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| fullscale_pos (units) | -3 to 3 | 0.080 | -1.074 | 0.096 | met |
| fullscale_neg (units) | -3 to 3 | -0.267 | 0.916 | -1.489 | met |
| offset_sigma (units, 30 samples) | at most 1 | 0.454 | 0.506 | 0.388 | met |
| recovery (ns, slow corner only) | at most 60 | - | 55.07 | - | met |
| startup (chips) | at most 16 | 28 | 999 | 24 | pending |
| pd_current (nA, 85 C) | at most 500 | 217.2 | 71.0 | 1526.1 | pending |
| mean_current (uA, tt only) | at most 320 | 208.1 | - | - | met |
| flag_test (chips) | 0 | 0 | 0 | 0 | met |
| function_tt (wrong decisions, 3 units) | 0 | 0 | - | - | met |
| function (wrong decisions, 6 units) | 0 | 0 | 0 | 0 | met |
| stability (deg, -16 to +16 units) | at least 60 | 75.9 | 76.9 | 81.5 | met |
| stability_clamped (deg, project row) | at least 60 | 0 | 0 | 81.3 | pending |
| model_agree (% FS) | at most 2 | - | - | - | pending: no model yet |
| detect_prob, false_flags (stretch) | 0.9, 1e-3 | - | - | - | not measured: no model yet |
| logic_bench (failures) | 0 | - | - | - | pending: not built |
| logic_route, logic_setup, logic_hold | 0, 0 ns, 0 ns | - | - | - | pending: not built |

Mean offset over the samples (datasheet, DR3): +0.058, +0.071 and +0.067
units at tt, ss_cold and ff_hot. At ss_cold the start-up after the pd
release gave no qualifying chip (999); after the supply ramp it gave 5 chips
at every corner. The loop has no unity crossing at +105 units at tt and
ss_cold, where its gain is below 1 (0 deg is printed).

![flag test at tt](doc/flag_tt.png)

The flag test at tt, from `make flag` (schematic, the circuit of that run):
the summed current read at the taps' wire switches follows the ideal window
sum (the spikes at each edge are the switches' gate charge, under 1 ns), and
flag rises once, in the chip after the aligned window.

## Commands

The project needs `signoff`, the machine's sign-off command (`signoff help`),
with ngspice (built with Icarus co-simulation), Icarus Verilog and the SKY130
kit under `$PDK_ROOT`. Its last line is the verdict: only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`, the list of open items, with its reason.

The main job, the flag test at tt (a full-scale echo among idle chips, whole
core and logic on transistors), with its plot of the summed current and the
flag in `doc/flag_tt.png`:

    make flag

The tests: the project's own pytest, then the sign-off, whole (every bench at
every corner; 1907 s and 2170 s on 8 cores in the last two runs, of which
the 90 offset samples take the most):

    make test

`.ci/run` installs what these need and runs `make test` from a clean clone.

## Documents

- `doc/design-notes.md`: each design failure met, with its cause and fix,
  and each recorded attempt at a missed limit.
- `doc/review.md`: the findings of the plan's review, each with the test or
  run that covers it.
