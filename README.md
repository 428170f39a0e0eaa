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
`scitap_core`. All five blocks are drawn, each by a short klayout.db script
in `layout/` on one module of drawing primitives (`layout/draw.py`), and
the core is assembled in one layout, `layout/scitap_core.py`: the five
blocks' GDS placed as cells and the nets between them drawn as straight
metal runs, with its pins on the edge and a LEF abstract (`make lef`).
Which views each bench of `signoff/scitap.toml` simulates:

| benches | views |
|---|---|
| flag, startup, blk_bias, pd, power; recovery and decide after their trim search | the assembled core's extraction, blocks and the wiring between them (parallel units merged: 3,102 devices as 1,121, each group one instance of m = mult = its units, `scitap/merge.py`, `make gds`) |
| fullscale, the trim searches, model | the five blocks' extractions joined as in `scitap_core.sp`, which has no wire loads (the bias's parallel units merged, 1,476 devices as 172) |
| loop | the same, with the assembled core's extracted wiring between blocks as capacitors to ground (wire 14.1 fF, x and y 3.8 fF, dump_n 9.2 fF) |
| offset | the extracted latch, input stage and bias, one schematic tap and the extracted array's wiring capacitance on the wire |
| rtl, flow | the logic: Icarus, and the stock flow's own timing |

Each drawn block's own configuration (`signoff/scitap_array.toml` and the
others) simulates that block's extraction and the other blocks' schematics,
joined by `scitap_core.sp`; `signoff/scitap_core.toml` judges the
assembled core (DRC, LVS, its LEF, and the flag test on its extraction).

