* offset: input-referred offset of the comparator, by bisection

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
* wire load: the dumped array, lightened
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
* bisection, one transient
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
