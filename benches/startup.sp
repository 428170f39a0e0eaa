Scitap start-up: chips from power-up to the first correct decision
* Whole core and logic, trims at mid code (tests cases: startup), two
* power-ups in one record:
* (a) supplies up, 3 chips of reset, pd high until 1.85 us, then falls: the
*     register shifts during pd, so the window is full when pd falls and
*     the decisions alternate from the first chip after it;
* (b) rst_n falls at 6.25 us, both supplies fall to 0 at 6.3 us, stay off,
*     and ramp from 0 over 200 ns from 7.25 us; rst_n rises at 7.475 us,
*     after the ramp.  After a reset the window fills for 15 chips, when
*     only thresholds above the sum fit in 0..127: those decisions are 0.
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
Vdda vdda 0 PWL(0 {vdd} 6.3u {vdd} 6.35u 0 7.25u 0 7.45u {vdd})
Vccd vccd 0 PWL(0 {vdd_logic} 6.3u {vdd_logic} 6.35u 0 7.25u 0 7.45u {vdd_logic})
Vpd pd_s 0 PWL(0 {vdd_logic} 1.85u {vdd_logic} 1.851u 0)

.control
set num_threads=1
save v(decn) v(flagn)
set wr_singlescale
set wr_vecnames
tran 0.1n 11.8u 0 1n
wrdata wave.txt v(decn) v(flagn)
.endc
.end
