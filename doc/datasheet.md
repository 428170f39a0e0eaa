# Scitap datasheet

## The IP

Scitap is a 15-tap current-summing correlator on SKY130 for a duty-cycled
coded-echo sensor. Every chip (10 Mcps, 100 ns) it takes a signed-magnitude
4-bit sample, correlates the last 15 samples with a 15-chip code and raises
`flag` when the correlation exceeds a 7-bit threshold. Each tap steers
binary-weighted current cells (1, 2 and 4 units, 1 unit = 0.5 uA) onto one
summing wire: P cells source for a positive product, N cells sink for a
negative one, and cells not in use go to a dump, so the array draws a
constant current. Full scale is 15 x 7 = 105 units (52.5 uA). A 7-bit
current DAC subtracts the threshold on the same wire, a regulated cascode
holds the wire and passes the net current to a current latch, which decides
once a chip. The logic (shift register, tap encoder, threshold register,
flag with blanking, boost one-shot) is synthesisable SystemVerilog; the
analog core is five transistor-level blocks, of which the current-cell
array is drawn (15 taps of 29.1 x 27.0 um, 11,910 um2).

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

The user instantiates `scitap_logic` (rtl/scitap_logic.sv) and the analog
core `scitap_core` (spice/scitap_core.sp) and joins them by name: `pon`,
`non`, `thr`, `boost` from the logic to the core, `dec` back; `clk` and `pd`
go to both.

## Pins and supplies

### Analog core, scitap_core

| pin | direction | domain | function |
|---|---|---|---|
| vdda | supply | vdda | analog supply, 1.62 to 1.98 V; every current of the core and iref's |
| vssa | supply | ground | analog ground; the single substrate ground |
| iref | input | vdda | reference current, 5 uA sunk into the bias's diode; source it from vdda through a mirror (compliance to vdda); opened in power-down |
| pd | input | vccd level | power-down, high active; gates the latch clock, parks every bias gate, resets latch and SR low |
| clk | input | vccd level | 10 MHz chip clock, high first; the latch equalises while high and decides at the falling edge |
| boost | input | vccd level | from the logic: while high (2 to 3 chips after pd falls or reset ends), each bias line gets about 8 times its own current, and the reference gate 10 uA more |
| trimp0..trimp4 | input | vccd level, static | P-side full-scale trim, offset binary, 16 nominal, about 0.78 % a code |
| trimn0..trimn4 | input | vccd level, static | N-side full-scale trim, same law; the threshold DAC follows it |
| pon0..pon44 | input | vccd level | P cell k, weight 2^i, of tap k is pon[3k+i]: steers it onto the wire (1) or its dump (0) |
| non0..non44 | input | vccd level | N cells, the same indexing |
| thr0..thr6 | input | vccd level | threshold in units, 0 to 127, sunk from the wire by N cells of 1 to 64 units |
| dec | output | vdda level | the latch's decision, 1 when the window sum exceeds the threshold; settled 55.1 ns after clk rises (5 ns after it falls) at ss_cold, held by its SR stage to the next fall |

Every logic-level input is read on the vdda side by an inverter with an hvt
PMOS, so vccd may sit 0.36 V above or below vdda (DR7 crossings,
doc/crossings.md). dec swings to vdda and is read by the logic.

### Logic, scitap_logic

| port | direction | domain | function |
|---|---|---|---|
| clk | input | vccd | chip clock, 10 MHz; rising edge shifts the register and takes the threshold |
| rst_n | input | vccd | asynchronous reset, low active; clears the register, blanks flag, restarts boost |
| pd | input | vccd | power-down, high active; register keeps shifting, tap and threshold outputs 0, flag 0 |
| sample_in[3:0] | input | vccd | {sign, d2, d1, d0}, sign-magnitude; change at clk's falling edge |
| code[14:0] | input | vccd | code[k]: the code chip expected k chips before the newest |
| thresh_in[6:0] | input | vccd | threshold, units; change at clk's falling edge |
| dec | input | vdda level | from scitap_core |
| pon[44:0], non[44:0] | output | vccd | tap encoder: t = sign ^ code[k]; pon = ~t & d, non = t & d; 0 in pd and reset |
| thr[6:0] | output | vccd | registered threshold; 0 in pd and reset |
| boost | output | vccd | high from the release of pd or reset for 2 synchronised edges (2 to 3 chips) |
| flag | output | vccd | dec registered at clk's rising edge, so it reports the window of the previous chip; 0 in pd and reset and for 12 edges after either ends |
| sample_out[3:0] | output | vccd | the oldest sample, for a following bank |

