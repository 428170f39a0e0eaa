Scitap decisions after the single trim: thresholds 3 and 6 units from the ideal sum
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
.model stim d_source(input_file="$ROOT/build/stim/decide.dsrc")

Vdda vdda 0 {vdd}
Vccd vccd 0 {vdd_logic}
Vpd pd_s 0 0

.control
set num_threads=1
save v(decn) v(flagn)
set wr_singlescale
set wr_vecnames
* 5 ns max step: dec is read at chip resolution; the edges and the
* latch's regeneration take their own steps; the record ends after the
* last judged chip (chip 79, dec at 7.995 us)
tran 0.1n 8u 0 5n
wrdata wave.txt v(decn) v(flagn)
.endc
.end
