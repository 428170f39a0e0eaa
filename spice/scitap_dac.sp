* scitap_dac: 7-bit threshold DAC, binary N sinks of 1..64 N units on vbn/vcn
* (the tap's N unit and cascode, so the threshold follows the N trim).
* thr bit i = 1 sinks 2^i units from the wire; 0 steers them to dump_n.
* Bit i is one instance of 2^i units with m = mult = 2^i: the kit's
* mismatch term divides by sqrt(l*w*mult), so a bit's spread is that of
* its units together (drawn as unit fingers).
* Switches: nfet_01v8_lvt L=0.15, W 0.5 um a unit up to 8 um (bit 4 up),
* as in the taps; drivers as in the taps, behind a pd header.

* Skewed inverters on the driver rail. Each PMOS is hvt: the first
* inverter of a pair reads a {vdd_logic}-level input on the vdda-side rail
* without crowbar current (DR7). Each NMOS has L>=0.35 for off-leakage (DR5).
* _invf: strong pull-down, weak pull-up: falls fast, rises slowly, and
*        switches at a low input (about 0.5 V).
.subckt scitap_dac_invf vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up: a slow rise
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-down: a fast fall
.ends scitap_dac_invf

* _invr: strong pull-up, weak pull-down: rises fast, falls slowly, and
*        switches at a high input.
.subckt scitap_dac_invr vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-up: a fast rise
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-down: a slow fall
.ends scitap_dac_invr

* P pair driver: in=1 steers the cell to the wire. gw drives the wire
* switch, gd the dump switch (PMOS, on when low). gw = NOT in, gd = NOT gw,
* both _invf: a switch turns on fast (its gate falls fast) and off slowly
* (its gate rises slowly), and gd falls as soon as gw starts to rise; so
* both switches are briefly on and never both off (make before break).
.subckt scitap_dac_drvp vsw vssa vdda in gw gd
X1 vsw vssa vdda in gw scitap_dac_invf
X2 vsw vssa vdda gw gd scitap_dac_invf
.ends scitap_dac_drvp

* N pair driver: in=1 steers the cell to the wire. gd drives the dump
* switch, gw the wire switch (NMOS, on when high). gd = NOT in, gw = NOT gd,
* both _invr: a switch turns on fast (its gate rises fast) and off slowly,
* and gw rises as soon as gd starts to fall (make before break).
.subckt scitap_dac_drvn vsw vssa vdda in gw gd
X1 vsw vssa vdda in gd scitap_dac_invr
X2 vsw vssa vdda gd gw scitap_dac_invr
.ends scitap_dac_drvn

* Inverter for pd (static): hvt PMOS (DR7), L=0.35 NMOS (DR5).
.subckt scitap_dac_inv vp vn vb in out
XMP out in vp vb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum hvt: a gate load of a few fF
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L>=0.35 for off-leakage (DR5)
.ends scitap_dac_inv

.subckt scitap_dac vdda vssa pd wire dump_n vbn vcn thr0 thr1 thr2 thr3 thr4 thr5 thr6
* pd read by two inverters on vdda (always powered); the second drives the
* hvt header of the local driver rail vsw, off in pd (DR5).
X_pdi1 vdda vssa vdda pd pdb_l scitap_dac_inv
X_pdi2 vdda vssa vdda pdb_l pdt_l scitap_dac_inv
XM_head vsw pdt_l vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ hvt header: drops under 20 mV at the drivers peak current, leaks under 1 nA at ff 85 C

* bit 0: 1 units
XMNU0 ns0 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ N units (as the tap's)
XMNC0 nc0 vcn ns0 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ N cascodes (as the tap's)
XMSW0 wire gw0 nc0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 units: W=0.5
XMSD0 dump_n gd0 nc0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 units: W=0.5
XD0 vsw vssa vdda thr0 gw0 gd0 scitap_dac_drvn
* bit 1: 2 units
XMNU1 ns1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ N units (as the tap's)
XMNC1 nc1 vcn ns1 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ N cascodes (as the tap's)
XMSW1 wire gw1 nc1 vssa sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 units: W=1.0
XMSD1 dump_n gd1 nc1 vssa sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 units: W=1.0
XD1 vsw vssa vdda thr1 gw1 gd1 scitap_dac_drvn
* bit 2: 4 units
XMNU2 ns2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ N units (as the tap's)
XMNC2 nc2 vcn ns2 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ N cascodes (as the tap's)
XMSW2 wire gw2 nc2 vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units: W=2.0
XMSD2 dump_n gd2 nc2 vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units: W=2.0
XD2 vsw vssa vdda thr2 gw2 gd2 scitap_dac_drvn
* bit 3: 8 units
XMNU3 ns3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8  $ N units (as the tap's)
XMNC3 nc3 vcn ns3 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8  $ N cascodes (as the tap's)
XMSW3 wire gw3 nc3 vssa sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units: W=4.0
XMSD3 dump_n gd3 nc3 vssa sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units: W=4.0
XD3 vsw vssa vdda thr3 gw3 gd3 scitap_dac_drvn
* bit 4: 16 units
XMNU4 ns4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16  $ N units (as the tap's)
XMNC4 nc4 vcn ns4 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16  $ N cascodes (as the tap's)
XMSW4 wire gw4 nc4 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 units: W=8.0
XMSD4 dump_n gd4 nc4 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 units: W=8.0
XD4 vsw vssa vdda thr4 gw4 gd4 scitap_dac_drvn
* bit 5: 32 units
XMNU5 ns5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32  $ N units (as the tap's)
XMNC5 nc5 vcn ns5 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32  $ N cascodes (as the tap's)
XMSW5 wire gw5 nc5 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 32 units: W=8.0
XMSD5 dump_n gd5 nc5 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 32 units: W=8.0
XD5 vsw vssa vdda thr5 gw5 gd5 scitap_dac_drvn
* bit 6: 64 units
XMNU6 ns6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64  $ N units (as the tap's)
XMNC6 nc6 vcn ns6 vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64  $ N cascodes (as the tap's)
XMSW6 wire gw6 nc6 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 64 units: W=8.0
XMSD6 dump_n gd6 nc6 vssa sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 64 units: W=8.0
XD6 vsw vssa vdda thr6 gw6 gd6 scitap_dac_drvn
* dummies at the ends of the unit rows
XMND vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ the two row-end dummies, tied off
.ends scitap_dac
