* loop: return ratio of the regulated-cascode loop, nine net states
.param net=0
.include $ROOT/spice/scitap_bias.sp
.include $ROOT/spice/scitap_array.sp
.include $ROOT/spice/scitap_tap.sp
.include $ROOT/spice/scitap_dac.sp
.include $ROOT/spice/scitap_latch.sp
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
Xdac vdda 0 pd wire dump_n vbn vcn lo lo lo lo lo lo lo scitap_dac
Xlat vdda 0 pd clk x y dec scitap_latch
* the assembled core's wiring between blocks (its extraction less the
* blocks' own, scitap.wirecap)
Cw wire 0 14.1f
Cx x 0 3.8f
Cy y 0 3.8f
Cdn dump_n 0 9.2f
* scitap_rgc_loop: scitap_rgc with the booster's gate on its inner node brk
* (scitap.loop finds the booster by its terminals: gate on wire, drain on g1)
Xdut vdda 0 pd wire x y vbp vcp vbn vcn vbb scitap_rgc_loop
Inet 0 wire dc {net*0.5u}

* loop break at the booster's gate, by double injection (Middlebrook; Tian et al.):
* Vpr in series from the wire to the gate, Ipr into the gate side; 0 V and
* 0 A at DC, so the operating point is the closed loop's
Vpr xdut.brk wire dc 0 ac 0
Ipr 0 xdut.brk dc 0 ac 0

.control
set num_threads=1
let nets = vector(9)
let nets[0] = -16
let nets[1] = -10
let nets[2] = 0
let nets[3] = 10
let nets[4] = 16
let nets[5] = -24
let nets[6] = -64
let nets[7] = -232
let nets[8] = 105
let pms = vector(9)
let ugfs = vector(9)
let crosses = vector(9)
let peaks = vector(9)
let k = 0
while k < 9
  let nv = nets[k]
  alterparam net = $&nv
  reset
* voltage injection: tv = -v(wire)/v(brk); current injection: ti = i(vpr)/i(gate side)
  alter vpr ac = 1
  alter ipr ac = 0
  ac dec 40 1k 20g
  let tv = -v(wire)/v(xdut.brk)
  set pv = $curplot
  alter vpr ac = 0
  alter ipr ac = 1
  ac dec 40 1k 20g
  let ti = i(vpr)/(1 - i(vpr))
  let tvv = {$pv}.tv
* return ratio: 1/(1 + tl) = 1/(1 + tv) + 1/(1 + ti)
  let tl = (tvv*ti - 1)/(tvv + ti + 2)
  let mg = db(tl)
  let ph = 180/pi*cph(tl)
  let fr = real(frequency)
  let np = length(mg)
* falling unity crossings: the smallest phase margin, the last frequency
  let pmin = 1000
  let fc = 0
  let flast = 0
  let nc = 0
  let i = 0
  while i < np - 1
    if mg[i] >= 0
      if mg[i+1] < 0
        let f = mg[i]/(mg[i]-mg[i+1])
        let pc = 180 + ph[i] + f*(ph[i+1]-ph[i])
        let fx = fr[i]*(fr[i+1]/fr[i])^f
        let nc = nc + 1
        let flast = fx
        if pc < pmin
          let pmin = pc
          let fc = fx
        end
      end
    end
    let i = i + 1
  end
* peak gain where the loop must stay under unity
  let pk = -1000
  let i = 0
  while i < np
    if fr[i] >= 10*flast
      if mg[i] > pk
        let pk = mg[i]
      end
    end
    let i = i + 1
  end
  if pk < -999
    let pk = mg[np-1]
  end
  let peaks[k] = pk
  let crosses[k] = nc
  let pms[k] = pmin
  let ugfs[k] = fc/1e6
  let dcg = mg[0]
  let fcm = fc/1e6
  if nc > 0
    echo net $&nv dc_gain_db $&dcg pm $&pmin ugf_mhz $&fcm peak_above_db $&pk
  else
    echo net $&nv dc_gain_db $&dcg no unity crossing, peak_db $&pk
  end
  let k = k + 1
end
* each set: the worst phase margin over its states that cross
let pm_deg = 1000
let pm_clamped_deg = 1000
let k = 0
while k < 9
  if crosses[k] > 0
    if k < 5
      let pm_deg = min(pm_deg, pms[k])
    else
      let pm_clamped_deg = min(pm_clamped_deg, pms[k])
    end
  end
  let k = k + 1
end
if pm_deg > 999
  echo no state of the linear range crosses unity
  let pm_deg = -999
end
if pm_clamped_deg > 999
  echo no clamped state crosses unity
  let pm_clamped_deg = -999
end
let peak_gain_db = vecmax(peaks)
let crossing_clamped_states = crosses[5] gt 0
let crossing_clamped_states = crossing_clamped_states + (crosses[6] gt 0) + (crosses[7] gt 0) + (crosses[8] gt 0)
let ugf_mhz = ugfs[2]
print pm_deg pm_clamped_deg peak_gain_db crossing_clamped_states ugf_mhz
.endc
.end
