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
analog core is five transistor-level blocks, each drawn (sizes below).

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

The user instantiates `scitap_logic` (rtl/scitap_logic.sv) and the analog
core `scitap_core` (spice/scitap_core.sp) and joins them by name: `pon`,
`non`, `thr`, `boost` from the logic to the core, `dec` back; `clk` and `pd`
go to both.

Drawn blocks (`make gds`, one klayout.db script a block in `layout/`;
each has zero DRC errors in KLayout's deck and Magic's rules and an LVS
match, and so has the assembled core):

| block | size (um) | area (um2) |
|---|---|---|
| scitap_array | 441.2 x 27.0 (15 taps of 29.1 x 27.0) | 11,910 |
| scitap_dac | 88.0 x 40.8 | 3,587 |
| scitap_rgc | 55.9 x 55.0 | 3,073 |
| scitap_latch | 41.5 x 15.1 | 627 |
| scitap_bias | 120.3 x 328.0 | 39,470 |
| scitap_core | 486.9 x 163.4 (the five joined, with the wiring between them and the pins) | 79,563: 1.36 times the five blocks' 58,667 (aim 1.3) |

![the assembled core](scitap_core.png)

The assembled core (layout/scitap_core.py): the array across the top; under
it the channel that brings non round the array's far end; at the wire's end
the DAC over the input stage and the latch; the bias turned under the rest.
Logic pins on the top edge, metal 2, in the order pon0..44 (over the array),
non0..44, thr0..6, pd, clk, boost, trimp0..4, trimn0..4, dec; on the bottom
edge vdda (metal 4, at the left), iref (metal 3) and vssa (metal 4). Its
LEF abstract (`make lef`, build/lef/scitap_core.lef: every pin on its own
net's metal, all other metal one obstruction a layer) passes signoff's lef
check.

![the drawn bias](scitap_bias.png)

The drawn bias (layout/scitap_bias.py on c1b475e): at the top the pfet
rows (boost banks, pm's boost bank, P stack, pm's interdigitated mirrors, the logic's hvt
pfets), below them the nfet rows (the logic's nfets, switches, XMC with
XMTPC and XMTNC, the reference and trim array of 405 T in one common
centroid, the N stack, the boost banks) and the poly resistors; metal-2
lanes at the left.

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
| dec | output | vdda level | the latch's decision, 1 when the window sum exceeds the threshold; settled 6.2 ns after clk falls at ss_cold on the assembled core (56.23 ns after the taps switch at clk's rise; the route to its pin is 102 fF), held by its SR stage to the next fall |

Every logic-level input is read on the vdda side by an inverter with an hvt
PMOS, so vccd may sit up to 0.36 V above vdda (DR7 crossings,
doc/crossings.md). With vccd 0.36 V below vdda the powered-down vdda
current fails its 500 nA limit at ff and 85 C: the receivers in the taps,
the DAC, the input stage and the bias are hvt pfets at L=0.15, which
conduct there at a source-gate voltage of 0.36 V (the latch's are at
L=0.5). Power-down figures hold with vccd at or above vdda. dec swings to
vdda and is read by the logic.

Pin places on the drawn core (486.865 x 163.420 um; positions are pin
centres in um from the core's lower-left corner, along the edge; the full
table of 114 pins is doc/scitap_core_pins.md, generated from the LEF by
`make pins`):

