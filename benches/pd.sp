Scitap powered-down analog supply current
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
* pd: rises in clk high (1.02 us) and in clk low (4.87 us); the windows'
* ends (3.02, 4.02, 6.87, 7.87 us) are time points of the source
Vpd pd_s 0 PWL(0 0 1.02u 0 1.021u {vdd_logic} 3.02u {vdd_logic} 4.02u {vdd_logic} 4.021u 0 4.87u 0
+ 4.871u {vdd_logic} 6.87u {vdd_logic} 7.87u {vdd_logic})

.control
set num_threads=1
save i(Vdda)
* 5 ns max step: the mean moves 3 nA between 0.5 and 1 ns steps, and 5 ns
* lies inside that; at 10 ns, on the assembled core at tt, ngspice shortened
* a step that the logic's co-simulation had already run through (d_cosim
* can't go back: "time reversal"), which voids the run (doc/design-notes.md,
* simulation time)
tran 0.1n 7.9u 0 5n
* mean vdda current 2 us after each entry, over 1 us
meas tran iq1 avg i(Vdda) from=3.02u to=4.02u
meas tran iq2 avg i(Vdda) from=6.87u to=7.87u
let iq1_na = -iq1 * 1e9
let iq2_na = -iq2 * 1e9
let iq_na = max(iq1_na, iq2_na)
print iq1_na iq2_na iq_na
.endc
.end