| block | script | size (um) | matching |
|---|---|---|---|
| scitap_array | `layout/scitap_array.py` | 441.2 x 27.0 | 15 taps of 29.1 x 27.0 um, units in the row order 4 2 4 1 4 2 4 with a dummy at each end |
| scitap_dac | `layout/scitap_dac.py` | 88.0 x 40.8 | 127 units over their cascodes in three rows, the 7 bits point-symmetric about the centre slot (common centroid), dummies at the row ends |
| scitap_rgc | `layout/scitap_rgc.py` | 55.9 x 55.0 | main and replica sides mirrored about one axis; common gate and comparator copies interleaved; the 40 I_B units alternating in one row; XR1 and XR1r common centroid; MIM capacitors and poly resistors drawn |
| scitap_latch | `layout/scitap_latch.py` | 41.5 x 15.1 | each matched pair a cross-quad about the core's axis, dummies at every row end; x and y, p and q routed alike |
| scitap_bias | `layout/scitap_bias.py` | 120.3 x 328.0 (39,470 um2) | the reference and both trim mirrors, 405 T, in one common-centroid array with dummies at its edges; XMC, XMTPC and XMTNC alike side by side; pm's self-cascode mirrors interdigitated; poly resistors drawn; rows over metal-1 channels, metal-2 lanes at the left |
| scitap_core | `layout/scitap_core.py` | 486.9 x 163.4 (79,563 um2: 1.36 times the five blocks' summed 58,667 um2, against an aim of 1.3) | the array across the top, its pon straight up to the top edge and its non round its far end in a channel under it; the DAC (mirrored) over the input stage at the wire's end, the latch beside the input stage so that x and y run straight and alike; the bias turned under the rest of the array; the wire 92 um of metal 1 between vssa lines, no logic line crossing it, x or y (the array's vbn and vcn, whose pins lie under its wire pin, cross the wire's stub once each in metal 3 over a vssa plate); supplies in metal 4 (vdda and vssa one piece each, worst drop 5.2 mV, 0.29 %, computed) |

![the first tap of the drawn array](doc/scitap_array.png)

![the drawn DAC](doc/scitap_dac.png)

![the drawn input stage](doc/scitap_rgc.png) ![the drawn latch](doc/scitap_latch.png)

![the drawn bias](doc/scitap_bias.png)

![the assembled core](doc/scitap_core.png)

The drawn bias on its extraction (one `signoff sim` a corner; design
notes, Layout: scitap_bias): the startup row of its own configuration
(`signoff sim signoff/scitap_bias.toml startup --corner C`, the other
blocks schematic) 9 chips at tt, ss_cold and ff_hot (c6a8612), as with
the bias schematic; the decisions are right from the 4th chip after pd falls at tt
and ss_cold (2nd with the bias schematic at tt). The project's bias_settle
row (`signoff sim signoff/scitap.toml blk_bias --corner C`, all five
blocks extracted, bias at c1b475e): 273.2 ns at tt, 325.0 ns at ss_cold
and 340.1 ns at ff_hot, met (limit 400; 407.6 ns at ss_cold as first drawn,
c6a8612, before pm got its own boost: design notes, Layout: scitap_bias,
failures 6 and 7); the startup row at ss_cold on c1b475e 9 chips. Zero DRC
errors in KLayout's deck and Magic's rules, LVS match (167 devices after
merging, 20 ports; c1b475e). The results below are the whole run on
8f99960, with the core assembled and extracted.

## Results

Figures from the whole sign-off run of `.ci/run` on a clean clone of commit
8f99960 (2026-12-24, 8 cores, empty HOME: 2574 s, over the 30-minute aim:
signoff/pending, ci_wall_time; `signoff/scitap.toml` on 8 cores, 2551 s,
its rows 2183 s and its planted faults 367 s, and beside it the drawn
configurations in two chains on 2 cores each: scitap_core 545 s, then
scitap_bias 622 s, then scitap_array 162 s; scitap_dac 589 s, then
scitap_latch 897 s, then scitap_rgc 312 s), copied from their
spec/values.csv and their benches' logs. Views, as in the table above:
flag, startup, pd, power, bias_settle and, after their trim search,
recovery and decide simulate the **assembled core's extraction**;
fullscale, the loop rows and the model's block runs the five blocks'
**extractions** (the loop with the core's wiring between blocks as
capacitors); offset the extracted latch, input stage and bias with one
schematic tap; signoff labels the main configuration's netlists
"configured". The model rows are the error model (**model**) against
those transistors; the logic rows are Icarus and the stock flow's own
timing. Offset is the sigma of 30 mismatch samples a corner, the model
rows the worst of 3. Verdicts: SIGNOFF PASS for each of the seven
configurations: scitap_core (zero DRC errors in KLayout's deck and
Magic's rules, LVS match, its LEF passed, flag_test 0 at each corner on
its extraction), scitap_array, scitap_dac, scitap_rgc, scitap_latch and
scitap_bias (zero DRC errors, LVS match, their rows met, the array's
planted layout fault caught by its LVS) and scitap (every row met, the
three planted faults of circuits and logic caught: cc_plate_vssa by
stability_clamped, 32.8 to 53.6 deg; dac_dump_node by function_tt, 1
wrong decision at tt; flag_blank_early by logic_bench, 1904 failures).
`signoff/pending` holds no row of the specification: the project's aims
for CI's wall time, the error model's run time and the core's area.
The next whole runs, on a345e1b (the DAC's nodes added to the model's
nodesets) and on 7728da4 (the same circuits and benches; layout script
and documents since), gave every figure above and below to its last
digit, the planted faults' too, all seven configurations SIGNOFF PASS,
in 1962 s and 3491 s (the main configuration 1933 and 3456 s: rows 1605
and 2900 s, faults 328 and 554 s); the second on a slower day (design
notes, simulation time).

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| fullscale_pos (units) | -3 to 3 | -0.250 | -1.632 | -0.327 | met |
| fullscale_neg (units) | -3 to 3 | 0.080 | 1.460 | -0.548 | met |
| offset_sigma (units, 30 samples) | at most 1 | 0.425 | 0.518 | 0.375 | met |
| recovery (ns, slow corner only) | at most 60 | - | 56.23 | - | met |
| startup (chips) | at most 16 | 9 | 9 | 9 | met |
| pd_current (nA, 85 C) | at most 500 | 27.2 | 36.1 | 28.5 | met |
| mean_current (uA, tt only) | at most 320 | 222.3 | - | - | met |
| flag_test (chips) | 0 | 0 | 0 | 0 | met |
| function_tt (wrong decisions, 3 units) | 0 | 0 | - | - | met |
| function (wrong decisions, 6 units) | 0 | 0 | 0 | 0 | met |
| stability (deg, -16 to +16 units) | at least 60 | 77.1 | 77.9 | 82.5 | met |
| model_agree (% FS, model against transistors, 3 samples) | at most 2 | 0.050 | 0.346 | 0.556 | met |
| detect_prob (model, stretch, worst of 3 samples) | at least 0.9 | 0.927 | 0.928 | 0.927 | met |
| false_flags (per chip, model, stretch, worst of 3) | at most 1e-3 | 6.2e-4 | 6.9e-4 | 5.9e-4 | met |
| logic_bench (failures, Icarus) | 0 | 0 | - | - | met |
| logic_route, logic_setup, logic_hold (stock flow, slow and fast, 5 % derate) | 0, 0 ns, 0 ns | 0, 5.306 ns, 0.144 ns | - | - | met |
| bias_settle (ns, project row, 2-chip boost) | at most 400 | 275.6 | 319.3 | 350.6 | met |
| stability_clamped (deg, project row) | at least 60 | 78.3 | 74.5 | 88.0 | met |
| loop_gain_under_unity (dB, project row) | at most 0 | -5.07 | -1.24 | -24.21 | met |

Each drawn block's own configuration, on its extraction with the other
blocks schematic, same run: scitap_array full scale -0.177 / -1.380 /
-0.158 and +0.090 / +1.387 / -0.438 units; scitap_dac wrong_6u 0 at each
corner; scitap_rgc phase margin 77.6 / 77.5 / 84.8 deg, clamped 80.5 /
77.6 / 89.9 deg, loop gain under unity -3.04 / -14.13 / -24.52 dB;
scitap_latch offset sigma 0.374 / 0.465 / 0.355 units; scitap_bias
startup 9 / 9 / 9 chips (tt / ss_cold / ff_hot); scitap_core flag_test
0 / 0 / 0 chips on the assembled core's extraction. Each: zero DRC errors
in KLayout's deck and Magic's rules, and an LVS match.

Mean offset over the samples (DR3): +0.154, +0.158 and +0.142 units at
tt, ss_cold and ff_hot. Start-up: the row's figure is read at flag, which
the logic blanks for 5 chips after pd falls or reset ends; the decisions
alternate from the first judged chip of both power-ups, and the row takes
the worse. The record starts from a discharged circuit (both supplies and
every node at 0 V at t = 0: start_max_mv 0.0000 at each corner), ramps the
supplies in 200 ns, then pd's release follows (design notes, S7): 9 chips
after the ramp begins (the ramp and the reset take 3 chips) and 6 after
pd falls at each corner, the row 9. Read at dec, the decisions are right
from the 4th chip after the ramp begins at each corner and from the 2nd,
3rd and 2nd chip after pd falls (tt, ss_cold, ff_hot). Recovery: the
decision itself is the clock's (the latch decides 50 ns after the taps
switch); on the assembled core the decision is 6.2 ns after the clock's
fall (56.23 ns, 3.77 ns under the row: S8, design notes), and the input's
own settling to a quarter of the 1-unit overdrive takes 35.2 ns after the
40-unit step and 42.4 ns after the deepest clamps (deep_ns 56.22 ns),
inside the 50 ns equalise phase. The model's noise
estimate (.noise, for a clocked circuit an estimate) is 0.12 to 0.16 unit
rms; detection uses a sample quantiser step of half the noise rms and a
threshold of 26 units (doc/datasheet.md). The crossings of the ranges
(`make crossings`, doc/crossings.md, with its date and commit) were run
with the five blocks drawn and extracted, before the latch's regeneration
was sped and the core assembled (not run again since): every row met at every crossing
but the offset at x_ff_rc_high, which gave no figure (its 3 samples
bisected to the same 0.1875 unit, and signoff takes no sigma of equal
samples); 5 samples there gave sigma 0.177 unit, met (design notes,
crossings). The datasheet is `doc/datasheet.md`.

