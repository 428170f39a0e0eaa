Scitap recovery: 40 units opposite to 1 unit of overdrive, and the deepest clamps
.include $ROOT/spice/scitap_bias.sp
.include $ROOT/spice/scitap_tap.sp
.include $ROOT/spice/scitap_array.sp
.include $ROOT/spice/scitap_dac.sp
.include $ROOT/spice/scitap_rgc.sp
.include $ROOT/spice/scitap_latch.sp
.include $ROOT/spice/scitap_core.sp
.include $ROOT/benches/core_tb.inc
.include $ROOT/benches/logic_io.inc
.model logic_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/scitap_cosim.vvp"]
.model stim d_source(input_file="$ROOT/build/stim/recovery.dsrc")

Vdda vdda 0 {vdd}
Vccd vccd 0 {vdd_logic}
Vpd pd_s 0 0

.control
set num_threads=1
save v(decn) v(flagn) v(xcore.x) v(xcore.y)
set wr_singlescale
set wr_vecnames
* 0.5 ns max step: the latch's decision time moves 0.5 ns with 1 ns; the
* record ends with the last judged chip (chip 71, at 7.2 us)
tran 0.1n 7.2u 0 0.5n
wrdata wave.txt v(decn) v(flagn) v(xcore.x) v(xcore.y)
.endc
.end
