* logic receiver
.subckt scitap_bias_inv vp vn in out
XMP out in vp vp sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hvt: a {vdd_logic} high leaves it off at vdda 1.98 V
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L>=0.35 for off-leakage
.ends scitap_bias_inv

* trim segment decoder gates
.subckt scitap_bias_nand2 vp vn a b out
XMPA out a vp vp sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hvt: static, leaks under 0.1 nA
XMPB out b vp vp sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hvt: static, leaks under 0.1 nA
XMNA out a mid vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L>=0.35 for off-leakage
XMNB mid b vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L>=0.35 for off-leakage
.ends scitap_bias_nand2

.subckt scitap_bias_nor2 vp vn a b out
XMPA mid a vp vp sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hvt: static, leaks under 0.1 nA
XMPB out b mid vp sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hvt: static, leaks under 0.1 nA
XMNA out a vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L>=0.35 for off-leakage
XMNB out b vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L>=0.35 for off-leakage
.ends scitap_bias_nor2

.subckt scitap_bias vdda vssa iref pd boost trimp0 trimp1 trimp2 trimp3 trimp4
+ trimn0 trimn1 trimn2 trimn3 trimn4 vbp vcp vbn vcn vbb

* logic receivers: true (_t) and complement (_b)
XI_pda vdda vssa pd pd_b scitap_bias_inv
XI_pdb vdda vssa pd_b pd_t scitap_bias_inv
XI_boosta vdda vssa boost boost_b scitap_bias_inv
XI_boostb vdda vssa boost_b boost_t scitap_bias_inv
XI_boostc vdda vssa boost_t boost_d scitap_bias_inv  $ boost_d rises after boost_t falls: the parks and the pd cuts last
XI_trimp0a vdda vssa trimp0 trimp0_b scitap_bias_inv
XI_trimp0b vdda vssa trimp0_b trimp0_t scitap_bias_inv
XI_trimp1a vdda vssa trimp1 trimp1_b scitap_bias_inv
XI_trimp1b vdda vssa trimp1_b trimp1_t scitap_bias_inv
XI_trimp2a vdda vssa trimp2 trimp2_b scitap_bias_inv
XI_trimp2b vdda vssa trimp2_b trimp2_t scitap_bias_inv
XI_trimp3a vdda vssa trimp3 trimp3_b scitap_bias_inv
XI_trimp4a vdda vssa trimp4 trimp4_b scitap_bias_inv
XI_trimp4b vdda vssa trimp4_b trimp4_t scitap_bias_inv
XI_trimn0a vdda vssa trimn0 trimn0_b scitap_bias_inv
XI_trimn0b vdda vssa trimn0_b trimn0_t scitap_bias_inv
XI_trimn1a vdda vssa trimn1 trimn1_b scitap_bias_inv
XI_trimn1b vdda vssa trimn1_b trimn1_t scitap_bias_inv
XI_trimn2a vdda vssa trimn2 trimn2_b scitap_bias_inv
XI_trimn2b vdda vssa trimn2_b trimn2_t scitap_bias_inv
XI_trimn3a vdda vssa trimn3 trimn3_b scitap_bias_inv
XI_trimn4a vdda vssa trimn4 trimn4_b scitap_bias_inv
XI_trimn4b vdda vssa trimn4_b trimn4_t scitap_bias_inv

* trim segments: bits 4 and 3 as three groups of 8
XG_psa vdda vssa trimp3_b trimp4_b segpa scitap_bias_nand2
XG_psc vdda vssa trimp3_b trimp4_b segpc scitap_bias_nor2
XG_nsa vdda vssa trimn3_b trimn4_b segna scitap_bias_nand2
XG_nsc vdda vssa trimn3_b trimn4_b segnc scitap_bias_nor2

* reference: 125 T under the cascode XMC
XMSREF nr pd_b iref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series switch: 10 mV at 5 uA, off in pd
XMC nr vct ra vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion at 5 uA: vdsat 50 mV
XMREF ra nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=125 m=125  $ 125 T at 40 nA; 4 fF of gate each

* cascode gate vct
XMPV vct pd_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1.6 to 4.3 uA over the corners; level only
XMW vct vct vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2  $ T drains at 0.13 to 0.29 V

