Scitap bias start-up: nr and the four bias lines after pd falls
.include $ROOT/spice/scitap_bias.sp
.include $ROOT/spice/scitap_tap.sp
.include $ROOT/spice/scitap_array.sp
.include $ROOT/spice/scitap_dac.sp
.include $ROOT/spice/scitap_rgc.sp
.include $ROOT/spice/scitap_latch.sp
.include $ROOT/spice/scitap_core.sp

Vdda vdda 0 {vdd}

* reference current: pfet mirror from vdda, as core_tb.inc
Erefsup vrefsup 0 vdda 0 1
XPref1 gref gref vrefsup vrefsup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iref0 gref 0 5u
XPref2 iref gref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* logic levels through 1 kOhm: trims at 16, every cell dumped
Vzero lzero 0 0
Rzero lzero lz 1k
Vone lone 0 {vdd_logic}
Rtp0 lzero trim_ap0 1k
Rtp1 lzero trim_ap1 1k
Rtp2 lzero trim_ap2 1k
Rtp3 lzero trim_ap3 1k
Rtp4 lone trim_ap4 1k
Rtn0 lzero trim_an0 1k
Rtn1 lzero trim_an1 1k
Rtn2 lzero trim_an2 1k
Rtn3 lzero trim_an3 1k
Rtn4 lone trim_an4 1k
* clock; pd falls at 0.2 us, boost high for 2 chips
Vclk clk_s 0 PULSE(0 {vdd_logic} 0 1n 1n 49n 100n)
Rclk clk_s clk_a 1k
Vpd pd_s 0 PWL(0 {vdd_logic} 200n {vdd_logic} 201n 0)
Rpd pd_s pd_a 1k
Vboost boost_s 0 PWL(0 0 200n 0 201n {vdd_logic} 400n {vdd_logic} 401n 0)
Rboost boost_s boost_a 1k

Xcore
+ vdda 0 iref pd_a clk_a boost_a trim_ap0 trim_ap1 trim_ap2 trim_ap3 trim_ap4 trim_an0
+ trim_an1 trim_an2 trim_an3 trim_an4 lz lz lz lz lz lz lz lz
+ lz lz lz lz lz lz lz lz lz lz lz lz
+ lz lz lz lz lz lz lz lz lz lz lz lz
+ lz lz lz lz lz lz lz lz lz lz lz lz
+ lz lz lz lz lz lz lz lz lz lz lz lz
+ lz lz lz lz lz lz lz lz lz lz lz lz
+ lz lz lz lz lz lz lz lz lz lz lz lz
+ lz lz lz lz lz lz lz lz lz lz lz lz
+ lz lz lz lz lz dec
+ scitap_core

.control
set num_threads=1
save v(xcore.xbias.nr) v(xcore.vbp) v(xcore.vcp) v(xcore.vbn) v(xcore.vcn) i(Vdda)
tran 0.1n 3.2u 0 1n
let vnr = v(xcore.xbias.nr)
let vbp = v(xcore.vbp)
let vcp = v(xcore.vcp)
let vbn = v(xcore.vbn)
let vcn = v(xcore.vcn)
meas tran nr_fin avg vnr from=3.0u to=3.2u
meas tran vbp_fin avg vbp from=3.0u to=3.2u
meas tran vcp_fin avg vcp from=3.0u to=3.2u
meas tran vbn_fin avg vbn from=3.0u to=3.2u
meas tran vcn_fin avg vcn from=3.0u to=3.2u
* settled: the last exit from 1 % of the final value
let enr = abs(vnr - nr_fin) - 0.01 * abs(nr_fin)
let ebp = abs(vbp - vbp_fin) - 0.01 * abs(vbp_fin)
let ecp = abs(vcp - vcp_fin) - 0.01 * abs(vcp_fin)
let ebn = abs(vbn - vbn_fin) - 0.01 * abs(vbn_fin)
let ecn = abs(vcn - vcn_fin) - 0.01 * abs(vcn_fin)
meas tran t_nr when enr=0 fall=last
meas tran t_vbp when ebp=0 fall=last
meas tran t_vcp when ecp=0 fall=last
meas tran t_vbn when ebn=0 fall=last
meas tran t_vcn when ecn=0 fall=last
meas tran iboost avg i(Vdda) from=220n to=400n
meas tran irun avg i(Vdda) from=2.2u to=3.2u
let nr_settle_ns = (t_nr - 200n) * 1e9
let vbp_settle_ns = (t_vbp - 200n) * 1e9
let vcp_settle_ns = (t_vcp - 200n) * 1e9
let vbn_settle_ns = (t_vbn - 200n) * 1e9
let vcn_settle_ns = (t_vcn - 200n) * 1e9
let settle_ns = max(max(max(nr_settle_ns, vbp_settle_ns), max(vcp_settle_ns, vbn_settle_ns)), vcn_settle_ns)
let idd_boost_ua = -iboost * 1e6
let idd_run_ua = -irun * 1e6
print nr_fin vbp_fin vcp_fin vbn_fin vcn_fin
print nr_settle_ns vbp_settle_ns vcp_settle_ns vbn_settle_ns vcn_settle_ns settle_ns
print idd_boost_ua idd_run_ua
set wr_singlescale
set wr_vecnames
wrdata wave.txt vnr vbp vcp vbn vcn
.endc
.end
