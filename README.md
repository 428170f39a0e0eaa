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
`spice/gen_cells.py` writes the tap, array, DAC and bias files.

## Results

RESULTS_TABLE

## Commands

The project needs `signoff`, the machine's sign-off command (`signoff help`),
with ngspice (built with Icarus co-simulation), Icarus Verilog and the SKY130
kit under `$PDK_ROOT`. Its last line is the verdict: only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`, the list of open items, with its reason.

The main job, the flag test at tt (a full-scale echo among idle chips, whole
core and logic on transistors), with its plot of the summed current and the
flag in `docs/flag_tt.png`:

    make flag

The tests: the project's own pytest, then the sign-off, whole (every bench at
every corner; about 30 minutes on 8 cores):

    make test

`.ci/run` installs what these need and runs `make test` from a clean clone.

## Documents

- `docs/design-notes.md`: each design failure met, with its cause and fix,
  and each recorded attempt at a missed limit.
- `docs/review.md`: the findings of the plan's review, each with the test or
  run that covers it.
