* blk_rgc: transient block bench of scitap_rgc
*
* The net current into the wire comes from a bench current source (ideal, as
* the cells are current sources) stepping with 1 ns edges, each state held one
* chip (100 ns) before the step, as in the chip timing:
*   -40 -> +1 at 100 ns, +41 -> -1 at 350 ns (40 units opposite to 1 unit of
*   overdrive, both signs), -209 -> +1 at 600 ns, +105 -> -1 at 850 ns.
* settle_<case>_ns: from the start of the edge to the last time the x current
* minus the y current is more than 0.25 unit from its final value (its mean
* over 140 to 150 ns after the edge); settle_ns is the worst of the four.
* DC operating points: vw_v = wire voltage at 0 net; wire_dev_min_v and
* wire_dev_max_v = wire at -232 and at +105 units, minus vw_v;
* x_minus_y_units = x current minus y current at 0 net (systematic offset).
* Loads: array stand-in on the wire, latch stand-in on x and y (through
* zero-volt ammeters).
.param ndc=0
* ---- blocks: stand-ins for scitap_bias, scitap_array and scitap_latch ----
* (swap for .include $ROOT/spice/scitap_bias.sp, scitap_array.sp and
* scitap_latch.sp when those land; the instance lines keep their ports)
.include $ROOT/build/work/wb/standins.sp
* ---- end of stand-ins ----
.include $ROOT/spice/scitap_rgc.sp

* supplies; iref (5 uA) from vdda; logic inputs through 1 kOhm at vdd_logic
Vdda vdda 0 {vdd}
Vlog vlog 0 {vdd_logic}
Iref vdda iref 5u
Vlo lo_s 0 0
Rlo lo_s lo 1k
Rpd lo pd 1k
Rclk lo clk 1k
Rboost lo boost 1k
* trims at mid code (offset binary 16 = 10000)
Rt4 vlog tp4 1k
Rt4n vlog tn4 1k
Xbias vdda 0 iref pd boost lo lo lo lo tp4 lo lo lo lo tn4 vbp vcp vbn vcn vbb scitap_bias
* array: every cell on its dump (all steering inputs low)
Xarr vdda 0 pd wire dump_p dump_n vbp vcp vbn vcn
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo scitap_array
Xlat vdda 0 pd clk xl yl dec scitap_latch
Xdut vdda 0 pd wire x y vbp vcp vbn vcn vbb scitap_rgc
* ammeters into the latch inputs
Vax x xl 0
Vay y yl 0
* net current into the wire, in units of 0.5 uA
Inet 0 wire pwl(0 -20u 100n -20u 101n 0.5u 250n 0.5u 251n 20.5u 350n 20.5u 351n -0.5u
+ 500n -0.5u 501n -104.5u 600n -104.5u 601n 0.5u 750n 0.5u 751n 52.5u 850n 52.5u 851n -0.5u 1100n -0.5u)
* DC offset of the net for the operating points (0 in the transient)
Idc 0 wire dc {ndc*0.5u}

.control
set num_threads=1
* operating points: the transient source sits at -40 units at t = 0
alterparam ndc = 40
reset
op
let tmp = v(wire)
set s_vw = "$&tmp"
let tmp = (vax#branch - vay#branch)/0.5u
set s_xy = "$&tmp"
alterparam ndc = -192
reset
op
let tmp = v(wire)
set s_wmin = "$&tmp"
alterparam ndc = 145
reset
op
let tmp = v(wire)
set s_wmax = "$&tmp"
alterparam ndc = 0
reset
save vax#branch vay#branch wire
tran 0.05n 1000n 0 0.1n
let d = (vax#branch - vay#branch)/0.5u
let iv = vector(length(time))
let tsteps = vector(4)
let tsteps[0] = 100n
let tsteps[1] = 350n
let tsteps[2] = 600n
let tsteps[3] = 850n
let st = vector(4)
let fins = vector(4)
let k = 0
while k < 4
  let t0 = tsteps[k]
  let ta = t0 + 140n
  let tb = t0 + 150n
  let fwin = (time ge ta) * (time le tb)
  let fin_step = mean(d * fwin)/mean(fwin)
  let fins[k] = fin_step
  let inwin = (time ge t0) * (time le tb)
  let far = abs(d - fin_step) gt 0.25
  let idx = vecmax(far * inwin * iv)
  if idx > 0
    let st[k] = (time[idx] - t0)/1n
  else
    let st[k] = 0
  end
  let k = k + 1
end
let settle_m40_ns = st[0]
let settle_p41_ns = st[1]
let settle_m209_ns = st[2]
let settle_p105_ns = st[3]
let settle_ns = vecmax(st)
let final_m40_units = fins[0]
let final_p41_units = fins[1]
let final_m209_units = fins[2]
let final_p105_units = fins[3]
print settle_m40_ns settle_p41_ns settle_m209_ns settle_p105_ns settle_ns
print final_m40_units final_p41_units final_m209_units final_p105_units
let vw_v = $s_vw
let x_minus_y_units = $s_xy
let wire_dev_min_v = $s_wmin - vw_v
let wire_dev_max_v = $s_wmax - vw_v
print vw_v x_minus_y_units wire_dev_min_v wire_dev_max_v
wrdata blk_wave.txt d wire
.endc
.end
