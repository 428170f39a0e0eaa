* blk_cells: bias, array and DAC at DC, the wire held by a bench source
.include $ROOT/spice/scitap_bias.sp
.include $ROOT/spice/scitap_array.sp
.include $ROOT/spice/scitap_dac.sp

* bench controls (changed with alterparam)
.param tp=16 tn=16 pv=1 nv=0 tv=0 t6=0 vwo=0.5 ibst=0 tg=0

Vdda vdda 0 {vdd}
Vssa vssa 0 0
* iref: 5 uA from vdda
Iref vdda iref 5u
* stand-in for scitap_rgc: holds the wire at vdd - vwo and reads its current
Vrgc_standin wire 0 {vdd-vwo}

* logic inputs: ideal levels at {vdd_logic}, each through 1 kOhm
Vpd lpd 0 0
Rpd lpd pd 1k
Vboost lboost 0 {ibst*vdd_logic}
Rboost lboost boost 1k

Vtrimp0 ltrimp0 0 {vdd_logic*(floor(tp/1+1e-6)-2*floor(tp/2+1e-6))}
Rtrimp0 ltrimp0 trimp0 1k
Vtrimp1 ltrimp1 0 {vdd_logic*(floor(tp/2+1e-6)-2*floor(tp/4+1e-6))}
Rtrimp1 ltrimp1 trimp1 1k
Vtrimp2 ltrimp2 0 {vdd_logic*(floor(tp/4+1e-6)-2*floor(tp/8+1e-6))}
Rtrimp2 ltrimp2 trimp2 1k
Vtrimp3 ltrimp3 0 {vdd_logic*(floor(tp/8+1e-6)-2*floor(tp/16+1e-6))}
Rtrimp3 ltrimp3 trimp3 1k
Vtrimp4 ltrimp4 0 {vdd_logic*(floor(tp/16+1e-6)-2*floor(tp/32+1e-6))}
Rtrimp4 ltrimp4 trimp4 1k
Vtrimn0 ltrimn0 0 {vdd_logic*(floor(tn/1+1e-6)-2*floor(tn/2+1e-6))}
Rtrimn0 ltrimn0 trimn0 1k
Vtrimn1 ltrimn1 0 {vdd_logic*(floor(tn/2+1e-6)-2*floor(tn/4+1e-6))}
Rtrimn1 ltrimn1 trimn1 1k
Vtrimn2 ltrimn2 0 {vdd_logic*(floor(tn/4+1e-6)-2*floor(tn/8+1e-6))}
Rtrimn2 ltrimn2 trimn2 1k
Vtrimn3 ltrimn3 0 {vdd_logic*(floor(tn/8+1e-6)-2*floor(tn/16+1e-6))}
Rtrimn3 ltrimn3 trimn3 1k
Vtrimn4 ltrimn4 0 {vdd_logic*(floor(tn/16+1e-6)-2*floor(tn/32+1e-6))}
Rtrimn4 ltrimn4 trimn4 1k
Vpon lpon 0 {pv*vdd_logic}
Vnon lnon 0 {nv*vdd_logic}
* tap 0: as the others at DC; with tg=1 it swaps sign at 20 ns and back at
* 120 ns (1 ns edges)
Vpon0 lpon0 0 pulse({pv*vdd_logic} {(pv*(1-tg)+(1-pv)*tg)*vdd_logic} 20n 1n 1n 99n 200n)
Vnon0 lnon0 0 pulse({nv*vdd_logic} {(nv*(1-tg)+(1-nv)*tg)*vdd_logic} 20n 1n 1n 99n 200n)
Rpon0 lpon0 pon0 1k
Rnon0 lnon0 non0 1k
Rpon1 lpon0 pon1 1k
Rnon1 lnon0 non1 1k
Rpon2 lpon0 pon2 1k
Rnon2 lnon0 non2 1k
Rpon3 lpon pon3 1k
Rnon3 lnon non3 1k
Rpon4 lpon pon4 1k
Rnon4 lnon non4 1k
Rpon5 lpon pon5 1k
Rnon5 lnon non5 1k
Rpon6 lpon pon6 1k
Rnon6 lnon non6 1k
Rpon7 lpon pon7 1k
Rnon7 lnon non7 1k
Rpon8 lpon pon8 1k
Rnon8 lnon non8 1k
Rpon9 lpon pon9 1k
Rnon9 lnon non9 1k
Rpon10 lpon pon10 1k
Rnon10 lnon non10 1k
Rpon11 lpon pon11 1k
Rnon11 lnon non11 1k
Rpon12 lpon pon12 1k
Rnon12 lnon non12 1k
Rpon13 lpon pon13 1k
Rnon13 lnon non13 1k
Rpon14 lpon pon14 1k
Rnon14 lnon non14 1k
Rpon15 lpon pon15 1k
Rnon15 lnon non15 1k
Rpon16 lpon pon16 1k
Rnon16 lnon non16 1k
Rpon17 lpon pon17 1k
Rnon17 lnon non17 1k
Rpon18 lpon pon18 1k
Rnon18 lnon non18 1k
Rpon19 lpon pon19 1k
Rnon19 lnon non19 1k
Rpon20 lpon pon20 1k
Rnon20 lnon non20 1k
Rpon21 lpon pon21 1k
Rnon21 lnon non21 1k
Rpon22 lpon pon22 1k
Rnon22 lnon non22 1k
Rpon23 lpon pon23 1k
Rnon23 lnon non23 1k
Rpon24 lpon pon24 1k
Rnon24 lnon non24 1k
Rpon25 lpon pon25 1k
Rnon25 lnon non25 1k
Rpon26 lpon pon26 1k
Rnon26 lnon non26 1k
Rpon27 lpon pon27 1k
Rnon27 lnon non27 1k
Rpon28 lpon pon28 1k
Rnon28 lnon non28 1k
Rpon29 lpon pon29 1k
Rnon29 lnon non29 1k
Rpon30 lpon pon30 1k
Rnon30 lnon non30 1k
Rpon31 lpon pon31 1k
Rnon31 lnon non31 1k
Rpon32 lpon pon32 1k
Rnon32 lnon non32 1k
Rpon33 lpon pon33 1k
Rnon33 lnon non33 1k
Rpon34 lpon pon34 1k
Rnon34 lnon non34 1k
Rpon35 lpon pon35 1k
Rnon35 lnon non35 1k
Rpon36 lpon pon36 1k
Rnon36 lnon non36 1k
Rpon37 lpon pon37 1k
Rnon37 lnon non37 1k
Rpon38 lpon pon38 1k
Rnon38 lnon non38 1k
Rpon39 lpon pon39 1k
Rnon39 lnon non39 1k
Rpon40 lpon pon40 1k
Rnon40 lnon non40 1k
Rpon41 lpon pon41 1k
Rnon41 lnon non41 1k
Rpon42 lpon pon42 1k
Rnon42 lnon non42 1k
Rpon43 lpon pon43 1k
Rnon43 lnon non43 1k
Rpon44 lpon pon44 1k
Rnon44 lnon non44 1k
Vthr lthr 0 {tv*vdd_logic}
Vthr6 lthr6 0 {max(tv,t6)*vdd_logic}
Rthr0 lthr thr0 1k
Rthr1 lthr thr1 1k
Rthr2 lthr thr2 1k
Rthr3 lthr thr3 1k
Rthr4 lthr thr4 1k
Rthr5 lthr thr5 1k
Rthr6 lthr6 thr6 1k

