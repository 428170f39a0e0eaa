# Scitap review table

Each finding of the plan's review (DR1 to DR10), and the test or run that
covers it in this project, or the later step that will.  "Run" names the
sign-off bench; its figures are in the README's results table.

| DR | finding, in short | covered by | state |
|---|---|---|---|
| DR1 | the code paired to the wrong taps; echo order and aligned chip undefined | tests/test_stimulus.py: the flag echo's known answer (105 at the aligned chip, -21 to +14 elsewhere) and the reversed pairing staying under 64; the flag bench (flag_test) | in place |
| DR2 | stale dec after pd, metastable latch at zero net, false flags on wake-up | scitap_latch: pd gates clk and resets latch and SR, built-in bias resolves zero input (benches/blk_latch.sp, zero_resolves); the logic holds flag at 0 during pd and reset and 12 chips after; the pd bench enters pd from running, once in each clock phase | in place; the logic's self-checking bench (rtl) is not built |
| DR3 | x and y unlike; clamps sensing the wire | scitap_rgc: y through a matched copy of the common gate, no clamp on the wire; offset bench prints the signed offset (mean for the datasheet); function_tt | in place |
| DR4 | loop bench short of the linear range | benches/loop.sp: -16, -10, 0, +10, +16 units (stability), and -24, -64, -232, +105 units (the project's row stability_clamped) | in place |
| DR5 | iref and drivers leak in pd | bias opens iref with a series switch; hvt headers on the drivers; the pd bench feeds iref from vdda through a pfet mirror, at 85 C at every corner (pd_current) | in place |
| DR6 | headroom at ss, -40 C, 1.62 V | Vw near vdda - 0.5 V; P unit W=4 L=1 (vdsat 65 mV); lvt common gate; the recovery, offset and decide rows at ss_cold | in place; the crossing runs are not made |
| DR7 | vccd and vdda can differ by 0.36 V | every receiver an inverter with an hvt PMOS; the crossing runs (vdda 1.98 / vccd 1.62 and the reverse) for pd, power and decide | receivers in place; crossing runs pending |
| DR8 | the common gate turns off on a 40-unit opposite step | class-AB push in scitap_rgc; recovery bench (decide_ns, and deep_ns for -209 to +1 and +105 to -1) | in place |
| DR9 | CI time of the offset row | offset by bisection, 7 trials of 3 clocks in one transient (stop, alter, resume: one operating point a sample, mismatch kept); CI prints its wall time | in place |
| DR10 | power-up settling of the bias lines; a stuck comparator | boost in scitap_bias and the logic's boost one-shot; startup bench (both cases, alternating decisions, 16 correct decisions needed, 999 when none qualifies) | in place; the startup row is missed at tt (28 chips, pending); vbp's boost is 7.9 x (blk_cells, tt) |

Cases of the second review of the plan:

| case | covered by | state |
|---|---|---|
| flag blanking of 16 chips hides the decision due within 16 chips of power-up | the logic blanks flag for 12 chips (BLANK_CHIPS); the startup bench reads every decision at flag, register delay and blanking included | fixed in the logic and the bench; the startup row itself is missed at tt (pending) |
| loop stability in the clamped states | the project's row stability_clamped (loop.pm_clamped_deg, 60 deg) over -24, -64, -232, +105 units; the push path has its own Miller capacitor | -24, -64, -232 met at every corner run; +105 has no crossover at tt and ss_cold (pending) |
