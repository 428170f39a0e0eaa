* scitap_bias: unit and cascode biases from iref, with P and N trims.
* iref (5 uA from vdda) is sunk through a series switch (open in pd) by a
* diode of 125 trim elements T (nfet_01v8 W=0.5 L=4, 40 nA each). Each trim
* is a mirror of T elements: 109 always on and 1, 2, 4, 8, 16 switched by its
* bits, so the unit current is (109 + code)/125 of nominal: code 16 nominal,
* 0.8 % a step, -12.8 % at code 0, +12 % at code 31 (offset binary).
*   P: the trimmed current (5 uA nominal) is drawn from a stack of 10 P units
*      under 10 P cascodes (the tap's geometry, cascode gate on vcp) whose
*      cascode drain is vbp: each array unit copies it at the same Vds.
*   N: the trimmed current is drawn from a pfet diode and mirrored 1:1 into a
*      stack of 10 N units under 10 N cascodes (gate vcn), drain = vbn.
*   vcp: a pfet diode W=0.42 L=1 at 0.5 uA sits 95 to 140 mV (ss_cold to
*      ff_hot) below the cascode's Vgs, which sets the P unit's Vds just
*      above its vdsat (65 to 86 mV): the low-voltage cascode of DR6.
*   vcn: an nfet diode W=0.42 L=8 at 0.5 uA, 200 to 240 mV above the N
*      cascode's Vgs (N unit vdsat 110 to 150 mV).
*   vbb: an nfet W=2 L=2 diode fed 2.5 uA (untrimmed) from a pfet mirror.
*   Every T is the bottom of a self-cascode pair, and the trim legs sit under
*   an nfet cascode whose gate vct comes from the untrimmed pbb mirror: 0.36 V
*   of vdda otherwise moved full scale by 4 % (T alone) or 1.6 % (pairs).
* boost (logic level) adds about 9 x the current to vbp, vcp, vbn and vcn
* while high (DR10); the lines return to their value when it falls.
* pd: the iref switch opens; P gates go to vdda, N gates to vssa (DR5).
* No loop, no amplifier. Logic inputs are read by hvt-PMOS inverters (DR7).

.subckt scitap_bias_inv vp vn in out
XMP out in vp vp sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hvt: a {vdd_logic} high leaves it off at vdda 1.98 V (DR7)
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L>=0.35 for off-leakage
.ends scitap_bias_inv

.subckt scitap_bias vdda vssa iref pd boost trimp0 trimp1 trimp2 trimp3 trimp4
+ trimn0 trimn1 trimn2 trimn3 trimn4 vbp vcp vbn vcn vbb
* receivers: each logic input through two inverters (true and complement)
XI_pda vdda vssa pd pd_b scitap_bias_inv
XI_pdb vdda vssa pd_b pd_t scitap_bias_inv
XI_boosta vdda vssa boost boost_b scitap_bias_inv
XI_boostb vdda vssa boost_b boost_t scitap_bias_inv
XI_trimp0a vdda vssa trimp0 trimp0_b scitap_bias_inv
XI_trimp0b vdda vssa trimp0_b trimp0_t scitap_bias_inv
XI_trimp1a vdda vssa trimp1 trimp1_b scitap_bias_inv
XI_trimp1b vdda vssa trimp1_b trimp1_t scitap_bias_inv
XI_trimp2a vdda vssa trimp2 trimp2_b scitap_bias_inv
XI_trimp2b vdda vssa trimp2_b trimp2_t scitap_bias_inv
XI_trimp3a vdda vssa trimp3 trimp3_b scitap_bias_inv
XI_trimp3b vdda vssa trimp3_b trimp3_t scitap_bias_inv
XI_trimp4a vdda vssa trimp4 trimp4_b scitap_bias_inv
XI_trimp4b vdda vssa trimp4_b trimp4_t scitap_bias_inv
XI_trimn0a vdda vssa trimn0 trimn0_b scitap_bias_inv
XI_trimn0b vdda vssa trimn0_b trimn0_t scitap_bias_inv
XI_trimn1a vdda vssa trimn1 trimn1_b scitap_bias_inv
XI_trimn1b vdda vssa trimn1_b trimn1_t scitap_bias_inv
XI_trimn2a vdda vssa trimn2 trimn2_b scitap_bias_inv
XI_trimn2b vdda vssa trimn2_b trimn2_t scitap_bias_inv
XI_trimn3a vdda vssa trimn3 trimn3_b scitap_bias_inv
XI_trimn3b vdda vssa trimn3_b trimn3_t scitap_bias_inv
XI_trimn4a vdda vssa trimn4 trimn4_b scitap_bias_inv
XI_trimn4b vdda vssa trimn4_b trimn4_t scitap_bias_inv
* reference: series switch (open in pd) and the diode of 125 T
XMSREF nr pd_b iref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series switch: 10 mV at 5 uA; off in pd, so no iref flows
XMNREFa mnref_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=125 m=125  $ 125 T at 40 nA each (weak to moderate inversion)
XMNREFb nr nr mnref_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=125 m=125  $ self-cascode top
XMPDNR nr pd_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pd: mirror gate to vssa
* P trim: 109 + code T elements drawn from the P stack (vbp)
XMTPBa mtpb_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=109 m=109  $ base: 109 T
XMTPBb tpc nr mtpb_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=109 m=109  $ self-cascode top
XMTP0a mtp0_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1  $ bit 0: 1 T
XMTP0b tp0 nr mtp0_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1  $ self-cascode top
XMTPS0 tpc trimp0_t tp0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit switch, triode, < 1 mV
XMTP1a mtp1_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2  $ bit 1: 2 T
XMTP1b tp1 nr mtp1_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ self-cascode top
XMTPS1 tpc trimp1_t tp1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit switch, triode, < 1 mV
XMTP2a mtp2_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4  $ bit 2: 4 T
XMTP2b tp2 nr mtp2_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4  $ self-cascode top
XMTPS2 tpc trimp2_t tp2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit switch, triode, < 1 mV
XMTP3a mtp3_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8  $ bit 3: 8 T
XMTP3b tp3 nr mtp3_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8  $ self-cascode top
XMTPS3 tpc trimp3_t tp3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit switch, triode, < 1 mV
XMTP4a mtp4_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16  $ bit 4: 16 T
XMTP4b tp4 nr mtp4_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16  $ self-cascode top
XMTPS4 tpc trimp4_t tp4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit switch, triode, < 1 mV
XMTPC vbp vct tpc vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode of the P trim legs: holds them at about 0.2 V whatever vdda
* P stack: 10 units under 10 cascodes, diode at the cascode drain
XMPSU pst vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10  $ 10 P units (tap geometry)
XMPSC vbp vcp pst vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10  $ 10 P cascodes (tap geometry)
XMPUPB vbp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pd: vbp to vdda
XMBP bp nr vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=20 m=20  $ boost sink on the T diode's gate: m=9 gave 4.1 x the stack's 5 uA (blk_cells, tt), m=20 for about 9 x
XMBPS vbp boost_t bp vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ boost switch: W=8 keeps its drop under 50 mV at 45 uA
* vcp: pfet diode fed 0.5 uA (12 T), boost 9x
XMCPD vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ vcp diode, see head
XMCPIa mcpi_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=12 m=12  $ 12 T: 0.48 uA
XMCPIb vcp nr mcpi_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=12 m=12  $ self-cascode top
XMCPB cpb nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=108 m=108  $ boost: 108 T
XMCPBS vcp boost_t cpb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ boost switch
XMPUCP vcp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pd: vcp to vdda
* N trim: 109 + code T elements drawn from the pfet diode pm
XMTNBa mtnb_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=109 m=109  $ base: 109 T
XMTNBb tnc nr mtnb_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=109 m=109  $ self-cascode top
XMTN0a mtn0_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1  $ bit 0: 1 T
XMTN0b tn0 nr mtn0_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1  $ self-cascode top
XMTNS0 tnc trimn0_t tn0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit switch
XMTN1a mtn1_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2  $ bit 1: 2 T
XMTN1b tn1 nr mtn1_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ self-cascode top
XMTNS1 tnc trimn1_t tn1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit switch
XMTN2a mtn2_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4  $ bit 2: 4 T
XMTN2b tn2 nr mtn2_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4  $ self-cascode top
XMTNS2 tnc trimn2_t tn2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit switch
XMTN3a mtn3_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8  $ bit 3: 8 T
XMTN3b tn3 nr mtn3_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8  $ self-cascode top
XMTNS3 tnc trimn3_t tn3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit switch
XMTN4a mtn4_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16  $ bit 4: 16 T
XMTN4b tn4 nr mtn4_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16  $ self-cascode top
XMTNS4 tnc trimn4_t tn4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit switch
XMTNC pm vct tnc vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode of the N trim legs
XMPMa pm_m pm vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ N mirror diode, long L
XMPMb pm pm pm_m vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ self-cascode top (W/L 8 x), so the copy holds with vdda
XMPUPM pm pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pd: pm to vdda
XMPMOa pmo_m pm vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 copy into the N stack
XMPMOb vbn pm pmo_m vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ self-cascode top
XMBSN pmb pm vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=9 m=9  $ boost: 9 x
XMBSNS vbn boost_b pmb vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ boost switch (on when boost high)
* N stack: 10 units under 10 cascodes, diode at the cascode drain
XMNSU nst vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10  $ 10 N units (tap geometry)
XMNSC vbn vcn nst vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10  $ 10 N cascodes (tap geometry)
XMPDBN vbn pd_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pd: vbn to vssa
* vcn: nfet diode fed 0.5 uA from pm (1/10 of MPM), boost 9x
XMCNI vcn pm vdda vdda sky130_fd_pr__pfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 0.5 uA: 1/10 of MPM
XMCNB cnb pm vdda vdda sky130_fd_pr__pfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=9 m=9  $ boost: 9 x
XMCNBS vcn boost_b cnb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ boost switch
XMCND vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ vcn diode, see head
XMPDCN vcn pd_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pd: vcn to vssa
* vbb: 63 T (2.52 uA) into a pfet diode, mirrored 1:1 into W=2 L=2
XMBBIa mbbi_m nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=63 m=63  $ 63 T: 2.52 uA
XMBBIb pbb nr mbbi_m vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=63 m=63  $ self-cascode top
XMBBP pbb pbb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet diode, long L
XMPUBB pbb pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pd: pbb to vdda
XMBBO vbb pbb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 copy
XMBBD vbb vbb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the vbb diode: the contract's W=2 L=2
XMPDBB vbb pd_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pd: vbb to vssa
* vct: cascode gate of the trim legs, from the untrimmed pbb (no loop)
XMCTI vct pbb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.63 uA: 1/4 of MBBP
XMCTD vct vct vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Vgs 0.2 V above the cascode's: the legs' compliance
XMPDCT vct pd_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pd: vct to vssa
.ends scitap_bias
