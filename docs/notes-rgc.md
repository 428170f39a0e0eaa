# scitap_rgc design notes (draft)

Topology: lvt common gate XMcg (W=20 L=0.35) driven by a one-device lvt booster XMb1 (W=4 L=0.5,
2.5 uA vbb sink) whose gain is set low (about 2) by R1 = 70 kOhm to g1q, a two-diode reference at
g1's balance level; class-AB push XMp (regular pfet W=4 L=0.18) driven from s, the drain of XMs, a
copy of XMcg compared against Is = 1.25 uA; Miller Cc = 0.2 pF across the push. Replica on wr/y.
Benches ran on stand-ins (build/work/wb/standins.sp) for bias, array and latch.

Failures met, cause and fix:
- Booster with high gain (plain vbb load): wire-dominant loop cannot cross unity below g1's pole over
  the common gate's 9:1 gm range; g1-dominant needs about 1 pF on g1, 130 ns of slew. Fix: low gain.
- Push driven through XMs with no compensation: the local loop (wire, XMs, s, push) had negative phase
  margin in clamp (-12 deg at -26 units, tt). Fix: Miller Cc across the push.
- R1 tied to the replica's g1r: in deep clamp g1 rails and R1 pulled g1r beyond the replica sink, y
  collapsed, settle from -209 took 43 ns at tt. Fix: R1 to a separate reference g1q; 21.9 ns.
- Cc: 0.3 pF gave clamped PM 61 deg but 45.8 ns from -209 at ss_cold; 0.15 pF 33 deg; kept 0.2 pF.

Figures (stand-ins): pm_deg 72.7 tt, 74.0 ss_cold, 79.4 ff_hot; pm_clamped_deg 55.8 tt, 0 ss_cold
(+105: loop gain below unity, booster saturated; -24..-232 worst 47.6), 63.5 ff_hot; ugf_mhz 48.8 /
52.8 / 38.0. settle_ns 29.2 tt, 42.5 ss_cold, 26.5 ff_hot. vw_v 1.345 / 0.975 / 1.692.
x_minus_y_units -0.005 / +0.022 / -0.028. wire_dev -0.027..+0.051 tt, -0.031..+0.064 ss_cold.

Unmet: clamped PM 60 at ss_cold (48 deg, and +105 never crosses unity); XMcg gate 0.14 V above vssa
at +105 units at ss_cold (aim 0.25 V; 0.27 V at 0 net); wire undershoots about 0.6 V on entry to deep
clamp (Is/Cc slew of s) and recovers over about 100 ns; pd current and mismatch not yet run.
