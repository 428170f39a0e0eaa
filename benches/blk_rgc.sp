* blk_rgc: the regulated cascode with its real loads, from pd falling, then net steps
.param ndc=0 pdh=0 thrh=0
.include $ROOT/spice/scitap_bias.sp
.include $ROOT/spice/scitap_tap.sp
.include $ROOT/spice/scitap_array.sp
.include $ROOT/spice/scitap_dac.sp
.include $ROOT/spice/scitap_latch.sp
.include $ROOT/spice/scitap_rgc.sp

* supplies
Vdda vdda 0 {vdd}
Vlog vlog 0 {vdd_logic}

* iref: compliance-limited mirror from vdda
Erefsup vrefsup 0 vdda 0 1
XPref1 gref gref vrefsup vrefsup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iref0 gref 0 5u
XPref2 iref gref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* logic inputs through 1 kOhm, 1 ns edges
Vlo lo_s 0 0
Rlo lo_s lo 1k
Vclk clk_s 0 PULSE(0 {vdd_logic} 0 1n 1n 49n 100n)
Rclk clk_s clk 1k
Vpd pd_s 0 PWL(0 {pdh} 500n {pdh} 501n 0 4520n 0 4521n {vdd_logic} 5500n {vdd_logic} 5501n 0)
Rpd pd_s pd 1k
Vboost boost_s 0 PWL(0 0 500n 0 501n {vdd_logic} 700n {vdd_logic} 701n 0 5500n 0 5501n {vdd_logic} 5700n {vdd_logic} 5701n 0)
Rboost boost_s boost 1k
* trims at mid code (offset binary 16)
Rt4 vlog tp4 1k
Rt4n vlog tn4 1k

* the blocks as joined in scitap_core
Xbias vdda 0 iref pd boost lo lo lo lo tp4 lo lo lo lo tn4 vbp vcp vbn vcn vbb scitap_bias
Xarr vdda 0 pd wire dump_p dump_n vbp vcp vbn vcn
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo scitap_array
* threshold 64 (thr6) through the second wake: the idle net of -64 units
Vthr6 thr6_s 0 PWL(0 {thrh} 4600n {thrh} 4601n {vdd_logic} 9600n {vdd_logic} 9601n 0)
Rthr6 thr6_s thr6 1k
Xdac vdda 0 pd wire dump_n vbn vcn lo lo lo lo lo lo thr6 scitap_dac
Xdut vdda 0 pd wire x y vbp vcp vbn vcn vbb scitap_rgc
Xlat vdda 0 pd clk xl yl dec scitap_latch
Cdec dec 0 106f                      $ the core's dec route to its pin (101 fF extracted) and a logic input
* the assembled core's wiring between blocks (its extraction less the
* blocks' own, scitap.wirecap)
Cw wire 0 14.1f
Cx x 0 3.8f
Cy y 0 3.8f
Cdn dump_n 0 9.2f
* ammeters into the latch
Vax x xl 0
Vay y yl 0

* net current into the wire, in units of 0.5 uA: the steps
Inet 0 wire pwl(0 0 9600n 0 9601n -20u
+ 9700n -20u 9701n 0.5u 9850n 0.5u 9851n 20.5u 9950n 20.5u 9951n -0.5u
+ 10100n -0.5u 10101n -104.5u 10200n -104.5u 10201n 0.5u 10350n 0.5u 10351n 52.5u 10450n 52.5u 10451n -0.5u 10700n -0.5u)
* DC offset of the net for the operating points (0 in the transient)
Idc 0 wire dc {ndc*0.5u}