* P trim: 109 + code T from the P stack
XMTPB tpc nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=109 m=109  $ base: 109 T
XMTP0 tp0 nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit 0: 1 T
XMTPS0 tpc trimp0_t tp0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch: under 1 mV
XMTP1 tp1 nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2  $ bit 1: 2 T
XMTPS1 tpc trimp1_t tp1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch: under 1 mV
XMTP2 tp2 nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4  $ bit 2: 4 T
XMTPS2 tpc trimp2_t tp2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch: under 1 mV
XMTPGA tpga nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ segment a: 8 T, bit 3 or 4
XMTPSGA tpc segpa tpga vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch: under 1 mV at 0.32 uA
XMTPGB tpgb nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ segment b: 8 T, bit 4
XMTPSGB tpc trimp4_t tpgb vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch: under 1 mV at 0.32 uA
XMTPGC tpgc nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ segment c: 8 T, bits 3 and 4
XMTPSGC tpc segpc tpgc vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch: under 1 mV at 0.32 uA
XMTPC vbp vct tpc vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XMC: tpc equals ra within 6 mV

* P stack: 10 units under 10 cascodes, diode at the cascode drain
XMPSU pst vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10  $ 10 P units (tap geometry)
XMPSC vbp vcp pst vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10  $ 10 P cascodes (tap geometry)

* N trim: 109 + code T from the pfet diode pm
XMTNB tnc nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=109 m=109  $ base: 109 T
XMTN0 tn0 nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit 0: 1 T
XMTNS0 tnc trimn0_t tn0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch: under 1 mV
XMTN1 tn1 nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2  $ bit 1: 2 T
XMTNS1 tnc trimn1_t tn1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch: under 1 mV
XMTN2 tn2 nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4  $ bit 2: 4 T
XMTNS2 tnc trimn2_t tn2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch: under 1 mV
XMTNGA tnga nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ segment a: 8 T, bit 3 or 4
XMTNSGA tnc segna tnga vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch: under 1 mV at 0.32 uA
XMTNGB tngb nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ segment b: 8 T, bit 4
XMTNSGB tnc trimn4_t tngb vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch: under 1 mV at 0.32 uA
XMTNGC tngc nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ segment c: 8 T, bits 3 and 4
XMTNSGC tnc segnc tngc vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch: under 1 mV at 0.32 uA
XMTNC pm vct tnc vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XMC: tnc equals ra within 6 mV

* N mirror: pfet diode pm, self-cascode pairs
XMPMa pm_m pm vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L 4: pm stays 0.3 V up at ss_cold
XMPMb pm pm pm_m vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ top, W/L 8 x the bottom's
XMPMOa pmo_m pm vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2  $ 2:1 into the N stack, 10 uA
XMPMOb vbn pm pmo_m vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2  $ top
XMBBIa bbi_m pm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:2 into vbb, 2.5 uA
XMBBIb vbb pm bbi_m vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top
XMCNIa cni_m pm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ 1:1 into vcn, 5 uA
XMCNIb vcn pm cni_m vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2  $ top

* N stack: 20 units under 20 cascodes, diode at the cascode drain
XMNSU nst vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20  $ 20 N units: gm for a 50 ns tail
XMNSC vbn vcn nst vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20  $ 20 N cascodes (tap geometry)

* vbb: the booster sink's diode
XMBBD vbb vbb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the contract's W=2 L=2

* vcp: pfet diode fed 4.4 uA from vbb
XMCPI vcp vbb vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=2 m=2  $ 1.6 x XMBBD: 4.4 uA
XMCPD vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ 0.55 uA each: P unit Vds just above vdsat

* vcn: nfet diode fed 5 uA from pm
XMCND vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6  $ 0.85 uA each: 0.28 V over the N unit

* boost of nr: 250 T and 10 uA join while boost is high
XMRBD rbd grb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=250 m=250  $ 250 T: twice the reference
XMRBGN grb boost_t nr vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch: 1 pF in 5 ns
XMRBGP grb boost_b nr vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch
XMRBDS nr boost_t rbd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drain switch
XMRBS rbr boost_d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ hvt L=0.5: leaks under 1 nA in pd
XRRB rbr rbs vssa sky130_fd_pr__res_high_po_0p35 l=120  $ 125 kOhm: 10 uA at tt
XMRBSN nr boost_t rbs vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ source cut on boost_t, with the drain switch

