* blk_cells_pd: bias, array and DAC running, then powered down
.include $ROOT/spice/scitap_bias.sp
.include $ROOT/spice/scitap_array.sp
.include $ROOT/spice/scitap_dac.sp

* vdda: one source per block (all at {vdd}), so each block's share is read
Vdda vdda 0 {vdd}
Vdda_arr vdda_arr 0 {vdd}
Vdda_dac vdda_dac 0 {vdd}
Vdda_ref vdda_ref 0 {vdd}
Vssa vssa 0 0
* iref: bench reference 5 uA into a pfet diode on its own supply, mirrored from vdda
Vrefsup vrefsup 0 {vdd}
Ibench rd 0 5u
XMR1 rd rd vrefsup vrefsup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 iref rd vdda_ref vdda_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stand-in for scitap_rgc
Vrgc_standin wire 0 {vdd-0.5}

* logic: pd rises at 0.2 us; pon (all taps at +7) falls at the same time
* (the logic holds the tap outputs at 0 in pd); trims at code 16
Vpd lpd 0 pulse(0 {vdd_logic} 0.2u 1n 1n 10u 20u)
Rpd lpd pd 1k
Vpon lpon 0 pulse({vdd_logic} 0 0.2u 1n 1n 10u 20u)
Vzero lzero 0 0
Vone lone 0 {vdd_logic}
Rboost lzero boost 1k

Rtrimp0 lzero trimp0 1k
Rtrimp1 lzero trimp1 1k
Rtrimp2 lzero trimp2 1k
Rtrimp3 lzero trimp3 1k
Rtrimp4 lone trimp4 1k
Rtrimn0 lzero trimn0 1k
Rtrimn1 lzero trimn1 1k
Rtrimn2 lzero trimn2 1k
Rtrimn3 lzero trimn3 1k
Rtrimn4 lone trimn4 1k
Rpon0 lpon pon0 1k
Rnon0 lzero non0 1k
Rpon1 lpon pon1 1k
Rnon1 lzero non1 1k
Rpon2 lpon pon2 1k
Rnon2 lzero non2 1k
Rpon3 lpon pon3 1k
Rnon3 lzero non3 1k
Rpon4 lpon pon4 1k
Rnon4 lzero non4 1k
Rpon5 lpon pon5 1k
Rnon5 lzero non5 1k
Rpon6 lpon pon6 1k
Rnon6 lzero non6 1k
Rpon7 lpon pon7 1k
Rnon7 lzero non7 1k
Rpon8 lpon pon8 1k
Rnon8 lzero non8 1k
Rpon9 lpon pon9 1k
Rnon9 lzero non9 1k
Rpon10 lpon pon10 1k
Rnon10 lzero non10 1k
Rpon11 lpon pon11 1k
Rnon11 lzero non11 1k
Rpon12 lpon pon12 1k
Rnon12 lzero non12 1k
Rpon13 lpon pon13 1k
Rnon13 lzero non13 1k
Rpon14 lpon pon14 1k
Rnon14 lzero non14 1k
Rpon15 lpon pon15 1k
Rnon15 lzero non15 1k
Rpon16 lpon pon16 1k
Rnon16 lzero non16 1k
Rpon17 lpon pon17 1k
Rnon17 lzero non17 1k
Rpon18 lpon pon18 1k
Rnon18 lzero non18 1k
Rpon19 lpon pon19 1k
Rnon19 lzero non19 1k
Rpon20 lpon pon20 1k
Rnon20 lzero non20 1k
Rpon21 lpon pon21 1k
Rnon21 lzero non21 1k
Rpon22 lpon pon22 1k
Rnon22 lzero non22 1k
Rpon23 lpon pon23 1k
Rnon23 lzero non23 1k
Rpon24 lpon pon24 1k
Rnon24 lzero non24 1k
Rpon25 lpon pon25 1k
Rnon25 lzero non25 1k
Rpon26 lpon pon26 1k
Rnon26 lzero non26 1k
Rpon27 lpon pon27 1k
Rnon27 lzero non27 1k
Rpon28 lpon pon28 1k
Rnon28 lzero non28 1k
Rpon29 lpon pon29 1k
Rnon29 lzero non29 1k
Rpon30 lpon pon30 1k
Rnon30 lzero non30 1k
Rpon31 lpon pon31 1k
Rnon31 lzero non31 1k
Rpon32 lpon pon32 1k
Rnon32 lzero non32 1k
Rpon33 lpon pon33 1k
Rnon33 lzero non33 1k
Rpon34 lpon pon34 1k
Rnon34 lzero non34 1k
Rpon35 lpon pon35 1k
Rnon35 lzero non35 1k
Rpon36 lpon pon36 1k
Rnon36 lzero non36 1k
Rpon37 lpon pon37 1k
Rnon37 lzero non37 1k
Rpon38 lpon pon38 1k
Rnon38 lzero non38 1k
Rpon39 lpon pon39 1k
Rnon39 lzero non39 1k
Rpon40 lpon pon40 1k
Rnon40 lzero non40 1k
Rpon41 lpon pon41 1k
Rnon41 lzero non41 1k
Rpon42 lpon pon42 1k
Rnon42 lzero non42 1k
Rpon43 lpon pon43 1k
Rnon43 lzero non43 1k
Rpon44 lpon pon44 1k
Rnon44 lzero non44 1k
Rthr0 lzero thr0 1k
Rthr1 lzero thr1 1k
Rthr2 lzero thr2 1k
Rthr3 lzero thr3 1k
Rthr4 lzero thr4 1k
Rthr5 lzero thr5 1k
Rthr6 lzero thr6 1k

