Scitap flag test: a full-scale echo among idle chips, threshold 64 units
* Whole core and logic: 2 chips of reset, 25 idle chips, the echo (magnitude
* 7, sign = its code chip, so every tap product is +7 when aligned), 35 idle
* chips; threshold 64.  flag_errors = chips whose flag differs from one flag,
* high during the chip after the one that holds the aligned window (tests
* cases: flag).  Trims at mid code: the threshold is 41 units from every
* ideal sum, so the test needs no trim.
.include $ROOT/spice/scitap_bias.sp
.include $ROOT/spice/scitap_tap.sp
.include $ROOT/spice/scitap_array.sp
.include $ROOT/spice/scitap_dac.sp
.include $ROOT/spice/scitap_rgc.sp
.include $ROOT/spice/scitap_latch.sp
.include $ROOT/spice/scitap_core.sp
.include $ROOT/benches/core_tb.inc
.include $ROOT/benches/logic_io.inc
.model stim d_source(input_file="$ROOT/build/stim/flag.dsrc")
.model logic_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/scitap_cosim.vvp"]

.param trimp_code=16 trimn_code=16
Vdda vdda 0 {vdd}
Vccd vccd 0 {vdd_logic}
Vpd pd_s 0 0

.control
set num_threads=1
save v(decn) v(flagn)
* the summed current, for the plot (make flag): the drain currents of the
* taps' wire switches (drain on the wire; ngspice's id is the current
* from drain to source of an nfet and from source to drain of a pfet, so
* a P cell on the wire adds its id and an N cell subtracts it)
save @m.xcore.xarray.xt0.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt0.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt0.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt0.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt0.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt0.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt1.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt1.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt1.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt1.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt1.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt1.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt2.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt2.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt2.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt2.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt2.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt2.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt3.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt3.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt3.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt3.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt3.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt3.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt4.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt4.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt4.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt4.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt4.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt4.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt5.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt5.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt5.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt5.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt5.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt5.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt6.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt6.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt6.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt6.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt6.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt6.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt7.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt7.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt7.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt7.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt7.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt7.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt8.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt8.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt8.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt8.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt8.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt8.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt9.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt9.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt9.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt9.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt9.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt9.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt10.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt10.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt10.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt10.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt10.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt10.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt11.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt11.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt11.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt11.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt11.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt11.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt12.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt12.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt12.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt12.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt12.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt12.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt13.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt13.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt13.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt13.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt13.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt13.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xarray.xt14.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt14.xmpsw2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt14.xmpsw4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xarray.xt14.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt14.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xarray.xt14.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
set wr_singlescale
set wr_vecnames
tran 0.1n 7.8u 0 1n
let isum = 0 * v(decn)
let isum = isum + @m.xcore.xarray.xt0.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt0.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt0.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt0.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt0.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt0.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt1.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt1.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt1.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt1.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt1.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt1.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt2.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt2.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt2.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt2.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt2.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt2.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt3.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt3.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt3.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt3.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt3.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt3.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt4.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt4.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt4.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt4.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt4.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt4.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt5.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt5.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt5.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt5.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt5.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt5.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt6.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt6.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt6.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt6.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt6.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt6.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt7.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt7.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt7.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt7.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt7.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt7.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt8.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt8.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt8.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt8.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt8.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt8.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt9.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt9.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt9.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt9.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt9.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt9.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt10.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt10.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt10.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt10.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt10.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt10.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt11.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt11.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt11.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt11.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt11.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt11.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt12.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt12.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt12.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt12.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt12.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt12.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt13.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt13.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt13.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt13.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt13.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt13.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let isum = isum + @m.xcore.xarray.xt14.xmpsw1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt14.xmpsw2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xarray.xt14.xmpsw4.msky130_fd_pr__pfet_01v8[id] - @m.xcore.xarray.xt14.xmnsw1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt14.xmnsw2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xarray.xt14.xmnsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let sum_units = isum / 0.5e-6
wrdata wave.txt v(decn) v(flagn) sum_units
.endc
.end