## Operating conditions

| quantity | range |
|---|---|
| vdda | 1.62 to 1.98 V |
| vccd (logic) | the kit's 1.8 V logic supply; judged at 1.62 to 1.98 V, apart from vdda by up to 0.36 V in the crossing runs |
| temperature | -40 to 85 C |
| chip rate | 10 Mcps (clk 10 MHz, 50 % duty, high first) |
| iref | 5 uA, sunk by the core from a source on vdda |
| trim | set once at 27 C and 1.8 V (see Trim) |

Corners of the sign-off: tt (27 C, 1.8 V, typical passives), ss_cold (ss,
-40 C, 1.62 V, high resistance and capacitance), ff_hot (ff, 85 C, 1.98 V,
low resistance and capacitance), vccd equal to vdda at each; the
power-down row at 85 C at each corner's process and supply.

## Results

Figures from the whole sign-off run of `.ci/run` on a clean clone of
commit 44e46c2 (2026-12-23; `signoff run` of signoff/scitap_array.toml then
signoff/scitap.toml), from its spec/values.csv and its benches' logs.
Source, in the last column: **X**, the drawn array extracted (capacitance)
with the other four blocks schematic (signoff labels such a netlist
"schematic"); **S**, schematic blocks only. Minimum and maximum are over
the three corners, typical is tt. Offsets are over 30 mismatch samples a
corner (sigma with n - 1); every other figure is the nominal sample.

| row (unit) | limit | min | typ (tt) | max | corners | source, bench |
|---|---|---|---|---|---|---|
| full scale, positive, error after trim (units) | -3 to 3 | -1.380 (ss_cold) | -0.177 | -0.155 (ff_hot) | 3 | X, fullscale |
| full scale, negative, error after trim (units) | -3 to 3 | -0.647 (ff_hot) | +0.089 | +1.387 (ss_cold) | 3 | X, fullscale |
| trim codes chosen (P, N) | - | 16, 16 | 16, 16 | 16, 16 | 3 | X, fullscale |
| comparator offset sigma (units) | at most 1 | 0.362 (ff_hot) | 0.417 | 0.460 (ss_cold) | 3 | S, offset |
| comparator offset mean (units) | - | +0.204 (ff_hot) | +0.233 | +0.263 (ss_cold) | 3 | S, offset |
| comparator offset, lowest and highest sample (units) | - | -0.8125 (tt, ss_cold) | -0.8125 to +1.3125 | +1.4375 (ss_cold) | 3 | S, offset |
| decision after a 40-unit opposite step (ns) | at most 60 | - | - | 55.07 | ss_cold only | X, recovery |
| decision after the deepest clamps, -209 to +1 and +105 to -1 (ns) | - | - | - | 55.06 | ss_cold only | X, recovery |
| start-up, row figure (chips) | at most 16 | 9 | 9 | 9 | 3 | X, startup |
| start-up, decisions right on dec after pd falls (chips) | - | 1 | 1 | 1 | 3 | X, startup |
| start-up, decisions right on dec after the supply ramp (chips) | - | 4 | 4 | 5 (ss_cold) | 3 | X, startup |
| bias lines within 1 % after pd falls (ns) | at most 400 | 258.9 (tt) | 258.9 | 300.0 (ss_cold) | 3 | X, blk_bias |
| powered-down vdda current at 85 C (nA) | at most 500 | 32.8 (tt) | 32.8 | 36.0 (ss, 1.62 V) | 3 | X, pd |
| mean vdda current at 10 Mcps (uA) | at most 320 | - | 224.2 | - | tt only | X, power |
| vdda current during boost, every cell dumped (uA) | - | 266.1 (ss_cold) | 377.9 | 533.3 (ff_hot) | 3 | X, blk_bias |
| flag test, wrong flags (chips) | 0 | 0 | 0 | 0 | 3 | X, flag |
| wrong decisions, threshold 3 units from the sum | 0 | - | 0 | - | tt only | X, decide |
| wrong decisions, threshold 6 units from the sum | 0 | 0 | 0 | 0 | 3 | X, decide |
| loop phase margin, -16 to +16 units (deg) | at least 60 | 74.6 (tt) | 74.6 | 80.5 (ff_hot) | 3 | X, loop |
| loop phase margin, clamped states (deg) | at least 60 | 71.1 (ss_cold) | 79.6 | 86.9 (ff_hot) | 3 | X, loop |
| loop gain where it must stay under unity (dB) | at most 0 | -28.01 (ff_hot) | -3.14 | -3.14 (tt) | 3 | X, loop |
| loop unity-gain frequency at 0 units (MHz) | - | 59.9 (ff_hot) | 67.2 | 67.2 (tt) | 3 | X, loop |
| summed current, model against transistors (% FS) | at most 2 | - | - | - | - | pending: see Error model and detection |

