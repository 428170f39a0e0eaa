Scitap start-up: chips from power-up to the first correct decision
* Whole core and logic, trims at mid code (tests cases: startup), two
* power-ups in one record:
* (a) supplies up, 3 chips of reset, pd high until 450 ns, then falls;
* (b) both supplies fall to 0 at 4.5 us, stay off, and ramp from 0 over
*     200 ns from 5.45 us, rst_n low until 5.675 us, after the ramp.
* Thresholds alternate 20 units above and below the ideal sum; scitap.measure
* reads each decision at flag (the user's output, one chip after dec, with
* its blanking) and prints chips_pd, chips_ramp and chips, the worse, counted
* from pd falling and from the start of the ramp; 999 when no chip
* qualifies (DR10).  The clock keeps its vdd_logic swing while vdda is off.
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
.model stim d_source(input_file="$ROOT/build/stim/startup.dsrc")

.param trimp_code=16 trimn_code=16
Vdda vdda 0 PWL(0 {vdd} 4.5u {vdd} 4.55u 0 5.45u 0 5.65u {vdd})
Vccd vccd 0 PWL(0 {vdd_logic} 4.5u {vdd_logic} 4.55u 0 5.45u 0 5.65u {vdd_logic})
Vpd pd_s 0 PWL(0 {vdd_logic} 450n {vdd_logic} 451n 0)

.control
set num_threads=1
save v(decn) v(flagn)
set wr_singlescale
set wr_vecnames
tran 0.1n 10.0u 0 1n
wrdata wave.txt v(decn) v(flagn)
.endc
.end