| pins | edge | layer | positions (um) | pin width (um) |
|---|---|---|---|---|
| pon0..pon44 | top | metal 2 | 15.59 (pon0) to 439.85 (pon44), over each tap's own lines (8.15 and 12.84 apart) | 0.32 |
| non0..non44, thr0..thr6, pd, clk, boost, trimp0..trimp4, trimn0..trimn4, dec | top | metal 2 | 456.80 (non0) to 486.70 (dec), one every 0.46 (the kit's metal-2 track pitch), in this order | 0.14 |
| vdda | bottom (and the left edge's metal-4 trunk) | metal 4 | 1.20 | 2.40 |
| iref | bottom | metal 3 | 308.00 | 0.30 |
| vssa | bottom | metal 4 | 420.00 | 2.00 |

Supplies inside the core, metal 4, each in one piece: vdda a 2.4 um trunk
up the left edge, a 2 um run along the bottom and risers to the blocks;
vssa a 2 um run across the middle with drops to each block. The longest
path, vssa's pin to the array (540 um of 2 um metal 4, 12.7 ohm, and a via
stack of about 11 ohm), drops 5.2 mV at the mean 0.22 mA (0.29 % of
1.8 V); vdda's, 3.3 mV (0.18 %): from the sheet resistance in the layout
script, not simulated.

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
| flag | output | vccd | dec registered at clk's rising edge, so it reports the window of the previous chip; 0 in pd and reset and for 5 edges after either ends |
| sample_out[3:0] | output | vccd | the oldest sample, for a following bank |

## Operating conditions

| quantity | range |
|---|---|
| vdda | 1.62 to 1.98 V |
| vccd (logic) | the kit's 1.8 V logic supply; judged at 1.62 to 1.98 V, apart from vdda by up to 0.36 V in the crossing runs; at or above vdda where power-down current counts |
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
commit 8f99960 (2026-12-24), from its spec/values.csv and its benches'
logs. Source, in the last column: **C**, the assembled core's extraction
(the five drawn blocks and the wiring between them, capacitance; parallel
units merged, `scitap/merge.py`); **X**, the five blocks' extractions
joined in `scitap_core.sp`, which has no wire loads (the loop bench adds
the core's extracted wiring between blocks as capacitors); **O**, the
offset bench: the extracted latch, input stage and bias with one
schematic tap and the array's extracted wiring capacitance as the wire's
load; signoff labels these netlists "configured". Minimum and maximum are
over the three corners, typical is tt. Offsets are over 30 mismatch
samples a corner (sigma with n - 1), the model's over 3; every other
figure is the nominal sample. **M**: the error model, its parameters from
block runs on X. The logic rows are logic simulation and the flow's own
timing.

| row (unit) | limit | min | typ (tt) | max | corners | source, bench |
|---|---|---|---|---|---|---|
| full scale, positive, error after trim (units) | -3 to 3 | -1.632 (ss_cold) | -0.250 | -0.250 (tt) | 3 | X, fullscale |
| full scale, negative, error after trim (units) | -3 to 3 | -0.548 (ff_hot) | +0.080 | +1.460 (ss_cold) | 3 | X, fullscale |
| comparator offset sigma (units) | at most 1 | 0.375 (ff_hot) | 0.425 | 0.518 (ss_cold) | 3 | O, offset |
| comparator offset mean (units) | - | +0.142 (ff_hot) | +0.154 | +0.158 (ss_cold) | 3 | O, offset |
| comparator offset, lowest and highest sample (units) | - | -0.6875 (ss_cold) | -0.5625 to +1.4375 | +1.6875 (ss_cold) | 3 | O, offset |
| decision after a 40-unit opposite step (ns) | at most 60 | - | - | 56.23 | ss_cold only | C, recovery |
| decision after the deepest clamps, -209 to +1 and +105 to -1 (ns) | - | - | - | 56.22 | ss_cold only | C, recovery |
| input settled to a quarter of 1 unit after the 40-unit step; after the deepest clamps (ns) | - | - | - | 35.23; 42.36 | ss_cold only | C, recovery |
| start-up, row figure (chips) | at most 16 | 9 | 9 | 9 | 3 | C, startup |
| start-up after pd falls, on flag; on dec (chips) | - | 6; 2 (tt, ff_hot) | 6; 2 | 6; 3 (ss_cold) | 3 | C, startup |
| start-up from 0 V, after the supply ramp begins, on flag; on dec (chips) | - | 9; 4 | 9; 4 | 9; 4 | 3 | C, startup |
| bias lines within 1 % after pd falls, 2-chip boost (ns) | at most 400 | 275.6 (tt) | 275.6 | 350.6 (ff_hot) | 3 | C, blk_bias |
| vdda current during boost, every cell dumped (uA) | - | 286.0 (ss_cold) | 442.9 | 619.8 (ff_hot) | 3 | C, blk_bias |
| powered-down vdda current at 85 C (nA) | at most 500 | 27.2 (tt) | 27.2 | 36.1 (ss, 1.62 V) | 3 | C, pd |
| mean vdda current at 10 Mcps (uA) | at most 320 | - | 222.3 | - | tt only | C, power |
| flag test, wrong flags (chips) | 0 | 0 | 0 | 0 | 3 | C, flag |
| wrong decisions, threshold 3 units from the sum | 0 | - | 0 | - | tt only | C, decide |
| wrong decisions, threshold 6 units from the sum | 0 | 0 | 0 | 0 | 3 | C, decide |
| loop phase margin, -16 to +16 units (deg) | at least 60 | 77.1 (tt) | 77.1 | 82.5 (ff_hot) | 3 | X, loop |
| loop phase margin, clamped states (deg) | at least 60 | 74.5 (ss_cold) | 78.3 | 88.0 (ff_hot) | 3 | X, loop |
| loop gain where it must stay under unity (dB) | at most 0 | -24.21 (ff_hot) | -5.07 | -1.24 (ss_cold) | 3 | X, loop |
| loop unity-gain frequency at 0 units (MHz) | - | 50.5 (ss_cold) | 56.7 | 56.7 (tt) | 3 | X, loop |
| summed current, model against transistors (% FS, 3 samples) | at most 2 | 0.040 (tt) | 0.050 | 0.556 (ff_hot) | 3 | M against X, model |
| detection at 2 dB chip SNR (stretch, 3 samples) | at least 0.9 | 0.927 (ff_hot) | 0.927 | 0.942 (ss_cold) | 3 | M, model |
| false flags a chip at 2 dB chip SNR (stretch, 3 samples) | at most 1e-3 | 4.3e-4 (ss_cold) | 6.2e-4 | 6.9e-4 (ss_cold) | 3 | M, model |
| logic bench and reset test, failures | 0 | - | 0 | - | - | logic, rtl |
| logic: routing violations; worst setup and hold slack, slow and fast, 5 % derate (ns) | 0; at least 0 | - | 0; 5.306; 0.144 | - | - | logic, flow |

The drawn blocks' own configurations, same run, each on its extraction
with the other blocks schematic: the array's full scale -0.177 / -1.380 /
-0.158 (positive) and +0.090 / +1.387 / -0.438 (negative) units at tt /
ss_cold / ff_hot; the DAC's wrong decisions at 6 units 0 at each corner;
the input stage's phase margin 77.5 to 84.8 deg, clamped 77.6 to 89.9
deg, loop gain under unity -3.04 dB at worst; the latch's offset sigma
0.355 to 0.465 units; the bias's start-up row 9 chips at each corner; the
assembled core's flag test 0 wrong flags at each corner on its own
extraction. Each has zero DRC errors in KLayout's deck and Magic's rules
and an LVS match, and the core's LEF passes signoff's lef check.

The input's own settling after the 40-unit step at ss_cold (recovery
bench, x - y within a quarter of the 1-unit overdrive's x - y of its value
at the decision): 20.7 ns with every block schematic, 34.7 ns with the
array, DAC, input stage and latch extracted (the run on 60381ec), 36.8 ns
with the five blocks extracted (the run on 4067e22) and 35.2 ns on the
assembled core's extraction with the latch's regeneration sped (the run
on 8f99960); after the deepest clamps 31.5, 40.3, 42.7 and 42.4 ns
(design notes, recovery), against the 50 ns equalise phase.

The offset bench's wire load is one tap (schematic), the other fourteen
taps' wire switches and dumped currents, the dump diodes and the extracted
wiring's capacitance (101.2 fF), hence **O**. The pd current is the higher
of two entries into power-down (clk high, clk low), 2 us after entry, iref
included. The crossing runs (six more corners: slow and cold, fast and hot
at 1.62 V, passives against transistors, vdda and vccd apart) met every row
of each block's shortest bench: doc/crossings.md, run with the five
blocks drawn and extracted (its date and commit there); the offset at
fast, hot, high passives gave no figure from 3 equal samples and a sigma
of 0.177 unit from 5 (design notes, crossings).

## Power-down and start-up

Power-down: raise `pd`. The core opens iref, parks every bias gate (P to
vdda, N to vssa), gates the latch clock and resets the latch and its SR
stage, so `dec` is 0; the logic sets every tap and threshold output to 0
(every cell to its dump) and holds `flag` at 0. The shift register keeps
shifting on `clk` during pd, so the window is full when pd falls. The
vdda current is then 27.2 to 36.1 nA at 85 C with `clk` running and
vccd equal to vdda (pd bench, above; vccd below vdda: Pins and supplies); the
core gates the clock at the latch, and the logic needs it running to count
the blanking after pd falls.

Power-up from pd: lower `pd` at any phase of `clk` (the release is
synchronised by two flip-flops, for boost and for the blanking). `boost` is
high from the release for 2 to 3 chips, by pd's phase against `clk`. With a 2-chip boost
(pd falling at a rising `clk` edge, as blk_bias drives it) the bias draws
286.0 to 619.8 uA from vdda during boost (every cell dumped), and nr and
the four bias lines are within 1 % of their levels 275.6 / 319.3 / 350.6 ns
after pd falls at tt / ss_cold / ff_hot (blk_bias, results above). With a
3-chip boost (pd falling just after a rising edge) the lines settle after
boost ends, up to a chip later, past the project's 400 ns row at ff_hot.
The start-up bench below lowers pd 49 ns before a rising edge, a boost of
about 2.5 chips.
`flag` stays 0 for the first 5 rising edges of `clk` after pd falls and
then reports `dec`, one chip late: the first flag that carries a decision
reports the 5th chip after the release (the first edge after pd falls
being the 1st). In the start-up bench, whose decisions alternate from the
first chip after pd falls, `dec` was right from the 3rd chip after pd fell
(dec_chips_pd = 3, the chip in which pd falls being 1) at tt, ss_cold and
ff_hot, after 1.5 us in pd entered from running; after a long sleep (the
earlier record, which started from the operating point in pd; a probe run
at ss_cold on this circuit) from the 4th at ss_cold. The blanking of 5
leaves one chip over that worst case (design notes, start-up).
With the bias drawn and extracted (c6a8612, the earlier record; design
notes, Layout: scitap_bias), `dec` is right from the 4th chip after pd
falls at tt and ss_cold and the 2nd at ff_hot: the same worst case, so the
blanking of 5 still leaves one chip over it. With pm boosted and the
boost's cuts in order (bias at c1b475e, extracted,
`signoff sim signoff/scitap.toml blk_bias --corner C`), nr and the lines
are within 1 % 273.2 ns (tt), 325.0 ns (ss_cold) and 340.1 ns (ff_hot)
after pd falls (limit 400); the start-up bench at ss_cold (`signoff sim
signoff/scitap_bias.toml startup --corner ss_cold`) gives 9 chips, `dec`
right from the 2nd chip after pd falls. vdda during boost (blk_bias,
every cell dumped, bias extracted at c1b475e) averages 446.2 uA (tt),
291.0 uA (ss_cold) and 622.7 uA (ff_hot), pm's boost included. Powered down at 85 C with
that bias (`signoff sim signoff/scitap.toml pd --corner ff_hot`, d9e88ae)
vdda draws 36.63 nA.

