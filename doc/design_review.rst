Scitap design review
====================

Each finding of the plan's review (DR1 to DR10), of its second round, and of
the review of the first cut (R1 to R5), with its severity, the fix or the
reason for none, and the test or run that covers it.  "Row" names a row of
signoff/scitap.toml, judged by ``signoff run``; the README's results table
names the run that gave its figures.

Severity: *high*, a row or the function fails; *medium*, a row's margin or
a figure's meaning is lost; *low*, the project's form.

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - the code paired to the wrong taps: the aligned window correlates the
       code with its reverse, no flag at any corner; echo order and aligned
       chip undefined
     - high
     - code[k] is the chip expected k chips before the newest; the code, its
       order and the aligned chip are given; inputs change at clk's fall
     - tests/test_stimulus.py (105 at the aligned chip, -21 to +14
       elsewhere); row logic_bench (the tap encoder against the bench's
       reference model); row flag_test
   * - DR2
     - stale dec after pd, a metastable latch at zero net, false flags on
       wake-up
     - high
     - scitap_latch: pd gates clk and resets latch and SR, built-in bias
       resolves a zero input; the logic holds flag at 0 in pd and reset and
       for 12 chips after
     - benches/blk_latch.sp (zero_resolves); the pd bench enters pd from
       running in both clock phases (row pd_current); row flag_test; row
       logic_bench (pd and reset in both clock phases, blanking)
   * - DR3
     - x and y unlike; clamps that sense the wire leak
     - medium
     - y through a matched copy of the common gate; no clamp on the wire;
       the offset bench prints the signed offset
     - row function_tt (3-unit margin); rows offset_sigma; the mean offset
       in the README
   * - DR4
     - the loop bench short of the linear range
     - medium
     - loop bench at -16, -10, 0, +10, +16 units
     - row stability
   * - DR5
     - iref and the drivers leak in pd
     - high
     - iref opened by a series switch; hvt headers on the drivers; iref fed
       from vdda in the bench so that it counts
     - row pd_current at every corner at 85 C
   * - DR6
     - headroom at ss, -40 C, 1.62 V
     - high
     - Vw near vdda - 0.5 V; P unit W=4 L=1; lvt common gate
     - rows recovery, offset_sigma and function at ss_cold; the crossing
       runs (doc/crossings.md)
   * - DR7
     - vccd and vdda 0.36 V apart, never simulated
     - medium
     - every receiver of a logic input an inverter with an hvt PMOS
     - the crossing runs of pd, power and decide at vdda 1.98 / vdd_logic
       1.62 V and the reverse, at tt (doc/crossings.md); the pd current
       fails at ff, 85 C with vccd 0.36 V below vdda, so the datasheet
       holds vccd at or above vdda in power-down
   * - DR8
     - a 40-unit opposite step turns the common gate off; recovery fails
     - high
     - class-AB push in scitap_rgc
     - row recovery (decide_ns; deep_ns printed)
   * - DR9
     - CI time of the offset row
     - medium
     - offset by bisection in one transient a sample (stop, alter, resume)
     - the wall time that .ci/run prints
   * - DR10
     - power-up settling of the bias lines; a stuck comparator could pass
     - high
     - boost in scitap_bias and the logic's boost one-shot; alternating
       decisions in the start-up record
     - row startup; see R1

Second round of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - blanking
     - a 16-chip flag blanking hides the decision due within 16 chips of
       power-up
     - high
     - the logic blanks flag for 12 chips
     - the startup bench reads every decision at flag (row startup)
   * - clamped loop
     - the loop's stability in the clamped states was not judged
     - medium
     - Miller capacitor across the push
     - the project's row stability_clamped (-24, -64, -232, +105 units)