Xbias vdda vssa iref pd boost trimp0 trimp1 trimp2 trimp3 trimp4
+ trimn0 trimn1 trimn2 trimn3 trimn4 vbp vcp vbn vcn vbb scitap_bias
Xarr vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn
+ pon0 pon1 pon2 pon3 pon4 pon5 pon6 pon7 pon8 pon9 pon10 pon11 pon12 pon13 pon14 pon15 pon16 pon17 pon18 pon19 pon20 pon21 pon22 pon23 pon24 pon25 pon26 pon27 pon28 pon29 pon30 pon31 pon32 pon33 pon34 pon35 pon36 pon37 pon38 pon39 pon40 pon41 pon42 pon43 pon44
+ non0 non1 non2 non3 non4 non5 non6 non7 non8 non9 non10 non11 non12 non13 non14 non15 non16 non17 non18 non19 non20 non21 non22 non23 non24 non25 non26 non27 non28 non29 non30 non31 non32 non33 non34 non35 non36 non37 non38 non39 non40 non41 non42 non43 non44 scitap_array
Xdac vdda vssa pd wire dump_n vbn vcn thr0 thr1 thr2 thr3 thr4 thr5 thr6 scitap_dac
* vbb's load: the contract's W=2 L=2 nfet, saturated
Vvbbl vbbl 0 {vdd}
XMvbbload vbbl vbb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vrgc_standin) i(vdda) i(vvbbl) v(vbp) v(vcp) v(vbn) v(vcn) v(vbb) v(dump_p) v(dump_n)
+ v(xarr.xt0.ps4) v(xarr.xt0.pc4) v(xarr.xt0.ns4) v(xarr.xt0.nc4) v(wire)
op
let pos_units = i(vrgc_standin)/0.5e-6
let idd_ua = -i(vdda)*1e6
let vbb_load_ua = i(vvbbl)*1e6
let v_vbp = v(vbp)
let v_vcp = v(vcp)
let v_vbn = v(vbn)
let v_vcn = v(vcn)
let v_dump_p_fs = v(dump_p)
let v_dump_n_pos = v(dump_n)
set posv = "$&pos_units"
let i_ptrim_ua = @m.xbias.xmtpc.msky130_fd_pr__nfet_01v8[id]*1e6
let i_ntrim_ua = @m.xbias.xmtnc.msky130_fd_pr__nfet_01v8[id]*1e6
let i_nmir_ua = -@m.xbias.xmpmob.msky130_fd_pr__pfet_01v8[id]*1e6
print i_ptrim_ua i_ntrim_ua i_nmir_ua
print pos_units idd_ua vbb_load_ua v_vbp v_vcp v_vbn v_vcn v_dump_p_fs v_dump_n_pos
alterparam pv=0
alterparam nv=1
reset
op
let neg_units = i(vrgc_standin)/0.5e-6
let v_dump_p_neg = v(dump_p)
let v_dump_n_neg = v(dump_n)
print neg_units v_dump_p_neg v_dump_n_neg
set negv = "$&neg_units"
alterparam nv=0
reset
op
let zero_units = i(vrgc_standin)/0.5e-6
let v_dump_n_zero = v(dump_n)
print zero_units v_dump_n_zero
alterparam t6=1
reset
op
let thr64_units = -i(vrgc_standin)/0.5e-6
print thr64_units
alterparam tv=1
reset
op
let v_dump_n_max = v(dump_n)
print v_dump_n_max
alterparam tv=0
alterparam t6=0
alterparam pv=1
alterparam vwo=0.3
reset
op
let pos_units_w03 = i(vrgc_standin)/0.5e-6
let hr_p_unit_vsd = v(vdda)-v(xarr.xt0.ps4)
let hr_p_casc_vsd = v(xarr.xt0.ps4)-v(xarr.xt0.pc4)
let hr_p_sw_vsd = v(xarr.xt0.pc4)-v(wire)
print pos_units_w03 hr_p_unit_vsd hr_p_casc_vsd hr_p_sw_vsd
alterparam vwo=0.7
reset
op
let pos_units_w07 = i(vrgc_standin)/0.5e-6
print pos_units_w07
alterparam pv=0
alterparam nv=1
reset
op
let neg_units_w07 = i(vrgc_standin)/0.5e-6
let hr_n_unit_vds = v(xarr.xt0.ns4)
let hr_n_casc_vds = v(xarr.xt0.nc4)-v(xarr.xt0.ns4)
let hr_n_sw_vds = v(wire)-v(xarr.xt0.nc4)
print neg_units_w07 hr_n_unit_vds hr_n_casc_vds hr_n_sw_vds
alterparam vwo=0.3
reset
op
let neg_units_w03 = i(vrgc_standin)/0.5e-6
print neg_units_w03
alterparam vwo=0.5
alterparam tn=17
reset
op
let neg17 = i(vrgc_standin)/0.5e-6
let trim_step_n_pct = (neg17 / $negv - 1) * 100
print trim_step_n_pct
alterparam nv=0
alterparam pv=1
alterparam tn=16
alterparam tp=17
reset
op
let pos17 = i(vrgc_standin)/0.5e-6
let trim_step_p_pct = (pos17 / $posv - 1) * 100
print trim_step_p_pct
* boost (DR10): the current of each line's own diode, against its value
* without boost
let ip0_ = @m.xbias.xmpsu.msky130_fd_pr__pfet_01v8[id]
let icp0_ = @m.xbias.xmcpd.msky130_fd_pr__pfet_01v8[id]
let in0_ = @m.xbias.xmnsu.msky130_fd_pr__nfet_01v8[id]
let icn0_ = @m.xbias.xmcnd.msky130_fd_pr__nfet_01v8[id]
set ip0v = "$&ip0_"
set icp0v = "$&icp0_"
set in0v = "$&in0_"
set icn0v = "$&icn0_"
alterparam tp=16
alterparam ibst=1
reset
op
let boost_vbp_x = @m.xbias.xmpsu.msky130_fd_pr__pfet_01v8[id] / $ip0v
let boost_vcp_x = @m.xbias.xmcpd.msky130_fd_pr__pfet_01v8[id] / $icp0v
let boost_vbn_x = @m.xbias.xmnsu.msky130_fd_pr__nfet_01v8[id] / $in0v
let boost_vcn_x = @m.xbias.xmcnd.msky130_fd_pr__nfet_01v8[id] / $icn0v
let boost_idd_ua = -i(vdda)*1e6
print boost_vbp_x boost_vcp_x boost_vbn_x boost_vcn_x boost_idd_ua
* transient: taps 1 to 14 at +7, tap 0 from +7 to -7 at 20 ns and back at
* 120 ns. Read: the wire current before, the peak deviation from the settled
* value after each edge, the error 45 ns after each edge, and the glitch
* charge (the integral of the deviation from the settled value, 21 to 70 ns).
alterparam ibst=0
alterparam tg=1
reset
tran 0.1n 200n
meas tran ia find i(vrgc_standin) at=19n
meas tran ib find i(vrgc_standin) at=99n
meas tran ic find i(vrgc_standin) at=199n
meas tran ib45 find i(vrgc_standin) at=65n
meas tran ic45 find i(vrgc_standin) at=165n
let dev1 = i(vrgc_standin) - ib
let dev2 = i(vrgc_standin) - ic
meas tran q1 integ dev1 from=21n to=70n
meas tran q2 integ dev2 from=121n to=170n
meas tran pk1 max dev1 from=21n to=70n
meas tran pm1 min dev1 from=21n to=70n
meas tran pk2 max dev2 from=121n to=170n
meas tran pm2 min dev2 from=121n to=170n
let tran_before_units = ia/0.5e-6
let tran_step_units = (ib-ia)/0.5e-6
let tran_back_units = (ic-ia)/0.5e-6
let err45_down_units = (ib45-ib)/0.5e-6
let err45_up_units = (ic45-ic)/0.5e-6
let glitch_down_fc = q1*1e15
let glitch_up_fc = q2*1e15
let peak_down_units = max(abs(pk1),abs(pm1))/0.5e-6
let peak_up_units = max(abs(pk2),abs(pm2))/0.5e-6
print tran_before_units tran_step_units tran_back_units err45_down_units err45_up_units
print glitch_down_fc glitch_up_fc peak_down_units peak_up_units
.endc
.end