* boost of vbp: 80 P units and about 45 uA
XMBPD bpd gbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80  $ 8 x the stack, P unit geometry
XMBPGN gbp boost_t vbp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch: 2 pF in 8 ns
XMBPGP gbp boost_b vbp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch
XMBPDS vbp boost_t bpd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drain switch: 45 uA
XMBPS vbp boost_t bpr vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L=0.5: leaks under 1 nA in pd
XRBP bpr vssa vssa sky130_fd_pr__res_high_po_0p35 l=15.7  $ 16 kOhm: about 45 uA at tt, set for vbp's level

* boost of vcp: 64 diodes and about 35 uA
XMCPBD cpbd gcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64  $ 8 x XMCPD
XMCPGN gcp boost_t vcp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch
XMCPGP gcp boost_b vcp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch
XMCPBDS vcp boost_t cpbd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drain switch
XMCPBS vcp boost_t cpr vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L=0.5: leaks under 1 nA in pd
XRCP cpr vssa vssa sky130_fd_pr__res_high_po_0p35 l=17  $ 18 kOhm: about 35 uA at tt, set for vcp's level

* boost of vbn: 160 N-unit diodes and about 85 uA
XMBND bnd gbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=160 m=160  $ 8 x the stack; Vgs within 11 mV of W=1 L=4
XMBNGN gbn boost_t vbn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch
XMBNGP gbn boost_b vbn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch
XMBNDS vbn boost_t bnd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drain switch: 85 uA
XMBNS bnr boost_d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ hvt L=0.5: leaks under 1 nA in pd
XRBN bnr bns vssa sky130_fd_pr__res_high_po_0p35 l=12.1  $ 13 kOhm: about 85 uA at tt, set for vbn's level
XMBNSN vbn boost_t bns vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8  $ source cut on boost_t, with the drain switch; W=8 dropped 0.3 V at ss_cold (body effect)

* boost of vcn: 48 diodes and about 45 uA
XMCNBD cnbd gcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=48 m=48  $ 8 x XMCND
XMCNGN gcn boost_t vcn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch
XMCNGP gcn boost_b vcn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch
XMCNBDS vcn boost_b cnbd vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drain switch: W=2 starved it at ss_cold
XMCNBS cnr boost_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ hvt L=0.5: leaks under 1 nA in pd
XRCN cnr vcn vssa sky130_fd_pr__res_high_po_0p35 l=16.9  $ 18 kOhm: about 45 uA at tt, set for vcn's level

* boost of pm: 8 copies of its diode and about 40 uA, so pm leaves vdda with the lines
XMPMBa pmb_m gpm vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ 8 x XMPMa
XMPMBb pmbd gpm pmb_m vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8  $ 8 x XMPMb
XMPMGN gpm boost_t pm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch
XMPMGP gpm boost_b pm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate switch: pm starts at vdda
XMPMBDS pm boost_t pmbd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drain switch: 40 uA
XMPMBS pm boost_t pmr vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L=0.5: leaks under 1 nA in pd
XRPM pmr vssa vssa sky130_fd_pr__res_high_po_0p35 l=14  $ 14 kOhm: about 40 uA at tt, 25 uA at ss_cold (it follows pm)

* boost gates parked off
XMRBU grb boost_b rbu vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMRBUD rbu boost_d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on after the gate switch is off, off before it is on
XMBPU gbp boost_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMCPU gcp boost_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMPMU gpm boost_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMBNU gbn boost_b bnu vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMBNUD bnu boost_d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on after the gate switch is off, off before it is on
XMCNU gcn boost_b cnu vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMCNUD cnu boost_d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on after the gate switch is off, off before it is on

* power-down: P gates to vdda, N gates to vssa
XMPDNR nr pd_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMPDCT vct pd_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMPUPB vbp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMPUCP vcp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMPUPM pm pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMPDBN vbn pd_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMPDCN vcn pd_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
XMPDBB vbb pd_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: a static pull
.ends scitap_bias