Power-up from off: ramp both supplies with `rst_n` low (the start-up
bench keeps `pd` low) and release `rst_n` after the supplies are up.
Reset clears the register: the window then fills over 15 chips (a
partial window correlates as if the missing samples were 0), and flag is
blanked for 5 edges after `rst_n` rises, as after pd. The start-up bench
powers up from a discharged circuit: both supplies and every node at 0 V
at t = 0 (800 nodes, none above 0.1 uV), then a 200 ns ramp of vdda and
vccd, `rst_n` rising 25 ns after it. Its decisions after the ramp
alternate from the first chip after reset, with the threshold 3 units
from the partial window's sum for 6 chips (no samples alternate from an
empty window with a margin of 4 or more) and 6 units after them; `dec` was
right from the 4th chip after the ramp began (the 1st after reset ends)
at tt and ff_hot and from the 5th at ss_cold (the 6th with a 1 ns time
step: the first two decisions after reset are not settled there, and
which of them happens to match depends on the step); the bias starts
during the ramp and the reset. With a 10 us ramp (`make startup_slow`, tt) see the
design notes, start-up.

The start-up row's figure counts from the start of the supply ramp, or
from pd falling, to the first chip from which every flag matches the
expected decision (16 must follow, so that a stuck comparator fails), and
takes the worse of the two. The blanking sets both: 9 chips after the
ramp begins (the ramp and the reset take 3 chips before the first edge)
and 6 after pd falls, at tt, ss_cold and ff_hot
(`signoff sim signoff/scitap.toml startup --corner C`, one corner at a
time, commit f43541e at tt and ff_hot, 5f1579f at ss_cold; array, DAC,
input stage and latch extracted, bias schematic); the row reads 9. The design aim of 8 is missed by one chip:
it would need a blanking of 4, which leaves no chip over pd's release at
ss_cold from a long sleep.

