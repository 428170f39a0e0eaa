* inverter, fast fall
.subckt scitap_tap_invf vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up: a slow rise
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-down: a fast fall
.ends scitap_tap_invf

* inverter, fast rise
.subckt scitap_tap_invr vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-up: a fast rise
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-down: a slow fall
.ends scitap_tap_invr

* P pair driver, make before break
.subckt scitap_tap_drvp vsw vssa vdda in gw gd
X1 vsw vssa vdda in gw scitap_tap_invf
X2 vsw vssa vdda gw gd scitap_tap_invf
.ends scitap_tap_drvp

* N pair driver, make before break
.subckt scitap_tap_drvn vsw vssa vdda in gw gd
X1 vsw vssa vdda in gd scitap_tap_invr
X2 vsw vssa vdda gd gw scitap_tap_invr
.ends scitap_tap_drvn

* pd inverter
.subckt scitap_tap_inv vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum hvt: a gate load of a few fF
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L>=0.35 for off-leakage
.ends scitap_tap_inv

.subckt scitap_tap vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon1 pon2 pon4 non1 non2 non4
* pd receiver and driver header
X_pdi1 vdda vssa vdda pd pdb_l scitap_tap_inv
X_pdi2 vdda vssa vdda pdb_l pdt_l scitap_tap_inv
XM_head vsw pdt_l vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ hvt header: drops under 20 mV at the drivers peak current, leaks under 1 nA at ff 85 C

* P row, 4 2 4 1 4 2 4
XMPD vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ the two row-end dummies, tied off
XMPU1 ps1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1  $ P unit: vdsat 65 mV at ss_cold, 4 um2 of gate
XMPC1 pc1 vcp ps1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ P cascode: vdsat 67 mV at ss_cold
XMPU2 ps2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ P units
XMPC2 pc2 vcp ps2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ P cascodes
XMPU4 ps4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4  $ P units
XMPC4 pc4 vcp ps4 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4  $ P cascodes
* P switch pairs
XMPSW1 wire gpw1 pc1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5 um a unit: under 25 mV at ss_cold
XMPSD1 dump_p gpd1 pc1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5 um a unit: under 25 mV at ss_cold
XMPSW2 wire gpw2 pc2 vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 um a unit
XMPSD2 dump_p gpd2 pc2 vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 um a unit
XMPSW4 wire gpw4 pc4 vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 um a unit
XMPSD4 dump_p gpd4 pc4 vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 um a unit
* N row
XMND vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ the two row-end dummies, tied off
XMNU1 ns1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ N unit: the N side has 0.9 V of headroom
XMNC1 nc1 vcn ns1 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ N cascode
XMNU2 ns2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ N units
XMNC2 nc2 vcn ns2 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ N cascodes
XMNU4 ns4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ N units
XMNC4 nc4 vcn ns4 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ N cascodes
* N switch pairs
XMNSW1 wire gnw1 nc1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt, 0.5 um a unit: saturated, a second cascode
XMNSD1 dump_n gnd1 nc1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt, 0.5 um a unit: saturated, a second cascode
XMNSW2 wire gnw2 nc2 vssa sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 um a unit
XMNSD2 dump_n gnd2 nc2 vssa sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 um a unit
XMNSW4 wire gnw4 nc4 vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 um a unit
XMNSD4 dump_n gnd4 nc4 vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 um a unit
* local drivers
XDP1 vsw vssa vdda pon1 gpw1 gpd1 scitap_tap_drvp
XDN1 vsw vssa vdda non1 gnw1 gnd1 scitap_tap_drvn
XDP2 vsw vssa vdda pon2 gpw2 gpd2 scitap_tap_drvp
XDN2 vsw vssa vdda non2 gnw2 gnd2 scitap_tap_drvn
XDP4 vsw vssa vdda pon4 gpw4 gpd4 scitap_tap_drvp
XDN4 vsw vssa vdda non4 gnw4 gnd4 scitap_tap_drvn
.ends scitap_tap