Xbias vdda vssa iref pd boost trimp0 trimp1 trimp2 trimp3 trimp4
+ trimn0 trimn1 trimn2 trimn3 trimn4 vbp vcp vbn vcn vbb scitap_bias
Xarr vdda_arr vssa pd wire dump_p dump_n vbp vcp vbn vcn
+ pon0 pon1 pon2 pon3 pon4 pon5 pon6 pon7 pon8 pon9 pon10 pon11 pon12 pon13 pon14 pon15 pon16 pon17 pon18 pon19 pon20 pon21 pon22 pon23 pon24 pon25 pon26 pon27 pon28 pon29 pon30 pon31 pon32 pon33 pon34 pon35 pon36 pon37 pon38 pon39 pon40 pon41 pon42 pon43 pon44
+ non0 non1 non2 non3 non4 non5 non6 non7 non8 non9 non10 non11 non12 non13 non14 non15 non16 non17 non18 non19 non20 non21 non22 non23 non24 non25 non26 non27 non28 non29 non30 non31 non32 non33 non34 non35 non36 non37 non38 non39 non40 non41 non42 non43 non44 scitap_array
Xdac vdda_dac vssa pd wire dump_n vbn vcn thr0 thr1 thr2 thr3 thr4 thr5 thr6 scitap_dac
* vbb's load: the contract's W=2 L=2 nfet
Vvbbl vbbl 0 {vdd}
XMvbbload vbbl vbb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vdda) i(vdda_arr) i(vdda_dac) i(vdda_ref) i(vrgc_standin)
tran 2n 3.2u
let itot = i(vdda)+i(vdda_arr)+i(vdda_dac)+i(vdda_ref)
meas tran iavg avg itot from=2.2u to=3.2u
meas tran irun avg itot from=0.1u to=0.19u
meas tran ibias avg i(vdda) from=2.2u to=3.2u
meas tran iarr avg i(vdda_arr) from=2.2u to=3.2u
meas tran idac avg i(vdda_dac) from=2.2u to=3.2u
meas tran iiref avg i(vdda_ref) from=2.2u to=3.2u
meas tran iwire avg i(vrgc_standin) from=2.2u to=3.2u
let iq_na = -iavg*1e9
let irun_ua = -irun*1e6
let iq_bias_na = -ibias*1e9
let iq_array_na = -iarr*1e9
let iq_dac_na = -idac*1e9
let iq_iref_na = -iiref*1e9
let iwire_na = iwire*1e9
let iq_dump_n_diode_na = -@m.xarr.xmdn.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
print iq_na irun_ua iq_dump_n_diode_na iq_bias_na iq_array_na iq_dac_na iq_iref_na iwire_na
.endc
.end