The offset bench's wire load is one tap (schematic), the other fourteen
taps' wire switches and dumped currents, the dump diodes and the extracted
wiring's capacitance (101.2 fF), hence **S**. The pd current is the higher
of two entries into power-down (clk high, clk low), 2 us after entry, iref
included. The crossing runs (six more corners: slow and cold, fast and hot
at 1.62 V, passives against transistors, vdda and vccd apart) met every row
of each block's shortest bench: doc/crossings.md.

## Power-down and start-up

Power-down: raise `pd`. The core opens iref, parks every bias gate (P to
vdda, N to vssa), gates the latch clock and resets the latch and its SR
stage, so `dec` is 0; the logic sets every tap and threshold output to 0
(every cell to its dump) and holds `flag` at 0. The shift register keeps
shifting on `clk` during pd, so the window is full when pd falls. The
vdda current is then 32.8 to 36.0 nA at 85 C with `clk` running (pd
bench, above); the core gates the clock at the latch, and the logic needs
it running to count the blanking after pd falls.

Power-up from pd: lower `pd` (its timing against `clk` is free; the release
is synchronised by two flip-flops for boost). `boost` is high from the
release for 2 to 3 chips, during which the bias draws 266 to 533 uA from
vdda (blk_bias, every cell dumped); nr and the four bias lines are within
1 % of their levels 259 to 300 ns after pd falls (blk_bias, three corners).
`flag` stays 0 for the first 12 rising edges of `clk` after pd falls and
then reports `dec`, one chip late: the first flag that carries a decision
shows during the 13th chip after the one in which pd fell, and reports
the window of the chip before it. In the start-up bench `dec` was right
from the first chip after pd fell at every corner (dec_chips_pd = 1), so
the blanking, not the analog part, sets when flags are valid.

Power-up from off: ramp both supplies with `rst_n` low (the start-up
bench keeps `pd` low) and release `rst_n` after the supplies are up.
Reset clears the register: the window then fills over 15 chips (a
partial window correlates as if the missing samples were 0), and flag is
blanked for 12 edges after `rst_n` rises, as after pd. In the start-up
bench (200 ns ramp, rst_n released 25 ns after it) `dec` was right from
the 4th chip (tt, ff_hot) or the 5th (ss_cold) after the ramp began;
while the window fills, only thresholds above the sum fit in 0..127, so
those decisions are all 0 and show less than the ones after pd.

The start-up row's figure (9 chips at each corner) counts from pd falling
to the first chip from which every flag matches the expected decision.
The bench's decisions after pd falls include a run of nine 0s (chips 25
to 33 of the record) that begins inside the blanking, where a blanked flag
(0) already matches, so the figure is lower than the blanking allows:
counted the row's way (the chip in which pd falls being 1), the first flag
that carries a decision shows in chip 14, inside the 16-chip limit.

![start-up at tt](startup_tt.png)

