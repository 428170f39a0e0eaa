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