![flag test at tt](doc/flag_tt.png)

The flag test at tt, from `make flag` (the assembled core's extraction,
work tree of commit f6d0699): x - y on
the latch's input nets in mV, against the ideal window sum less the
threshold in units (right axis, zero at the same height), with the
decision instants. Below about -15 units the input stage clamps (the
common gate keeps its least current and the push sources the rest), so
x - y stays near its floor at idle. flag rises once, in the chip after the
aligned window.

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
configuration in `signoff/` (1962 s on 8 cores in the last run, on a345e1b, over its aim of 30 minutes: see the design notes, simulation time, and signoff/pending):

    make test

`.ci/run` installs what these need and runs `make test` from a clean clone.
Outside CI: `make rtl` (the logic's self-checking bench), `make flow` (the
stock flow and its timing), `make plots` (every PNG in doc/: `flag`,
`bias_plot`, `trim_plot`, `offset_plot`, `startup_plot`, `detect_plot`,
`layout_png`), `make startup_slow` (the start-up bench with a 10 us
supply ramp at tt, recorded in the design notes), `make crossings` (the
crossing runs, recorded in `doc/crossings.md`), `make gds` (build/gds/, every drawn block), `make
lef` (the assembled core's LEF abstract, build/lef/scitap_core.lef, from its
GDS), `make pins` (its pin table, `doc/scitap_core_pins.md`, from the LEF), `make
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
- `doc/scitap_core_pins.md`: the assembled core's 114 pins, side, place,
  layer and width, written by `make pins` from its LEF.
