* scitap_rgc: regulated-cascode input of the summing wire.
*
* Holds the wire at Vw = vdda - Vsg(XMb1), about vdda - 0.5 V (0.47 V at tt,
* 0.68 V at ss_cold, 0.29 V at ff_hot), and passes I_B + I_net to x through a
* class-AB common gate:
*  - XMb1, the booster: an lvt pfet common source with its gate on the wire,
*    loaded by a vbb sink (2.5 uA) and by R1 (70 kOhm) to g1q, a reference
*    at g1's balance level (two lvt diodes copying Vsg(XMb1) and Vsg(XMcg)
*    at 1.25 uA). R1 sets the booster gain at about 2 (6 to 9 dB of loop
*    gain), low on purpose: the wire (0.5 pF)
*    is the loop's dominant pole, g1 the second, and a low gain keeps the
*    crossover below g1's pole over the whole 9:1 range of the common gate's
*    transconductance (-16 to +16 units); DC accuracy does not need gain, as
*    x takes all the wire's current but Is by KCL.
*  - XMcg, the common gate: lvt pfet, source on the wire, gate on g1, drain x.
*  - XMs, a copy of XMcg (same gate and source) that compares XMcg's current
*    with the sink Is (1.25 uA) on node s: while the common gate carries more
*    than Is, XMs sits in triode and s rests a few mV below the wire; when the
*    net falls below -I_B + Is (about -17.5 units), s falls. s is the booster's
*    second output, in opposite phase to g1 (DR8).
*  - XMp, the push: a regular-Vt pfet from vdda, gate on s, drain on the wire.
*    At rest its Vsg is vdda - Vw, which is Vsg of an lvt device at 2.5 uA,
*    0.3 V below the regular pfet's own Vsg at 2.5 uA at every corner: off by
*    four decades. In clamp it sources the excess of the N side into the wire,
*    and the common gate keeps Is: the loop never opens, and g1 moves only
*    nVt*ln(I_B/Is) from balance to full clamp.
* The replica (suffix r) repeats every device on its own node wr, with 20 P
* units as I_B: y = I_B - Is_r, x = I_B + I_net - Is (DR3). No clamp senses
* the wire directly. pd high: the sinks open, g1, g1r, s, sr go to vdda (the
* common gates and the pushes off); the P units are off through vbp, vcp at
* vdda (scitap_bias).
* Supply at tt: 25.7 uA measured with the stand-in bias (I_B 2 x 8.9 uA,
* boosters 2 x 2.5 uA, Is 2 x 1.25 uA, g1q 1.25 uA).
.subckt scitap_rgc vdda vssa pd wire x y vbp vcp vbn vcn vbb

* pd receiver: inverter with an hvt PMOS (DR7); long-L nfet for leakage.
XMpd1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnd1 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pdb is high while running: it enables the sinks and holds the pull-ups off

* ---- main side ----
* booster input: lvt, W/L = 8 at 2.5 uA sets Vw = vdda - 0.47 V at tt
XMb1 g1 wire vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* booster load: the contract's vbb device (2.5 uA), opened by en in pd
XMbs g1 vbb sb vssa sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbe sb pdb vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* common gate: lvt, so that its gate sits 0.27 V above vssa at ss_cold and
* 0 net; W=20 L=0.35 passes 62.5 uA (+105 units) with 64 mV of wire rise at
* ss_cold (its gate then falls to 0.14 V: below the 0.25 V aim, see notes)
XMcg x g1 wire vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* current comparator: a copy of the common gate against Is
XMs s g1 wire vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Is: half the vbb device (W/L = 0.5, same L) = 1.25 uA; sets the clamp's
* minimum common-gate current and the slew of s into clamp
XMis s vbb sis vssa sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMie sis pdb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* push: regular pfet, W/L = 22 sources 107 uA (-232 units) with s at 0.3 V
* at ss_cold; short L keeps its gate (s) light for the slew out of clamp
XMp wire s vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* push-path compensation: Miller capacitor across the push (s to wire),
* 0.2 pF (MIM 10 x 10 um). In clamp the push, XMs and the wire form a local
* loop (a flipped follower) whose wire pole is low (XMcg at Is); Cc splits
* the poles. 0.3 pF gave 61 deg in clamp at ss_cold but 45.8 ns of settling
* from -209 units; 0.15 pF gave 33 deg; 0.2 pF: 48 deg, 42.5 ns (ss_cold).
* In the linear range s follows the wire (XMs in triode): Cc carries nothing.
XCc s wire sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* pd pull-ups: common gate and push off
XMg1u g1 pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsu s pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* booster gain: R1 (high-res poly, 0.35 x 62 um, 70 kOhm) from g1 to g1q,
* a reference at g1's balance level: the path vdda -> (XMb1) -> (XMcg) -> g1
* copied at 1.25 uA by two lvt diodes at the same current densities
XR1 g1 g1q vssa sky130_fd_pr__res_high_po_0p35 l=62
XMq1 wq wq vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq2 g1q g1q wq vdda sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMqs g1q vbb sq vssa sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqe sq pdb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1r g1r g1q vssa sky130_fd_pr__res_high_po_0p35 l=62

* ---- replica side: the same devices on wr, y (R1r to the same g1q) ----
XMb1r g1r wr vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbsr g1r vbb sbr vssa sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMber sbr pdb vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcgr y g1r wr vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsr sr g1r wr vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMisr sr vbb sisr vssa sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMier sisr pdb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcr sr wr sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMpr wr sr vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg1ur g1r pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsur sr pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- I_B: 20 P units into the wire, 20 into wr, copies of the array's P
* unit (scitap_tap: W=4 L=1 on vbp under a cascode W=2 L=0.5 on vcp, for
* 65 mV of vdsat at ss_cold) so that vbp and vcp give them 0.5 uA each;
* each 20 units in one instance with m = mult = 20: the kit's mismatch term
* divides by sqrt(l*w*mult), so I_B's spread against its replica, the
* offset budget's 0.15 unit, is that of 20 units) ----
XPu pi vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=20 m=20
XPc wire vcp pi vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20
XPur pir vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=20 m=20
XPcr wr vcp pir vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20

* wire estimates (schematic only): g1 and s runs beside the devices
Cwire_est_g1 g1 vssa 2f
Cwire_est_g1r g1r vssa 2f
.ends scitap_rgc