![start-up at tt](startup_tt.png)

Start-up at tt (`make startup_plot`: startup bench, tt, the assembled
core's extraction, work tree of 8f99960): vdda (and
vccd with it) and pd as the deck drives them: the supplies ramp from 0 V
at 50 ns, rst_n (from the logic's stimulus) is low for the first 3 chips,
pd is high from 4.575 to 6.05 us; dec and flag; and for each judged chip
of both power-ups whether the decision read on flag and on dec was right,
with the row's figure for each (blue). The wrong flags after the ramp and
after pd falls are decisions of 1 that the blanking held at 0.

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

The flag test at tt (`make flag`: flag bench, tt, the assembled core's
extraction, work tree of f6d0699): x - y on the latch's input nets in
mV, against the ideal window sum less the threshold in units (right axis,
zero at the same height), with the decision instants; below -15 units or
so the input stage runs clamped, so x - y stays near its floor at idle.
flag rises once, in the chip after the aligned window.

![offset at tt](offset_tt.png)

The comparator's input offset at tt (`make offset_plot`: offset bench, tt,
30 mismatch samples, the latch, input stage and bias extracted, the seeds
of the sign-off, work tree of 8f99960): the samples in bins of the
bisection's 1/8 unit, their mean (+0.154 unit) and sigma (0.425 unit), as
in the whole run on 8f99960, and the normal curve that the limit (sigma 1
unit) would allow about the same mean.

