.subckt scitap_rgc vdda vssa pd wire x y vbp vcp vbn vcn vbb

* pd receiver
XMpd1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: off at a logic-level high
XMnd1 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage
XMpd2 pdi pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; on in pd
XMnd2 pdi pdb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage in pd

* main side
* booster
XMb1 g1 wire vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8 at 2.5 uA: Vw = vdda - 0.47 V at tt
XMbs g1 vbb sb vssa sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the vbb device: 2.5 uA
XMbe sb pdb vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pd cut; wide for a small drop
* common gate
XMcg x g1 wire vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt: gate 0.27 V above vssa at ss_cold; 62.5 uA with 64 mV of wire rise
* current comparator
XMs s g1 wire vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XMcg: triode until XMcg falls to Is
XMis s vbb sis vssa sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Is: half the vbb device, 1.25 uA
XMie sis pdb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd cut
* push
XMp wire s ps vdda sky130_fd_pr__pfet_01v8 W=4.8 L=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 107 uA (-232 units) with s at 0.26 V, ss_cold; off by four decades at rest
XMpe ps pdi vdda vdda sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pd cut of the push: 28 mV at 107 uA, ss_cold; hvt leaks 1 nA at ff_hot
XCc sz wire sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF: splits the clamped loop's poles
XRz s sz vssa sky130_fd_pr__res_high_po_0p35 l=4 $ 4.9 kOhm: its zero lifts the clamped margin 10 deg
* pd: common gate off, push gate low
XMg1u g1 pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMsd s pdi vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XMs reverse-biased in pd; long L: no drain on Is

* booster gain
XR1 g1 g1q vssa sky130_fd_pr__res_high_po_0p35 l=62 $ 70 kOhm: booster gain about 2
XMq1 wq wq vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies XMb1's density at 1.25 uA
XMq2 g1q g1q wq vdda sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copies XMcg's density at 1.25 uA
XMqs g1q vbb sq vssa sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA
XMqe sq pdb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd cut
XR1r g1r g1q vssa sky130_fd_pr__res_high_po_0p35 l=62 $ matched to XR1

* replica side
XMb1r g1r wr vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMb1
XMbsr g1r vbb sbr vssa sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMbs
XMber sbr pdb vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMbe
XMcgr y g1r wr vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMcg: x and y alike
XMsr sr g1r wr vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMs
XMisr sr vbb sisr vssa sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMis
XMier sisr pdb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMie
XMpr wr sr psr vdda sky130_fd_pr__pfet_01v8 W=4.8 L=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as XMp
XMper psr pdi vdda vdda sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMpe
XCcr szr wr sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ as XCc
XRzr sr szr vssa sky130_fd_pr__res_high_po_0p35 l=4 $ as XRz
XMg1ur g1r pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMg1u
XMsdr sr pdi vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMsd

* I_B: 20 P units each side
XPu pi vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=20 m=20 $ the array's P unit; m = mult: spread of 20 units
XPc wire vcp pi vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20 $ the array's P cascode
XPur pir vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=20 m=20 $ replica I_B, separate instance
XPcr wr vcp pir vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20 $ replica cascode
.ends scitap_rgc
