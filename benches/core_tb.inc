* reference current, mirrored from vdda; the 5 uA sink has 20 mV of
* compliance, as a transistor's would (within 1 ppb from 0.2 V; gref is
* 0.25 V at ss, 1.62 V, -40 C), so it can't pull gref below vssa while
* vdda is down
Erefsup vrefsup 0 vdda 0 1
XPref1 gref gref vrefsup vrefsup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Bref0 gref 0 I = 5u * tanh(v(gref) / 0.02)
XPref2 iref gref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim codes, offset binary, at the logic supply vccd (the deck's)
.func trimbit(c, i) {floor(c / pow(2, i)) - 2 * floor(c / pow(2, i + 1))}
Btrimp0 trimp0_s 0 V = v(vccd) * {trimbit(trimp_code, 0)}
Rtrimp0 trimp0_s trim_ap0 1k
Btrimp1 trimp1_s 0 V = v(vccd) * {trimbit(trimp_code, 1)}
Rtrimp1 trimp1_s trim_ap1 1k
Btrimp2 trimp2_s 0 V = v(vccd) * {trimbit(trimp_code, 2)}
Rtrimp2 trimp2_s trim_ap2 1k
Btrimp3 trimp3_s 0 V = v(vccd) * {trimbit(trimp_code, 3)}
Rtrimp3 trimp3_s trim_ap3 1k
Btrimp4 trimp4_s 0 V = v(vccd) * {trimbit(trimp_code, 4)}
Rtrimp4 trimp4_s trim_ap4 1k
Btrimn0 trimn0_s 0 V = v(vccd) * {trimbit(trimn_code, 0)}
Rtrimn0 trimn0_s trim_an0 1k
Btrimn1 trimn1_s 0 V = v(vccd) * {trimbit(trimn_code, 1)}
Rtrimn1 trimn1_s trim_an1 1k
Btrimn2 trimn2_s 0 V = v(vccd) * {trimbit(trimn_code, 2)}
Rtrimn2 trimn2_s trim_an2 1k
Btrimn3 trimn3_s 0 V = v(vccd) * {trimbit(trimn_code, 3)}
Rtrimn3 trimn3_s trim_an3 1k
Btrimn4 trimn4_s 0 V = v(vccd) * {trimbit(trimn_code, 4)}
Rtrimn4 trimn4_s trim_an4 1k

* clock, 10 MHz
Vclk clk_s 0 PULSE(0 {vdd_logic} 0 1n 1n 49n 100n)
Rclk clk_s clk_a 1k
* power-down, from the deck's pd_s
Rpd pd_s pd_a 1k

Xcore
+ vdda 0 iref pd_a clk_a boost trim_ap0 trim_ap1 trim_ap2 trim_ap3 trim_ap4 trim_an0
+ trim_an1 trim_an2 trim_an3 trim_an4 pon0 pon1 pon2 pon3 pon4 pon5 pon6 pon7
+ pon8 pon9 pon10 pon11 pon12 pon13 pon14 pon15 pon16 pon17 pon18 pon19
+ pon20 pon21 pon22 pon23 pon24 pon25 pon26 pon27 pon28 pon29 pon30 pon31
+ pon32 pon33 pon34 pon35 pon36 pon37 pon38 pon39 pon40 pon41 pon42 pon43
+ pon44 non0 non1 non2 non3 non4 non5 non6 non7 non8 non9 non10
+ non11 non12 non13 non14 non15 non16 non17 non18 non19 non20 non21 non22
+ non23 non24 non25 non26 non27 non28 non29 non30 non31 non32 non33 non34
+ non35 non36 non37 non38 non39 non40 non41 non42 non43 non44 thr0 thr1
+ thr2 thr3 thr4 thr5 thr6 dec
+ scitap_core

* logic levels as shares of supply
Bdecn decn 0 V = v(dec) / max(v(vdda), 0.1)
Bflagn flagn 0 V = v(flag) / {vdd_logic}