![bias lines after pd at ss_cold](bias_startup_ss_cold.png)

The bias lines after pd falls at ss_cold (`make bias_plot`: blk_bias,
ss_cold, the assembled core's extraction, work tree of 8f99960; settled
within 1 % in 319.3 ns), with the 2 chips of boost.

Start-up and trim: in their sections above.

## Error model and detection

`scitap/model.py` predicts the summed current as its equations give it:
each set magnitude bit i of tap k steers 2^i G_P (1 + e) units onto the
wire (P cell) or takes 2^i G_N (1 + e) off it (N cell), the threshold's
bits take 2^j G_N (1 + e_D) off it, plus the wire's current with every
cell dumped; G_P and G_N are the gains after the single trim and e each
cell's own error.  The decision is 1 where that current exceeds the
comparator's offset plus a draw of its input-referred noise.  Its
parameters come from block runs at the same corner and mismatch sample
(the model bench: the trim search, each cell's and threshold bit's own
current, the offset by bisection, .noise of the input stage and latch),
and the model is held against the transistors on 24 tap patterns (both
full scales, one window at +95..104 and one at -95..-104 units, 20 random
windows with random thresholds).

The noise figure is an estimate: ngspice has no periodic noise analysis,
so it is .noise at the operating point of the latch's equalise phase,
integrated from 10 kHz to the input stage's noise bandwidth; 0.151 unit
rms at tt (model bench, tt, sample 1, the run on 8f99960).

