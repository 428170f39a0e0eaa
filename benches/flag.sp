Scitap flag test: a full-scale echo among idle chips, threshold 64 units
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
* x - y, the latch's inputs, for the plot
save v(decn) v(flagn) v(xcore.x) v(xcore.y)
set wr_singlescale
set wr_vecnames
* 5 ns max step: flag and dec are read at chip resolution; the edges and
* the latch's regeneration take their own steps; the record ends after the
* last chip read (chip 75, flag at 7.56 us)
tran 0.1n 7.6u 0 5n
let xy_mv = (v(xcore.x) - v(xcore.y)) * 1e3
wrdata wave.txt v(decn) v(flagn) xy_mv
.endc
.end
