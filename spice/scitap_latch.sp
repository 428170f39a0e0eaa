* scitap_latch: latched current comparator of Scitap (SKY130, vdda 1.62 to 1.98 V)
*
* Ports: vdda vssa pd clk x y dec
*   x, y  : currents I_B + I_net and I_B (about 10 uA each) from the pfet common
*           gates of scitap_rgc, flowing in. Each sees a diode-connected nfet
*           (MDx, MDy) at all times, equalise and regeneration alike, so x and y
*           sit one Vgs above vssa (0.83 V tt, 0.86 V ss_cold) and the common
*           gates upstream stay saturated.
*   clk   : logic level ({vdd_logic}); high = equalise, falling edge = decide.
*   pd    : logic level; high = powered down: x and y are clamped to vssa (the
*           copies carry nothing), the latch nodes sit precharged at vdda with
*           no path to vssa, and the SR is reset (dec = 0 in pd and after it).
*   dec   : 1 when the x current exceeds the y current, decided at clk's
*           falling edge and held by the SR stage through the next high phase.
*
* Topology: a current-input latch in StrongARM form. The diodes MDx/MDy turn
* the input currents into gate voltages; MIx/MIy, same L, copy 0.85 of them into
* the drains p and q (sources on vssa: no switch moves their gates, so x and y
* get no tail kickback). While clk is high (en low) the precharge pfets hold
* outa, outb at vdda and p, q near vdda, so the copies (2 x 8.5 uA) flow from
* vdda: this is the latch's main current, 10.1 uA average at tt (blk_latch). At clk's
* fall en rises, the precharge opens, p and q discharge at the copied currents,
* MNa/MNb then MPa/MPb turn on and regenerate the difference; the winning side
* falls to vssa, the loser stays at vdda, p and q end at vssa and the copies
* stop: no static current until the next equalise.
* The SR: outa and outb each drive an identical inverter (sa, sb), whose
* nfets pull one side of a keeper (qs, qb) low; dec = not qb. It changes only
* just after clk falls and holds through the next high phase.
*
* Offset: set by the two copy pairs (MDx:MIx, MDy:MIy), L=4 and 14 to 16 um2
* each (a W=4 L=4 pair copies with 0.94 % sigma at tt over 30 samples, against
* 4.3 % for W=4 L=1: about 0.27 unit for both pairs), then by MNa/MNb and
* MPa/MPb, divided by the gain of the integration phase. Measured (offset bench,
* 30 samples): sigma 0.36 unit tt, 0.40 ss_cold, 0.30 ff_hot; mean +0.08 to
* +0.09 unit. All matched devices are separate instances.
* Built-in bias: MIy is 0.5 % wider than MIx (W 4.02 against 4), about 0.1 unit,
* so at exactly zero input the latch resolves to dec = 0 instead of hanging.
*
* Logic inputs (DR7): pd is read by an inverter with an hvt pfet (pdb), clk by
* the NOR2 that is its first vdda gate, whose clk pfet is hvt; pd gates clk
* there through pdi = not pdb. The hvt pfets are L=0.5 so that they stay off
* with vdd_logic 0.36 V below vdda.
*
* House rule for junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um.

.subckt scitap_latch vdda vssa pd clk x y dec

* ---- logic-level receivers (hvt pull-ups, L=0.5) -------------------------------
* An hvt pfet at L=0.15 with its gate at vdd_logic = vdda - 0.36 V passes
* 128 nA/um at ff_hot; at L=0.5 it passes 0.015 nA/um: every pfet whose gate is a
* logic-level input is hvt with L=0.5.
* pd -> pdb (hvt inverter) -> pdi (vdda-level copy of pd)
XMPpd pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ reads the logic-level pd; hvt L=0.5: no crowbar at vdd_logic = vdda - 0.36 V; W=0.55, not 0.42: the W=0.42 L=0.5 hvt bin leaks 18 nA at Vsg=0, ss_cold
XMNpd pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet; pdb has no timing need
XMPpi pdi pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in pd (no leakage concern); minimum
XMNpi pdi pdb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* NOR2(clk, pdi) -> en0: high only while clk is low and pd is low. pd gates clk
* at clk's first vdda gate, through its vdda-level copy pdi (a full-swing gate:
* the series pfet is fully off in pd whatever clk does).
XMPr2 nr1 clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reads the logic-level clk: hvt L=0.5, off at vdd_logic = vdda - 0.36 V; W=2 for speed; on the vdda side, so clk's edges in pd couple into a node held at vdda (no charge pumped into vdda)
XMPr1 en0 pdi nr1 vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in pd: hvt L=0.5 leaks ~nothing; W=2 for a fast en0 rise in series with MPr2
XMNr1 en0 clk vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet: pulls en0 low at clk rise
XMNr2 en0 pdi vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet: pd forces en0 low
* en0 -> enb -> en: buffer that drives the four precharge pfets (~8 fF)
XMPb1 enb en0 vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first buffer stage, 2:1 p/n; on in pd
XMNb1 enb en0 vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet
XMPb2 en enb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the four precharge gates (~8 fF) with ~0.1 ns edges: a fast release starts the decision at once; hvt: off in pd, a standard L=0.15 pfet leaks 52 nA/um at ff_hot
XMNb2 en enb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls en low at clk rise: precharge starts at once