Detection statistics (model, seeded Monte Carlo, 20,000 echoes and
1,180,000 other chips a run, so that 1e-3 false flags a chip is resolved
with about 1,200 events): frames of 60 chips, the 15-chip echo (chip SNR
2 dB, signal power over noise power a chip) then 45 chips of noise;
samples quantised to 4-bit signed magnitude with a step of 0.5 times the
noise rms; threshold 26 units.  A false flag is a flag at any chip but the
aligned one (the echo's sidelobes and noise alone).

**Recommended for noisy echoes:** set the sample quantiser's step to half
the noise rms (full scale 3.5 rms) and the threshold to 26 units; this
gave detection 0.927 to 0.942 at 2 dB chip SNR with 4.3e-4 to 6.9e-4
false flags a chip (below).

![detection against chip SNR](detect_snr.png)

Detection probability and false flags a chip against chip SNR (`make
detect_plot`: model with the parameters of the model bench at tt, sample
1, the five blocks extracted, work tree of 8f99960; 10,000 echoes a
point).

Figures of the model bench in the whole sign-off run on 8f99960 (three
mismatch samples a corner; **M** model, its parameters from block runs on
X: the five blocks extracted, joined in `scitap_core.sp`):

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| model against transistors, worst of 24 patterns (% FS) | at most 2 | 0.040 to 0.050 | 0.262 to 0.346 | 0.395 to 0.556 | M against X, model |
| detection probability at 2 dB chip SNR (stretch) | at least 0.9 | 0.927 to 0.938 | 0.928 to 0.942 | 0.927 to 0.936 | M, model |
| false flags a chip at 2 dB chip SNR (stretch) | at most 1e-3 | 4.5e-4 to 6.2e-4 | 4.3e-4 to 6.9e-4 | 4.4e-4 to 5.9e-4 | M, model |
| input-referred noise, .noise estimate (unit rms) | - | 0.150 to 0.158 | 0.120 to 0.128 | 0.156 to 0.161 | M (.noise on X), model |
| 1-unit cells' own error, sigma (%) | - | 2.7 to 4.0 | 3.2 to 4.6 | 2.5 to 3.7 | X, model |

The model's largest error is at full positive scale, where it reads high:
with every P cell on, the wire rises and the P cells give slightly less
together than one at a time; the N side agrees within 0.001 unit.

## Logic

The logic (rtl/scitap_logic.sv) is checked by a self-checking Icarus
bench (tb/scitap_logic_tb.sv, `make rtl`) against a chip-level reference
model of its own: 20,007 chips of random samples, codes and thresholds,
dec fed back at random, pd and rst_n asserted and released in both clock
phases and pd while running, every output compared five times a chip and
after every move of pd or rst_n (101,640 checks), the co-simulation
wrapper's packing with them; its reset test fails on any unknown or
floating output from time 0.  It goes through the kit's stock
OpenROAD flow (flow/run.sh, `make flow`, sky130hd) and is timed at the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with the flow's
extracted parasitics and a 5 % derate.  Figures from the whole sign-off
run (rtl and flow benches):

| figure | limit | value |
|---|---|---|
| bench and reset test failures | 0 | 0 |
| routing violations | 0 | 0 |
| worst setup slack, slow / fast (ns) | at least 0 | 5.306 / 8.423 |
| worst hold slack, slow / fast (ns) | at least 0 | 0.603 / 0.144 |
| cells, cell area | - | 515, 4,836 um2 |

Timing assumed by the SDC: sample_in, code and thresh_in change at clk's
falling edge; dec arrives 2 to 10 ns after it; every output drives 50 fF
and settles within 10 ns of the rising edge; the release of pd and rst_n
reaches every asynchronous clear within 10 ns.
