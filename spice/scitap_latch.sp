.subckt scitap_latch vdda vssa pd clk x y dec

* logic-level receivers
* pd receiver
XMPpd pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ hvt L=0.5: off at vdd_logic 0.36 V low; W=0.55: the W=0.42 bin leaks
XMNpd pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet; pdb has no timing need
XMPpi pdi pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in pd (no leakage concern); minimum
XMNpi pdi pdb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* clk gate: NOR2(clk, pdi)
XMPr2 nr1 clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt L=0.5: off at vdd_logic 0.36 V low; W=2 for speed; on the vdda side: no charge pumped in pd
XMPr1 en0 pdi nr1 vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt L=0.5: off in pd; W=2 for a fast en0 rise
XMNr1 en0 clk vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet: pulls en0 low at clk rise
XMNr2 en0 pdi vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet: pd forces en0 low
* precharge driver
XMPb1 enb en0 vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first buffer stage, skewed: enb's rise (precharge on) has 50 ns; on in pd
XMNb1 enb en0 vssa vssa sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trips low on en0's slow rise: en 0.07 ns sooner at ss_cold
XMPb2 en enb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.1 ns edges into 8 fF of precharge gates; hvt: off in pd
XMNb2 en enb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls en low at clk rise: precharge starts at once

* input diodes
XMDx x x vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L=1: Vgs 0.86 V at 10 uA, ss_cold, under the common gate; 16 um2 for matching
XMDy y y vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to MDx, separate instance

* pd clamps
XMCx x pdi vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks up to 10 uA at ~50 mV; minimum, adds ~0.5 fF to x
XMCy y pdi vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to MCx: x and y stay alike

* latch
XMIx p x vssa vssa sky130_fd_pr__nfet_01v8 W=3.4 L=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 0.85 copy of MDx: 8.5 uA in equalise; 13.6 um2 for matching
XMIy q y vssa vssa sky130_fd_pr__nfet_01v8 W=3.417 L=4 ad=0.9909 as=0.9909 pd=7.414 ps=7.414 $ 0.5 % wider: 0.1 unit of bias, zero input gives dec = 0; drawn 2 x 1.71 (3.42 on the 5 nm grid)
XMNa outa outb p vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5, 1 um2: offset divided by the integration gain
XMNb outb outa q vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to MNa, separate instance
XMPa outa outb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pfet: holds the losing side at vdda; L=0.5 for matching
XMPb outb outa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to MPa, separate instance
XMRa outa en vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge of outa: minimum, the least drain on outa
XMRb outb en vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge of outb, matched to MRa
XMRp p en vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds p within 90 mV of vdda (ss_cold) while MIx sinks 10 uA in equalise; W=0.5: less drain on p, which falls first
XMRq q en vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same for q, matched to MRp

* SR hold
* matched inverters on outa, outb
XMPia sa outa en vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard Vt: trips at 0.78 V at ss_cold (hvt: 0.70 V, 0.7 ns later), under the winning side's dip (0.90 V); source on en: off in equalise and pd, no leakage
XMNia sa outa vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet
XMPib sb outb en vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to the outa inverter; source on en
XMNib sb outb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the outa inverter
* set, reset and keeper
XMNset qb sa vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the keeper pfet MPk2; W=1: a lighter load on sa
XMNrst qs sb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same for reset
XMNpdr qs pdi vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd resets qs (so dec) low; minimum, 1.9x to 2.7x MPk1's current
XMPk1 qs qb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ weak against set and reset; hvt: off in pd
XMNk1 qs qb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMPk2 qb qs vdda vdda sky130_fd_pr__pfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ raises qb after reset (dec's fall) into the output's gates; standard Vt: on in pd (qs low, qb high), so no leakage
XMNk2 qb qs vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* output
XMPo dec qb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ qb to dec 0.4 ns into 50 fF at ss_cold (W=1.5: 0.53); the core's route to its dec pin is 102 fF extracted, recovery 56.23 ns there; the row's height; hvt: off in pd
XMNo dec qb vssa vssa sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2:1 p/n

.ends scitap_latch
