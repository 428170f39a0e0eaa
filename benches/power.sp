Scitap mean analog supply current at 10 Mcps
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
.model stim d_source(input_file="$ROOT/build/stim/power.dsrc")

.param trimp_code=16 trimn_code=16
Vdda vdda 0 {vdd}
Vccd vccd 0 {vdd_logic}
Vpd pd_s 0 0

.control
set num_threads=1
save i(Vdda)
* 5 ns max step: a mean over 40 chips; 0.5 ns gives the same within 0.03 uA
* (doc/design-notes.md, simulation time)
tran 0.1n 5.4u 0 5n
meas tran iavg avg i(Vdda) from=1.4u to=5.4u
let iavg_ua = -iavg * 1e6
print iavg_ua
.endc
.end
