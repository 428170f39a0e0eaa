Scitap start-up from a 10 us supply ramp: chips from power-up to the first correct decision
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
.model stim d_source(input_file="$ROOT/build/stim/startup_slow.dsrc")

.param trimp_code=16 trimn_code=16
* (b) from a discharged circuit: both supplies at 0 V, ramped over 10 us
* from 50 ns; (a) pd from 75 ns into chip 143 (chip 142's flag read) to
* 50 ns before edge 159
Vdda vdda 0 PWL(0 0 50n 0 10.05u {vdd})
Vccd vccd 0 PWL(0 0 50n 0 10.05u {vdd_logic})
Vpd pd_s 0 PWL(0 0 14.375u 0 14.376u {vdd_logic} 15.85u {vdd_logic} 15.851u 0)

.control
set num_threads=1
save v(decn) v(flagn)
set wr_singlescale
set wr_vecnames
tran 1n 20.4u 0 2n
wrdata wave.txt v(decn) v(flagn)
.endc
.end