* ---- input diodes: the low-impedance load of x and y --------------------------
XMDx x x vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L=1 at 10 uA: Vgs 0.83 V tt, 0.86 V ss_cold (1.24 V at 62 uA, +105 units), which leaves the common gate saturated; 16 um2 for matching
XMDy y y vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to MDx, separate instance

* pd clamps: in pd, x and y are pulled to vssa, so MIx/MIy are off whatever the
* upstream does, and nothing flows from the precharged p, q.
XMCx x pdi vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks up to 10 uA at ~50 mV; minimum, adds ~0.5 fF to x
XMCy y pdi vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to MCx: x and y stay alike

* ---- current-input latch core ------------------------------------------------
XMIx p x vssa vssa sky130_fd_pr__nfet_01v8 W=3.4 L=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 0.85 copy of MDx (8.5 uA): sets the equalise current, the latch's main one (~10 uA average); same L; 13.6 um2 for matching
XMIy q y vssa vssa sky130_fd_pr__nfet_01v8 W=3.417 L=4 ad=0.9909 as=0.9909 pd=7.414 ps=7.414 $ 0.5 % wider than MIx: built-in bias of ~0.1 unit so zero input resolves to dec = 0
XMNa outa outb p vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled nfet: L=0.5 and 1 um2 for matching (its offset is divided by the integration gain)
XMNb outb outa q vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to MNa, separate instance
XMPa outa outb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pfet: holds the losing side at vdda; L=0.5 for matching
XMPb outb outa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to MPa, separate instance
XMRa outa en vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge of outa: small, it loads outa little
XMRb outb en vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge of outb, matched to MRa
XMRp p en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds p near vdda while MIx sinks 10 uA in equalise (~20 mV drop)
XMRq q en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same for q, matched to MRp

* ---- SR hold ------------------------------------------------------------------
* outa and outb each drive one identical inverter, whose state is the same on
* both sides during equalise (both inputs at vdda), so the latch sees no load
* that depends on the last decision (no hysteresis).
XMPia sa outa vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trips near vdda/2, after the common-mode dip of outa/outb; hvt: off in pd, a standard L=0.15 pfet leaks 52 nA/um at ff_hot
XMNia sa outa vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet
XMPib sb outb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to the outa inverter; hvt: off in pd, a standard L=0.15 pfet leaks 52 nA/um at ff_hot
XMNib sb outb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the outa inverter
* set/reset pull-downs on a cross-coupled keeper (qs = 1 when x won)
XMNset qb sa vssa vssa sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ overpowers the keeper pfet ~7x: fast set
XMNrst qs sb vssa vssa sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same for reset
XMNpdr qs pdi vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd resets qs (so dec) low; minimum
XMPk1 qs qb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper: weak against the set/reset nfets, strong enough for ~0.1 ns into qs; hvt: off in pd, a standard L=0.15 pfet leaks 52 nA/um at ff_hot
XMNk1 qs qb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMPk2 qb qs vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper; hvt: off in pd, a standard L=0.15 pfet leaks 52 nA/um at ff_hot
XMNk2 qb qs vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* ---- output: dec = not qb, into one logic input and ~20 fF --------------------
XMPo dec qb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ~0.15 ns rise into 20 fF at ss_cold; hvt: off in pd, a standard L=0.15 pfet leaks 52 nA/um at ff_hot
XMNo dec qb vssa vssa sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 2:1 p/n

* ---- wire estimates -------------------------------------------------------------
Cwire_est_x x vssa 2f $ wire estimate: x from the rgc to MDx/MIx
Cwire_est_y y vssa 2f $ wire estimate: y, drawn like x
Cwire_est_outa outa vssa 1f $ wire estimate
Cwire_est_outb outb vssa 1f $ wire estimate
Cwire_est_p p vssa 0.5f $ wire estimate
Cwire_est_q q vssa 0.5f $ wire estimate
Cwire_est_en en vssa 2f $ wire estimate: en to the four precharge gates
Cwire_est_dec dec vssa 2f $ wire estimate: dec to the block edge
.ends scitap_latch
