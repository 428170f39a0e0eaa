.subckt scitap_array vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn
+ pon0 pon1 pon2 pon3 pon4 pon5 pon6 pon7 pon8 pon9 pon10 pon11 pon12 pon13 pon14 pon15 pon16 pon17 pon18 pon19 pon20 pon21 pon22 pon23 pon24 pon25 pon26 pon27 pon28 pon29 pon30 pon31 pon32 pon33 pon34 pon35 pon36 pon37 pon38 pon39 pon40 pon41 pon42 pon43 pon44
+ non0 non1 non2 non3 non4 non5 non6 non7 non8 non9 non10 non11 non12 non13 non14 non15 non16 non17 non18 non19 non20 non21 non22 non23 non24 non25 non26 non27 non28 non29 non30 non31 non32 non33 non34 non35 non36 non37 non38 non39 non40 non41 non42 non43 non44
XT0 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon0 pon1 pon2 non0 non1 non2 scitap_tap
XT1 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon3 pon4 pon5 non3 non4 non5 scitap_tap
XT2 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon6 pon7 pon8 non6 non7 non8 scitap_tap
XT3 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon9 pon10 pon11 non9 non10 non11 scitap_tap
XT4 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon12 pon13 pon14 non12 non13 non14 scitap_tap
XT5 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon15 pon16 pon17 non15 non16 non17 scitap_tap
XT6 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon18 pon19 pon20 non18 non19 non20 scitap_tap
XT7 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon21 pon22 pon23 non21 non22 non23 scitap_tap
XT8 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon24 pon25 pon26 non24 non25 non26 scitap_tap
XT9 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon27 pon28 pon29 non27 non28 non29 scitap_tap
XT10 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon30 pon31 pon32 non30 non31 non32 scitap_tap
XT11 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon33 pon34 pon35 non33 non34 non35 scitap_tap
XT12 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon36 pon37 pon38 non36 non37 non38 scitap_tap
XT13 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon39 pon40 pon41 non39 non40 non41 scitap_tap
XT14 vdda vssa pd wire dump_p dump_n vbp vcp vbn vcn pon42 pon43 pon44 non42 non43 non44 scitap_tap
* dump returns
XMDP dump_p dump_p vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dump_p diode: 1.1 V at 52.5 uA at ss_cold (Vw = 1.12 V there), lower elsewhere and at less current
XMDN dump_n dump_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ dump_n diode: lvt, Vsg 0.45 to 0.76 V at 116 uA over the corners
.ends scitap_array
