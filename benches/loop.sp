* loop: phase margin of the scitap_rgc loop (DR4)
*
* Method: the loop is broken at the booster's input with a large L and C.
* The booster device xdut.XMb1 is turned off (delvto -5 V, after each reset)
* and a bench copy XMb1b of it, same kit device and size, drives xdut.g1 with
* its gate on node brk; brk takes the wire's DC level through Lbrk = 1 kH and
* the AC test signal through Cbrk = 1 F. T = -v(wire)/v(brk) is the return
* ratio of every loop through the booster: the common gate, and in clamp the
* push through s. Loads: the array (every cell dumped) on the wire, the latch on x and y.
* Net current: a bench DC current into the wire, -16, -10, 0, +10, +16 units
* (pm_deg, the worst), and the clamped states -24, -64, -232, +105 units
* (pm_clamped_deg, the worst). A loop that never crosses unity gives 0.
* PM is taken at every falling unity crossing; the smallest counts.
.param net=0
.include $ROOT/spice/scitap_bias.sp
.include $ROOT/spice/scitap_array.sp
.include $ROOT/spice/scitap_tap.sp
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
Xlat vdda 0 pd clk x y dec scitap_latch
Xdut vdda 0 pd wire x y vbp vcp vbn vcn vbb scitap_rgc
Inet 0 wire dc {net*0.5u}

* loop break (ideal L and C: bench elements)
XMb1b xdut.g1 brk vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Lbrk wire brk 1k
Cbrk brk inj 1
Vinj inj 0 dc 0 ac 1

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
let k = 0
while k < 9
  let nv = nets[k]
  alterparam net = $&nv
  reset
  alter @m.xdut.xmb1.msky130_fd_pr__pfet_01v8_lvt[delvto] = -5
  ac dec 40 1k 20g
  let tl = -v(wire)/v(brk)
  let mg = db(tl)
  let ph = 180/pi*cph(tl)
  let fr = real(frequency)
  let np = length(mg)
  let pmin = 1000
  let fc = 0
  let i = 0
  while i < np - 1
    if mg[i] >= 0
      if mg[i+1] < 0
        let f = mg[i]/(mg[i]-mg[i+1])
        let pc = 180 + ph[i] + f*(ph[i+1]-ph[i])
        if pc < pmin
          let pmin = pc
          let fc = fr[i]*(fr[i+1]/fr[i])^f
        end
      end
    end
    let i = i + 1
  end
  if pmin > 999
    let pmin = 0
  end
  let pms[k] = pmin
  let ugfs[k] = fc/1e6
  let dcg = mg[0]
  let fcm = fc/1e6
  echo net $&nv dc_gain_db $&dcg pm $&pmin ugf_mhz $&fcm
  let k = k + 1
end
let pm_at_m16 = pms[0]
let pm_at_m10 = pms[1]
let pm_at_0 = pms[2]
let pm_at_p10 = pms[3]
let pm_at_p16 = pms[4]
let pm_at_m24 = pms[5]
let pm_at_m64 = pms[6]
let pm_at_m232 = pms[7]
let pm_at_p105 = pms[8]
let pm_deg = vecmin(pms[0,4])
let pm_clamped_deg = vecmin(pms[5,8])
let ugf_mhz = ugfs[2]
print pm_at_m16 pm_at_m10 pm_at_0 pm_at_p10 pm_at_p16
print pm_at_m24 pm_at_m64 pm_at_m232 pm_at_p105
print pm_deg pm_clamped_deg ugf_mhz
.endc
.end