The first cut
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - the reference gate nr charged by iref alone through some 3,000 um2 of
       gate: the lines settle 3 us after pd falls, after boost has ended
     - high
     - scitap_bias redrawn: T elements of 4 fF under one cascode (405 on nr),
       nr boosted, each line boosted by diodes of its own geometry that join
       it only while boost is high, so the lines keep their level (the old
       boost drew 1.1 mA from vdda through every unit copying an over-driven
       diode; now 205 uA more while boost is high)
     - the project's row bias_settle (blk_bias: nr and the four lines within
       1 % by 400 ns after pd falls); row startup
   * - R2
     - in pd the lvt copy of the common gate leaks from s into the wire and
       on to x: 1.5 uA at ff_hot
     - high
     - an hvt switch cuts the push's source in pd, and s is held at vssa, so
       the copy is reverse-biased; the push is 20 % wider for the switch's
       28 mV
     - row pd_current at every corner at 85 C; row recovery at ss_cold for
       the headroom
   * - R3
     - in pd both P switches of every cell are on: the wire wakes at the
       dump diode's level
     - medium
     - no park in the tap: with the push's gate held low in pd, the push
       drives the wire up when pd falls, and the stage pulls it to Vw within
       41 to 66 ns of its bias line vbb coming up (benches/blk_rgc.sp,
       wake_pull_ns)
     - row startup (decisions read on dec are right from the first chip
       after pd falls at every corner); row bias_settle
   * - R4
     - stability_clamped printed 0 deg where the loop never reaches 0 dB
     - medium
     - the loop bench judges phase margin over the states that cross unity
       (a set with none prints -999, which fails) and prints the peak loop
       gain where the loop must stay under unity
     - rows stability_clamped and loop_gain_under_unity (the project's)
   * - R5
     - a script wrote four blocks' SPICE
     - low
     - the four files are hand-written sources; the script is retired
     - reading the tree: spice/ holds no generator

Found while drawing the array
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - flag probe
     - the flag bench read the summed current from switches named inside the
       array; the extraction renames them, so the run gave no figure
     - high
     - the bench reads x - y, the net current as the latch sees it, from the
       latch's input diodes (the latch stays schematic)
     - row flag_test on the extracted array
   * - offset time
     - on the extracted array the offset row's 90 samples would take about
       170 minutes of CPU
     - medium
     - the offset bench's static array load lightened (one tap, the other
       taps' wire switches and dumped currents, the dump diodes, the
       extracted wiring)
     - 30 samples at tt on both loads: sigma 0.366 and 0.418 unit, within
       the sampling error (doc/design-notes.md, simulation time); the wall
       time that .ci/run prints

Found while building the model, the logic's bench and the datasheet
---------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - boost length
     - boost lasted 3 to 4 chips, not 2 to 3: its count started only once
       the synchronised release was high
     - low
     - the count starts one lower and boost is high until the synchronised
       release, so it ends at the 3rd edge
     - row logic_bench; row startup
   * - blanking release
     - the blanking counter was released by pd or reset directly: a release
       inside an edge's recovery window could split its first count, so
       flag could be blanked 8 to 15 chips
     - medium
     - the counter counts only once the two-flop synchroniser has seen the
       release; its start is two lower, so the blanking is unchanged
     - row logic_bench (counts); the flow's recovery checks (rows
       logic_setup, logic_hold)
   * - start-up stimulus
     - the start-up row read 9 chips although flag is blanked for 12: the
       window held samples moved toward 0 when pd fell, the decisions were
       0 for nine chips and the blanked flag matched them
     - medium
     - the chips in pd fill the window unjudged, so decisions alternate from
       pd falling and a blanked flag is wrong every other chip
     - row startup; tests/test_stimulus.py (alternation, the deck's pd time)
   * - superposition
     - a slip that makes the cells' or bits' currents depend on each other
       would pass every full-scale and function row that uses one pattern
     - medium
     - the error model takes each cell's and bit's own current and is held
       against the transistors on 24 patterns
     - row model_agree; the planted fault dac_dump_node

Review of the signed-off core
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - the supply-ramp start-up (b) judged nothing: after reset the window
       fills from zeros and every chip under +20 expected 0, so a
       comparator stuck at 0 passed it
     - high
     - (b)'s decisions alternate from the first chip after reset: 3 units
       from the partial window's sum for 6 chips (no samples alternate
       from an empty window with 4 units or more), 6 units after them;
       judged at flag; the row takes the worse of (a) and (b)
     - row startup at every corner; tests/test_stimulus.py (alternation
       from the first judged chip of both cases; 6 units from the first
       chip has no solution); the start-up plot (both cases, each chip
       judged on flag and on dec)
   * - S2
     - CI took 5778 s against 1800: the model run (121 operating points,
       each in gmin stepping, five reads of the kit) nine times, and nine
       more for its fault
     - medium
     - the model's cells, offset, noise and poly check in one run, full
       scales from its patterns, operating points without the direct
       Newton attempt (figures equal to the last digit); the drawn blocks'
       configurations run beside the main one; what keeps each operating
       point in gmin stepping is in the bias's reference branch, not
       mended
     - the wall times that .ci/run prints; signoff/pending: ci_wall_time
   * - S3
     - the 12-chip blanking, not the analog part, set the start-up figure
     - medium
     - blanking 5 chips: the analog part is right from the 4th chip after
       pd falls at ss_cold (the worst case and corner), one chip of margin
     - row startup; row logic_bench (the blanking's count and the
       pd-within-blanking case); planted fault flag_blank_early
   * - S4
     - the recovery row reads the clock's 55 ns, whatever the input stage
       does, so it shows no analog margin
     - medium
     - the recovery bench prints the input's own settling: the last time
       before the decision that x - y lies more than a quarter of the
       1-unit overdrive's x - y from its value at the decision
     - recovery's settle_ns and deep_settle_ns at ss_cold, schematic and
       extracted (datasheet); tests/test_measure.py

