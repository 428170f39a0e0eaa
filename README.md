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
 | flag register (blanked 5 chips after pd or reset), boost        |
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
`scitap_core`. Four blocks are drawn, each by a short klayout.db script in
`layout/` on one module of drawing primitives (`layout/draw.py`), and every
bench simulates their extraction; the bias is simulated from its SPICE, and
`scitap_core.sp` keeps its estimates of the wiring between blocks until the
core is assembled.

| block | script | size (um) | matching |
|---|---|---|---|
| scitap_array | `layout/scitap_array.py` | 441.2 x 27.0 | 15 taps of 29.1 x 27.0 um, units in the row order 4 2 4 1 4 2 4 with a dummy at each end |
| scitap_dac | `layout/scitap_dac.py` | 88.0 x 40.7 | 127 units over their cascodes in three rows, the 7 bits point-symmetric about the centre slot (common centroid), dummies at the row ends |
| scitap_rgc | `layout/scitap_rgc.py` | 55.9 x 55.0 | main and replica sides mirrored about one axis; common gate and comparator copies interleaved; the 40 I_B units alternating in one row; XR1 and XR1r common centroid; MIM capacitors and poly resistors drawn |
| scitap_latch | `layout/scitap_latch.py` | 41.5 x 15.1 | each matched pair a cross-quad about the core's axis, dummies at every row end; x and y, p and q routed alike |

![the first tap of the drawn array](doc/scitap_array.png)

![the drawn DAC](doc/scitap_dac.png)

![the drawn input stage](doc/scitap_rgc.png) ![the drawn latch](doc/scitap_latch.png)

## Results

Figures from the whole sign-off run of `.ci/run` on a clean clone of commit
94822fe (2026-12-23, 5778 s on 8 cores, `signoff run` of
`signoff/scitap_array.toml` then `signoff/scitap.toml`), copied from their
spec/values.csv. Source: **extracted array**, the other four blocks
**schematic** (signoff labels such a mixed netlist "schematic"), but the
offset bench, whose wire load is one schematic tap with the extracted
array's wiring capacitance (schematic); the model rows are the error model
(**model**) against those transistors; the logic rows are Icarus and the
stock flow's own timing. The full-scale rows are judged a second time in
`signoff/scitap_array.toml` on the extracted array with the same figures.
Offset is the sigma of 30 mismatch samples a corner, the model rows the
worst of 3. Verdicts: SIGNOFF PASS for scitap_array (zero DRC errors in
KLayout's deck and Magic's rules, LVS match, the planted layout fault
caught) and SIGNOFF PASS for scitap (every row met, the three planted
faults of circuits and logic caught); `signoff/pending` holds no row of
the specification, only the project's own row for the CI wall time, which
missed its 30-minute aim.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| fullscale_pos (units) | -3 to 3 | -0.177 | -1.380 | -0.155 | met |
| fullscale_neg (units) | -3 to 3 | 0.089 | 1.387 | -0.647 | met |
| offset_sigma (units, 30 samples, schematic) | at most 1 | 0.417 | 0.460 | 0.362 | met |
| recovery (ns, slow corner only) | at most 60 | - | 55.07 | - | met |
| startup (chips) | at most 16 | 13 | 13 | 13 | met |
| pd_current (nA, 85 C) | at most 500 | 32.8 | 36.0 | 34.3 | met |
| mean_current (uA, tt only) | at most 320 | 224.2 | - | - | met |
| flag_test (chips) | 0 | 0 | 0 | 0 | met |
| function_tt (wrong decisions, 3 units) | 0 | 0 | - | - | met |
| function (wrong decisions, 6 units) | 0 | 0 | 0 | 0 | met |
| stability (deg, -16 to +16 units) | at least 60 | 74.6 | 76.3 | 80.5 | met |
| model_agree (% FS, model against transistors, 3 samples) | at most 2 | 0.036 | 0.243 | 0.473 | met |
| detect_prob (model, stretch, worst of 3 samples) | at least 0.9 | 0.928 | 0.929 | 0.924 | met |
| false_flags (per chip, model, stretch, worst of 3) | at most 1e-3 | 5.6e-4 | 6.1e-4 | 4.7e-4 | met |
| logic_bench (failures, Icarus) | 0 | 0 | - | - | met |
| logic_route, logic_setup, logic_hold (stock flow, slow and fast, 5 % derate) | 0, 0 ns, 0 ns | 0, 5.316 ns, 0.162 ns | - | - | met |
| bias_settle (ns, project row) | at most 400 | 258.9 | 300.0 | 267.9 | met |
| stability_clamped (deg, project row) | at least 60 | 79.6 | 71.1 | 86.9 | met |
| loop_gain_under_unity (dB, project row) | at most 0 | -3.14 | -15.28 | -28.01 | met |

Mean offset over the samples (DR3): +0.233, +0.263 and +0.204 units at tt,
ss_cold and ff_hot (nominal, without mismatch, +0.0625 at tt). Start-up:
the row's figure is read at flag, which the logic blanks for 12 chips after
pd falls or reset ends; its decisions alternate from the first chip after pd
falls, so the figure is that of the first flag that carries a decision. Read
at dec the decisions are right from the first judged chip after pd falls at
tt and ff_hot and from the third at ss_cold, and from the 4th or 5th chip
after the supply ramp. Recovery from the deepest clamps (deep_ns, ss_cold):
55.06 ns. The loop has no unity crossing at +105 units at tt and ss_cold;
its peak gain there is the loop_gain_under_unity row. The model's noise
estimate (.noise, for a clocked circuit an estimate) is 0.15 to 0.19 unit
rms; detection uses a sample quantiser step of half the noise rms and a
threshold of 26 units (doc/datasheet.md). The crossings of the ranges (six
more corners, each block's shortest bench) met every row:
`doc/crossings.md`. The datasheet is `doc/datasheet.md`.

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
Netgen, KLayout (and its Python module), OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under
`$PDK_ROOT`. The last line of each `signoff run` is its verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands on `signoff/pending`, the list of open items, with its reason.

The main job, the flag test at tt (a full-scale echo among idle chips, whole
core and logic on transistors), with its plot in `doc/flag_tt.png`:

    make flag

The tests: the project's own pytest, then the sign-off, whole, of each
configuration in `signoff/` (5778 s on 8 cores in the last run, against an aim of 30 minutes: see the design notes, simulation time):

    make test

`.ci/run` installs what these need and runs `make test` from a clean clone.
Outside CI: `make rtl` (the logic's self-checking bench), `make flow` (the
stock flow and its timing), `make plots` (every PNG in doc/: `flag`,
`bias_plot`, `trim_plot`, `offset_plot`, `startup_plot`, `detect_plot`,
`layout_png`), `make crossings` (the crossing runs, recorded in
`doc/crossings.md`), `make gds` (build/gds/, every drawn block), `make
wirecap` (the extracted wiring capacitance).

## Documents

- `doc/datasheet.md`: pins, supplies, operating conditions, results over
  the corners, power-down, start-up and trim, the threshold, the error
  model's detection statistics, the logic, and the main curves.
- `doc/design-notes.md`: each design failure met, with its cause and fix,
  and each recorded attempt at a missed limit.
- `doc/design_review.rst`: the findings of the plan's review, of the first
  cut's and of later rounds, each with its severity, fix and the test or
  run that covers it, and the four planted faults.
- `doc/crossings.md`: the crossing runs, written by `make crossings`.
