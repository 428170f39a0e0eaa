Scitap recovery: 40 units opposite to 1 unit of overdrive, and the deepest clamps
* Whole core and logic, run by scitap.trim, which finds the single trim at
* 27 C and 1.8 V and sets trimp_code and trimn_code ahead of this deck.
* Steps of the net (sum minus threshold), each from a chip at the first
* value to the judged chip at the second (tests cases: recovery): -40 to +1
* and +40 to -1 (decide_ns, the worse), -209 to +1 and +105 to -1 (deep_ns,
* DR8).  The time runs from the judged chip's rising edge to dec's crossing
* of vdda/2 the correct way.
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
save v(decn) v(flagn)
set wr_singlescale
set wr_vecnames
tran 0.1n 7.45u 0 0.5n
wrdata wave.txt v(decn) v(flagn)
.endc
.end