Start-up at tt (`make startup_plot`: startup bench, tt, extracted array,
other blocks schematic): vdda and pd as the deck drives them (rst_n, from
the logic's stimulus, is low for the first 3 chips and from 6.25 to
7.475 us); dec and flag; and for each judged chip whether the decision
read on flag and on dec was right, with the row's figure for each
power-up (blue). The two wrong flags after pd falls are decisions of 1
that the blanking held at 0.

## Trim

The P and N cell biases have one 5-bit trim each (`trimp`, `trimn`, offset
binary, code 16 nominal); a code scales its side's unit current by
(109 + code) / 125, about 0.78 % (0.8 unit at full scale) a code, from
0.874 to 1.118 of code 16 (blk_cells, tt, schematic). The trim is done once,
at 27 C with vdda and vccd at 1.8 V:

1. Threshold 0; every tap at +7 (every P cell on the wire). Choose the
   `trimp` code whose summed current is nearest +105 units (52.5 uA).
2. Every tap at -7 (every N cell on the wire). Choose the `trimn` code
   whose summed current is nearest -105 units.
3. Hold both codes on the trim pins; they are static.

The threshold DAC is built of N units on the N bias, so `trimn` scales the
threshold with the N cells. The search that the sign-off runs
(scitap/trim.py) reads the array's current into the wire and bisects each
code (the first code whose sum reaches full scale, then its two
neighbours, the nearest wins), at the corner's process and mismatch sample,
and every other bench reuses those codes at its own supply and
temperature; the full-scale rows above are the drift from that trim. The
core brings out no pin for the wire current: on silicon the sum is read
through whatever test access the chip that uses the IP provides.

![full scale against trim code](trim_tt.png)

Full scale against trim code (`make trim_plot`: trim_sweep in
benches/plots.toml, tt process, 27 C, 1.8 V, nominal sample, extracted
array, other blocks schematic; the other side's code at 16): code 16
gives 104.82 units (P) and 104.91 (N), the nearest to 105 on both sides,
as the fullscale bench chose at tt; the sums run from 91.67 to 117.09
units (P) and 91.74 to 117.22 (N), rising by 0.816 to 0.824 units (P) and
0.819 to 0.825 (N) a code.

## Threshold

`thresh_in` is in units (0.5 uA, after trim), 0 to 127. For a noiseless
full-scale echo (every aligned product +7) the aligned window sums to 105
units and the other windows of the code 000111101011001 with idle chips
around it to -21 .. +14 units (the flag case's stimulus,
tests/test_stimulus.py). The flag test uses 64 units and gives exactly
one flag at every corner (flag bench, X). In the decide bench every
decision was right with the threshold 6 units from the ideal sum at the
three corners, and 3 units from it at tt (0 wrong decisions each, X).
Recommended: for a noiseless echo of peak magnitude m (aligned sum 15 m,
other windows -3 m to +2 m by the same code), a threshold at least 6 units
above the largest other window and 6 below the peak, such as 64 for
m = 7; the threshold for noisy echoes comes from the error model's
detection statistics (below).

## Plots

![flag test at tt](flag_tt.png)

The flag test at tt (`make flag`: flag bench, tt, extracted array, other
blocks schematic): x - y, the net current as the latch sees it, against
the ideal window sum less the threshold, with the decision instants; below
-15 units or so the input stage runs clamped, so x - y stays there at idle.
flag rises once, in the chip after the aligned window.

![offset at tt](offset_tt.png)

The comparator's input offset at tt (`make offset_plot`: offset bench, tt,
30 mismatch samples, schematic, the seeds of the sign-off): the samples in
bins of the bisection's 1/8 unit, their mean (+0.233 unit) and sigma
(0.417 unit), as in the whole run, and the normal curve that the limit
(sigma 1 unit) would allow about the same mean.

![bias lines after pd at ss_cold](bias_startup_ss_cold.png)

The bias lines after pd falls at ss_cold (`make bias_plot`: blk_bias,
ss_cold, schematic bias, extracted array), with the 2 chips of boost.

Start-up and trim: in their sections above.

## Error model and detection

Its figures (model against transistors, detection probability and false
flags at 2 dB chip SNR) come from the model bench, and are added when it
lands.

## Logic

Its figures (self-checking bench, reset test, routing and slack at the
slow and fast corners) come from the rtl and flow benches, and are added
when they land.
