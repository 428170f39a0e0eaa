* offset: input-referred offset of the comparator, by bisection (DR3, DR9)
*
* Input stage (scitap_rgc), latch (scitap_latch), bias (scitap_bias) and the
* array with every cell dumped (scitap_array) as the wire's load. A DC current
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
.include $ROOT/spice/scitap_array.sp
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

* the dumps return through the array's own diode devices

* pd = lo, boost = lo, trims at mid code 16 (bit 4 high)
Xbias vdda 0 iref lo lo lo lo lo lo hi lo lo lo lo hi vbp vcp vbn vcn vbb scitap_bias
Xrgc vdda 0 lo wire x y vbp vcp vbn vcn vbb scitap_rgc
* every cell dumped: pon0..pon44 and non0..non44 low
Xarr vdda 0 lo wire dump_p dump_n vbp vcp vbn vcn
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ scitap_array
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
