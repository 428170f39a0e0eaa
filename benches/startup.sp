Scitap start-up: chips from power-up to the first correct decision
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
* (b) from a discharged circuit: both supplies at 0 V, ramped over 200 ns
* from 50 ns; (a) pd from 75 ns into chip 45 (chip 44's flag read) to 50 ns
* before edge 61
Vdda vdda 0 PWL(0 0 50n 0 250n {vdd})
Vccd vccd 0 PWL(0 0 50n 0 250n {vdd_logic})
Vpd pd_s 0 PWL(0 0 4.575u 0 4.576u {vdd_logic} 6.05u {vdd_logic} 6.051u 0)

.control
set num_threads=1
save v(decn) v(flagn)
set wr_singlescale
set wr_vecnames
tran 1n 10.6u 0 2n
wrdata wave.txt v(decn) v(flagn)
.endc
.end