.control
set num_threads=1
* operating points, running (pdh = 0: pd low from the start)
op
let tmp = v(wire)
set s_w0 = "$&tmp"
let tmp = (vax#branch - vay#branch)/0.5u
set s_d0 = "$&tmp"
let tmp = v(vlog)
set s_vl = "$&tmp"
let tmp = v(vbp)
set s_vbp = "$&tmp"
let tmp = v(vcp)
set s_vcp = "$&tmp"
let tmp = v(vbn)
set s_vbn = "$&tmp"
let tmp = v(vcn)
set s_vcn = "$&tmp"
let tmp = v(vbb)
set s_vbb = "$&tmp"
alterparam thrh = $s_vl
reset
op
let tmp = v(wire)
set s_w1 = "$&tmp"
let tmp = (vax#branch - vay#branch)/0.5u
set s_d1 = "$&tmp"
alterparam thrh = 0
alterparam ndc = -232
reset
op
let tmp = v(wire)
set s_w2 = "$&tmp"
alterparam ndc = 105
reset
op
let tmp = v(wire)
set s_w3 = "$&tmp"
alterparam ndc = 0
alterparam pdh = $s_vl
reset
save vax#branch vay#branch wire vbp vcp vbn vcn vbb
tran 0.1n 10700n 0 0.5n
let iv = vector(length(time))
* x - y in units; the mean of neighbouring points removes the trapezoidal
* rule's alternation in the ammeters' currents
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let dr = (vax#branch - vay#branch)/0.5u
let d = 0.5*(dr[1,$&nm1] + dr[0,$&nm2])
let ts = time[1,$&nm1]
let ivs = vector(nm1)

* ---- wake from pd: pd falls at 0.5 us (net 0) and 5.5 us (threshold 64) ----
* against the running operating point: the wire within 10 mV, the bias
* lines within 2 mV, x - y within 0.25 unit at each decision (49 ns after
* clk rises) from then on; each the time from pd falling, in ns
let twake = vector(2)
let twake[0] = 500n
let twake[1] = 5500n
let vwo = vector(2)
let vwo[0] = $s_w0
let vwo[1] = $s_w1
let dop = vector(2)
let dop[0] = $s_d0
let dop[1] = $s_d1
let ww = vector(2)
let wd = vector(2)
let wb = vector(2)
let wv = vector(2)
let wp = vector(2)
let k = 0
while k < 2
  let t0 = twake[k]
  let tb = t0 + 4000n
  let inwin = (time ge t0) * (time le tb)
  let far = abs(wire - vwo[k]) gt 10m
  let li = vecmax(far * inwin * iv)
  let ww[k] = (time[li] - t0)/1n
  let far = abs(vbp - $s_vbp) gt 2m
  let far = far + (abs(vcp - $s_vcp) gt 2m) + (abs(vbn - $s_vbn) gt 2m)
  let far = far + (abs(vcn - $s_vcn) gt 2m) + (abs(vbb - $s_vbb) gt 2m)
  let lb = vecmax((far gt 0) * inwin * iv)
  let wb[k] = (time[lb] - t0)/1n
* the stage's own pull-in: from vbb at 90 % to the wire first within 20 mV
  let up = (time ge t0) * (vbb gt 0.9*$s_vbb)
  let tv = vecmin(time + 1 - up)
  let wv[k] = (tv - t0)/1n
  let near = (time ge tv) * (abs(wire - vwo[k]) lt 20m)
  let wp[k] = (vecmin(time + 1 - near) - tv)/1n
* decisions: the last chip whose x - y is off, then the next one
  let tlast = t0
  let j = 0
  while j < 40
    let td = t0 + j*100n + 49n
    let li = vecmax((ts le td) * ivs)
    if abs(d[li] - dop[k]) > 0.25
      let tlast = td + 100n
    end
    let j = j + 1
  end
  let wd[k] = (tlast - t0)/1n
  let k = k + 1
end
let wake_wire_zero_ns = ww[0]
let wake_wire_idle_ns = ww[1]
let wake_wire_ns = vecmax(ww)
let wake_bias_ns = vecmax(wb)
let wake_dec_ns = vecmax(wd)
let wake_vbb_ns = vecmax(wv)
let wake_pull_ns = vecmax(wp)
print wake_wire_zero_ns wake_wire_idle_ns wake_wire_ns wake_bias_ns wake_dec_ns
print wake_vbb_ns wake_pull_ns

* ---- net steps at clk's rising edge, each state held a chip or more ----
* settle: the last time before the decision (49 ns) that x - y is more
* than 0.25 unit from its value 140 to 150 ns after the step
let tsteps = vector(4)
let tsteps[0] = 9700n
let tsteps[1] = 9950n
let tsteps[2] = 10200n
let tsteps[3] = 10450n
let st = vector(4)
let fins = vector(4)
let k = 0
while k < 4
  let t0 = tsteps[k]
  let ta = t0 + 140n
  let tb = t0 + 150n
  let fwin = (ts ge ta) * (ts le tb)
  let fin_step = mean(d * fwin)/mean(fwin)
  let fins[k] = fin_step
  let inwin = (ts ge t0) * (ts le t0 + 49n)
  let far = abs(d - fin_step) gt 0.25
  let idx = vecmax(far * inwin * ivs)
  let st[k] = (ts[idx] - t0)/1n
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
let vw_v = $s_w0
let x_minus_y_units = $s_d0
let wire_dev_min_v = $s_w2 - vw_v
let wire_dev_max_v = $s_w3 - vw_v
print vw_v x_minus_y_units wire_dev_min_v wire_dev_max_v
wrdata blk_wave.txt dr wire vbb vbp
.endc
.end
