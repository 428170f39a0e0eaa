.subckt scitap_core vdda vssa iref pd clk boost
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimn0 trimn1 trimn2 trimn3 trimn4
+ pon0 pon1 pon2 pon3 pon4 pon5 pon6 pon7 pon8 pon9
+ pon10 pon11 pon12 pon13 pon14 pon15 pon16 pon17 pon18 pon19
+ pon20 pon21 pon22 pon23 pon24 pon25 pon26 pon27 pon28 pon29
+ pon30 pon31 pon32 pon33 pon34 pon35 pon36 pon37 pon38 pon39
+ pon40 pon41 pon42 pon43 pon44
+ non0 non1 non2 non3 non4 non5 non6 non7 non8 non9
+ non10 non11 non12 non13 non14 non15 non16 non17 non18 non19
+ non20 non21 non22 non23 non24 non25 non26 non27 non28 non29
+ non30 non31 non32 non33 non34 non35 non36 non37 non38 non39
+ non40 non41 non42 non43 non44
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 dec

Xbias vdda vssa iref pd boost trimp0 trimp1 trimp2 trimp3 trimp4 trimn0 trimn1 trimn2 trimn3 trimn4 vbp vcp vbn vcn vbb scitap_bias

Xarray vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn
+ pon0 pon1 pon2 pon3 pon4 pon5 pon6 pon7 pon8 pon9
+ pon10 pon11 pon12 pon13 pon14 pon15 pon16 pon17 pon18 pon19
+ pon20 pon21 pon22 pon23 pon24 pon25 pon26 pon27 pon28 pon29
+ pon30 pon31 pon32 pon33 pon34 pon35 pon36 pon37 pon38 pon39
+ pon40 pon41 pon42 pon43 pon44
+ non0 non1 non2 non3 non4 non5 non6 non7 non8 non9
+ non10 non11 non12 non13 non14 non15 non16 non17 non18 non19
+ non20 non21 non22 non23 non24 non25 non26 non27 non28 non29
+ non30 non31 non32 non33 non34 non35 non36 non37 non38 non39
+ non40 non41 non42 non43 non44
+ scitap_array

Xdac vdda vssa pd wire dump_n vbn vcn thr0 thr1 thr2 thr3 thr4 thr5 thr6 scitap_dac

Xrgc vdda vssa pd wire x y vbp vcp vbn vcn vbb scitap_rgc

Xlatch vdda vssa pd clk x y dec scitap_latch

.ends scitap_core
