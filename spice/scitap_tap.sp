* scitap_tap: one tap of the correlator array.
* Seven P units (1+2+4) that source into the wire and seven N units that sink
* from it; each unit is a long-channel source under a cascode, and each
* cell (1, 2 or 4 units) has a switch pair to the wire or to its dump, so the
* array current is constant. Row order 4 2 4 1 4 2 4, a dummy at each end.
* pon=1 steers that P cell to the wire, non=1 that N cell; 0 to its dump.
* In pd the bias block pulls vbp/vcp to vdda and vbn/vcn to vssa (sources off)
* and the local hvt header turns the drivers' rail off.
*
* Unit geometry (changed from the first cut P W=1 L=4 / W=1 L=1, for DR6):
*   P unit    pfet_01v8 W=4 L=1: vdsat 65 mV at ss_cold (W=1 L=4: 200 mV),
*             so unit + cascode + switch fit in 0.3 V; same gate area as the
*             first cut (4 um2), so vbp's load (DR10) is unchanged.
*   P cascode pfet_01v8 W=2 L=0.5: vdsat 67 mV at ss_cold; 1 um2 of gate.
*   N unit    nfet_01v8 W=1 L=4 (first cut): the N side has 0.9 V or more.
*   N cascode nfet_01v8 W=1 L=1 (first cut).
*   P switch  pfet_01v8 L=0.15, W=0.5 um a unit of current (drop < 25 mV at
*             ss_cold), minimum length for the least charge onto the wire.
*   N switch  nfet_01v8_lvt L=0.15, W=0.5 um a unit: its source is the
*             cascode drain, so it needs only Vgs(lvt) below vdda; with the
*             wire at vdda-0.3 it runs saturated as a second cascode.

* Skewed inverters on the driver rail. Each PMOS is hvt: the first
* inverter of a pair reads a {vdd_logic}-level input on the vdda-side rail
* without crowbar current (DR7). Each NMOS has L>=0.35 for off-leakage (DR5).
* _invf: strong pull-down, weak pull-up: falls fast, rises slowly, and
*        switches at a low input (about 0.5 V).
.subckt scitap_tap_invf vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up: a slow rise
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-down: a fast fall
.ends scitap_tap_invf

* _invr: strong pull-up, weak pull-down: rises fast, falls slowly, and
*        switches at a high input.
.subckt scitap_tap_invr vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-up: a fast rise
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-down: a slow fall
.ends scitap_tap_invr

* P pair driver: in=1 steers the cell to the wire. gw drives the wire
* switch, gd the dump switch (PMOS, on when low). gw = NOT in, gd = NOT gw,
* both _invf: a switch turns on fast (its gate falls fast) and off slowly
* (its gate rises slowly), and gd falls as soon as gw starts to rise; so
* both switches are briefly on and never both off (make before break).
.subckt scitap_tap_drvp vsw vssa vdda in gw gd
X1 vsw vssa vdda in gw scitap_tap_invf
X2 vsw vssa vdda gw gd scitap_tap_invf
.ends scitap_tap_drvp

* N pair driver: in=1 steers the cell to the wire. gd drives the dump
* switch, gw the wire switch (NMOS, on when high). gd = NOT in, gw = NOT gd,
* both _invr: a switch turns on fast (its gate rises fast) and off slowly,
* and gw rises as soon as gd starts to fall (make before break).
.subckt scitap_tap_drvn vsw vssa vdda in gw gd
X1 vsw vssa vdda in gd scitap_tap_invr
X2 vsw vssa vdda gd gw scitap_tap_invr
.ends scitap_tap_drvn

* Inverter for pd (static): hvt PMOS (DR7), L=0.35 NMOS (DR5).
.subckt scitap_tap_inv vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum hvt: a gate load of a few fF
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L>=0.35 for off-leakage (DR5)
.ends scitap_tap_inv

.subckt scitap_tap vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon1 pon2 pon4 non1 non2 non4
* pd read by two inverters on vdda (always powered); the second drives the
* hvt header of the local driver rail vsw, off in pd (DR5).
X_pdi1 vdda vssa vdda pd pdb_l scitap_tap_inv
X_pdi2 vdda vssa vdda pdb_l pdt_l scitap_tap_inv
XM_head vsw pdt_l vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ hvt header: drops under 20 mV at the drivers peak current, leaks under 1 nA at ff 85 C

* P row: the cells of 1, 2 and 4 units, each one instance with m = mult =
* its units (drawn as unit fingers in the row 4 2 4 1 4 2 4); the kit's
* mismatch term divides by sqrt(l*w*mult), so a cell's spread is its
* units' together.
XMPD vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ the two row-end dummies, tied off
XMPU1 ps1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1  $ P unit: W=4 L=1, see head
XMPC1 pc1 vcp ps1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ P cascode: W=2 L=0.5, see head
XMPU2 ps2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ P units
XMPC2 pc2 vcp ps2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ P cascodes
XMPU4 ps4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4  $ P units
XMPC4 pc4 vcp ps4 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4  $ P cascodes
* P switch pairs (W 0.5 um a unit)
XMPSW1 wire gpw1 pc1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 units: W=0.5
XMPSD1 dump_p gpd1 pc1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 units: W=0.5
XMPSW2 wire gpw2 pc2 vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 units: W=1.0
XMPSD2 dump_p gpd2 pc2 vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 units: W=1.0
XMPSW4 wire gpw4 pc4 vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units: W=2.0
XMPSD4 dump_p gpd4 pc4 vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units: W=2.0
* N row: as the P row
XMND vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ the two row-end dummies, tied off
XMNU1 ns1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ N unit: W=1 L=4, see head
XMNC1 nc1 vcn ns1 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ N cascode: W=1 L=1, see head
XMNU2 ns2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ N units
XMNC2 nc2 vcn ns2 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ N cascodes
XMNU4 ns4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ N units
XMNC4 nc4 vcn ns4 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ N cascodes
* N switch pairs (lvt, W 0.5 um a unit)
XMNSW1 wire gnw1 nc1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 units: W=0.5
XMNSD1 dump_n gnd1 nc1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 units: W=0.5
XMNSW2 wire gnw2 nc2 vssa sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 units: W=1.0
XMNSD2 dump_n gnd2 nc2 vssa sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 units: W=1.0
XMNSW4 wire gnw4 nc4 vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units: W=2.0
XMNSD4 dump_n gnd4 nc4 vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units: W=2.0
* local drivers on the headered rail vsw
XDP1 vsw vssa vdda pon1 gpw1 gpd1 scitap_tap_drvp
XDN1 vsw vssa vdda non1 gnw1 gnd1 scitap_tap_drvn
XDP2 vsw vssa vdda pon2 gpw2 gpd2 scitap_tap_drvp
XDN2 vsw vssa vdda non2 gnw2 gnd2 scitap_tap_drvn
XDP4 vsw vssa vdda pon4 gpw4 gpd4 scitap_tap_drvp
XDN4 vsw vssa vdda non4 gnw4 gnd4 scitap_tap_drvn
.ends scitap_tap
