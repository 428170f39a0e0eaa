* offset: input-referred offset of the comparator, by bisection (DR3, DR9)
*
* Input stage (scitap_rgc), latch (scitap_latch) and bias (scitap_bias); the
* wire's load is the array with every cell dumped, lightened (see below). A DC current
* iin_u units (1 unit = 0.5 uA) flows into the wire; trims at mid code (16).
* Bisection: 7 trials of 3 clocks (100 ns, high first) in one transient;
* dec is read 40 ns after each trial's last falling edge (dec = 1: the input
* exceeds the offset), the transient stops at the trial's end, the input
* current is set for the next trial (alter) and the transient resumes, so
* the input steps at a rising edge, as it would between chips. Start range -8 to +8 units; after 7
* trials the offset is the midpoint of the last range (1/8 unit steps).
* alter changes the source without reading the circuit again, so the sample's
* mismatch is kept by construction; alterparam and reset would read the kit's
* models again and solve an operating point for every trial (minutes a
* sample at this size).  On tt sample 1 both ways gave 0.5625 units.
* Prints offset_units (signed: the input current at which dec turns to 1);
* 99 when the start range does not bracket the offset.

.include $ROOT/spice/scitap_latch.sp
.include $ROOT/spice/scitap_rgc.sp
.include $ROOT/spice/scitap_bias.sp
.include $ROOT/spice/scitap_tap.sp

Vdda vdda 0 {vdd}
Iref vdda iref 5u                    $ bench reference current, fed from vdda

* logic levels through 1 kOhm
Vhi hi_s 0 {vdd_logic}
Rhi hi_s hi 1k
Vlo lo_s 0 0
Rlo lo_s lo 1k
Vclk clks 0 PULSE(0 {vdd_logic} 0 1n 1n 49n 100n)
Rclk clks clk 1k

* the DC input current into the wire, in units of 0.5 uA
Iin 0 wire 0

* pd = lo, boost = lo, trims at mid code 16 (bit 4 high)
Xbias vdda 0 iref lo lo lo lo lo lo hi lo lo lo lo hi vbp vcp vbn vcn vbb scitap_bias
Xrgc vdda 0 lo wire x y vbp vcp vbn vcn vbb scitap_rgc
* wire load: the array with every cell dumped, lightened: one tap, the other
* fourteen taps' wire switches (off: P gates at vdda, N gates at vssa, their
* cell sides on the dumps) and dumped currents, the array's dump diodes, and
* its extracted wiring on the wire (make wirecap)
Xtap vdda 0 lo wire dump_p dump_n vbp vcp vbn vcn lo lo lo lo lo lo scitap_tap
XMWP1 wire vdda dump_p vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14
XMWP2 wire vdda dump_p vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
XMWP4 wire vdda dump_p vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
XMWN1 wire 0 dump_n 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14
XMWN2 wire 0 dump_n 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
XMWN4 wire 0 dump_n 0 sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
Idp vdda dump_p 49u
Idn dump_n 0 49u
XMDP dump_p dump_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN dump_n dump_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cwire wire 0 101.2f
Xlat vdda 0 lo clk x y dec scitap_latch
Cdec dec 0 20f                       $ logic input and bridge

.control
set num_threads=1
save v(dec) v(vdda)
* one transient, stopped at the end of each trial (stop when, resume); the
* bisection's state lives in string variables
set lov = -8
set hiv = 8
set midv = "0"
alter iin dc = 0
stop when time > 300n
tran 0.1n 2100n 0 0.5n
let t = 1
while t <= 7
  let tr = t * 300e-9 - 10e-9
  let dv = -1
  meas tran dv FIND v(dec) AT=$&tr
  let vh = v(vdda)[0]/2
  if dv > vh
    set hiv = "$midv"
  else
    set lov = "$midv"
  end
  echo "trial iin_u $midv dec $&dv"
  if t < 7
    let lo = $lov
    let hi = $hiv
    let mid = (lo + hi)/2
    set midv = "$&mid"
    let iin_a = mid * 0.5e-6
    alter iin dc = $&iin_a
    delete all
    let tn = (t + 1) * 300e-9
    stop when time > $&tn
    resume
  end
  let t = t + 1
end
let lo = $lov
let hi = $hiv
let offset_units = (lo + hi)/2
if lo < -7.99
  let offset_units = 99
end
if hi > 7.99
  let offset_units = 99
end
echo "offset_units = $&offset_units"
.endc
.end