Review of the drawn signal path
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S5
     - CI took 5538 s against 1800: nine model runs of 121 operating
       points each, every one in gmin stepping, nine more for the DAC's
       fault, two at a time while six cores idled; the whole-core
       transients at a 1 ns step throughout
     - medium
     - the model's operating points near the baseline (tap cells, small
       DAC bits) from nodesets on the 11 lines between blocks, by Newton
       alone (0.25 s against 2 s each); the far ones cold in a first run
       (design notes, simulation time: where a nodeset's cost goes);
       dac_dump_node aimed at function_tt (one decide run); flag, decide,
       power and pd at the step their figures need; the main configuration
       on every core with the drawn ones beside it; the bias simulated
       with its parallel units merged (1,476 devices as 172)
     - the wall times that .ci/run prints: 1768 s on 8 cores for a
       clean clone of 4067e22 (README, design notes); with the assembled
       core and its configuration added, 1962 s on a345e1b, over the aim
       (signoff/pending, ci_wall_time, with the split in the design
       notes); the model run's own aim of 90 s is not met:
       signoff/pending, model_run_time
   * - S6
     - the crossings were run with only the array drawn
     - medium
     - ``make crossings`` again with the five blocks drawn and extracted:
       every row met at every crossing; the offset at x_ff_rc_high gave no
       figure from 3 equal samples, and met with 5 (sigma 0.177 unit)
     - doc/crossings.md (its date and commit)
   * - S7
     - the supply-ramp start-up (b) was a brown-out after (a): nodes held
       by leakage (nr, vbn, the wire, x, y at 0.37 to 0.48 V at tt) started
       where (a) left them, not from 0 V
     - medium
     - the record begins with (b): both supplies and every node at 0 V at
       t = 0, then the 200 ns ramp, then (a); the measure refuses a record
       with any node above 1 mV at t = 0; a 10 us ramp as make
       startup_slow, recorded in the design notes
     - row startup at every corner (start_max_mv, start_nodes beside it);
       tests/test_stimulus.py (deck, case and events agree; (b) alternates
       from its first judged chip); tests/test_measure.py (the cold-start
       check); the start-up plot

   * - S8
     - recovery has 3.4 ns of margin at ss_cold, and the assembled core's
       wiring (x, y, outa, outb, dec) adds to it unseen
     - medium
     - measured on the assembled core's extraction: 57.31 ns with the
       latch as it was (2.69 ns of margin; dec's route to its pin 102 fF,
       x and y 3.8 fF each more than the blocks'); the regeneration sped
       (the SR's input inverters standard-Vt from en, lighter precharge
       and set devices, the output stage 2.4/1.2 um): 56.23 ns on the
       core, 3.77 ns of margin (design notes, S8)
     - the recovery row at ss_cold in signoff/scitap.toml, which simulates
       the assembled core's extraction: 56.23 ns in the whole run of
       .ci/run on 8f99960 (README)

Planted faults
--------------

Each is a patch in tests/faults/ that ``signoff run`` applies to a copy; its
first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - patch
     - slip
     - caught by
   * - cc_plate_vssa
     - scitap_rgc: the compensation capacitor's lower plate on vssa, in
       the schematic and the layout alike, so LVS matches
     - row stability_clamped (signoff/scitap.toml, extracted stage)
   * - dac_dump_node
     - scitap_dac: bit 5's dump switch gated by bit 6's dump-gate signal,
       in the schematic and the layout alike, so LVS matches; the bits no
       longer add
     - row function_tt (signoff/scitap.toml, extracted DAC): chips 33 and
       64 of the decide bench at tt decided wrong; it also moves
       model_agree (10.2 to 15.1 % FS, the run on 60381ec), at nine model
       runs
   * - wire_mcon
     - the array's layout script: the mcon under the metal-2 strap left
       out on the N switch pairs' wire side, in every tap
     - LVS (signoff/scitap_array.toml)
   * - flag_blank_early
     - scitap_logic: flag unblanked one chip early
     - row logic_bench (signoff/scitap.toml)
