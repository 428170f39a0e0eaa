* inverter, fast fall
.subckt scitap_dac_invf vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up: a slow rise
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-down: a fast fall
.ends scitap_dac_invf

* inverter, fast rise
.subckt scitap_dac_invr vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-up: a fast rise
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-down: a slow fall
.ends scitap_dac_invr

* P pair driver, make before break
.subckt scitap_dac_drvp vsw vssa vdda in gw gd
X1 vsw vssa vdda in gw scitap_dac_invf
X2 vsw vssa vdda gw gd scitap_dac_invf
.ends scitap_dac_drvp

* N pair driver, make before break
.subckt scitap_dac_drvn vsw vssa vdda in gw gd
X1 vsw vssa vdda in gd scitap_dac_invr
X2 vsw vssa vdda gd gw scitap_dac_invr
.ends scitap_dac_drvn

* pd inverter
.subckt scitap_dac_inv vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum hvt: a gate load of a few fF
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L>=0.35 for off-leakage
.ends scitap_dac_inv

.subckt scitap_dac vdda vssa pd wire dump_n vbn vcn thr0 thr1 thr2 thr3 thr4 thr5 thr6
* pd receiver and driver header
X_pdi1 vdda vssa vdda pd pdb_l scitap_dac_inv
X_pdi2 vdda vssa vdda pdb_l pdt_l scitap_dac_inv
XM_head vsw pdt_l vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ hvt header: drops under 20 mV at the drivers peak current, leaks under 1 nA at ff 85 C

* bit 0, 1 unit
XMNU0 ns0 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ N units (as the tap's)
XMNC0 nc0 vcn ns0 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ N cascodes (as the tap's)
XMSW0 wire gw0 nc0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt, 0.5 um a unit
XMSD0 dump_n gd0 nc0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt, 0.5 um a unit
XD0 vsw vssa vdda thr0 gw0 gd0 scitap_dac_drvn
* bit 1, 2 units
XMNU1 ns1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ N units (as the tap's)
XMNC1 nc1 vcn ns1 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ N cascodes (as the tap's)
XMSW1 wire gw1 nc1 vssa sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, 0.5 um a unit
XMSD1 dump_n gd1 nc1 vssa sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, 0.5 um a unit
XD1 vsw vssa vdda thr1 gw1 gd1 scitap_dac_drvn
* bit 2, 4 units
XMNU2 ns2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ N units (as the tap's)
XMNC2 nc2 vcn ns2 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ N cascodes (as the tap's)
XMSW2 wire gw2 nc2 vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, 0.5 um a unit
XMSD2 dump_n gd2 nc2 vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, 0.5 um a unit
XD2 vsw vssa vdda thr2 gw2 gd2 scitap_dac_drvn
* bit 3, 8 units
XMNU3 ns3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8  $ N units (as the tap's)
XMNC3 nc3 vcn ns3 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8  $ N cascodes (as the tap's)
XMSW3 wire gw3 nc3 vssa sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, 0.5 um a unit
XMSD3 dump_n gd3 nc3 vssa sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, 0.5 um a unit
XD3 vsw vssa vdda thr3 gw3 gd3 scitap_dac_drvn
* bit 4, 16 units
XMNU4 ns4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16  $ N units (as the tap's)
XMNC4 nc4 vcn ns4 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16  $ N cascodes (as the tap's)
XMSW4 wire gw4 nc4 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, 0.5 um a unit
XMSD4 dump_n gd4 nc4 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, 0.5 um a unit
XD4 vsw vssa vdda thr4 gw4 gd4 scitap_dac_drvn
* bit 5, 32 units
XMNU5 ns5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32  $ N units (as the tap's)
XMNC5 nc5 vcn ns5 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32  $ N cascodes (as the tap's)
XMSW5 wire gw5 nc5 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, 8 um at most: less drain on the wire
XMSD5 dump_n gd5 nc5 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, 8 um at most: less drain on the wire
XD5 vsw vssa vdda thr5 gw5 gd5 scitap_dac_drvn
* bit 6, 64 units
XMNU6 ns6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64  $ N units (as the tap's)
XMNC6 nc6 vcn ns6 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64  $ N cascodes (as the tap's)
XMSW6 wire gw6 nc6 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, 8 um at most: less drain on the wire
XMSD6 dump_n gd6 nc6 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, 8 um at most: less drain on the wire
XD6 vsw vssa vdda thr6 gw6 gd6 scitap_dac_drvn
* dummies
XMND vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8  $ as drawn: a dummy at each end of the three rows and the two spare slots, tied off
.ends scitap_dac
