v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch   gain-boosted tail-less op-amp with CMFB} 0 -420 0 0 0.5 0.5 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -300 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -260 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -240 0 0 {name=p7 lab=CMREF}
C {opin.sym} -400 -240 0 0 {name=p15 lab=CMSENSE}
C {ipin.sym} -400 -220 0 0 {name=p16 lab=CMIN}
C {ipin.sym} -300 -220 0 0 {name=p8 lab=VBP}
C {ipin.sym} -300 -200 0 0 {name=p9 lab=VBN}
C {ipin.sym} -300 -180 0 0 {name=p10 lab=VCP}
C {ipin.sym} -300 -160 0 0 {name=p11 lab=VCN}
C {ipin.sym} -300 -140 0 0 {name=p12 lab=FULL}
C {ipin.sym} -300 -120 0 0 {name=p13 lab=VRN}
C {ipin.sym} -300 -100 0 0 {name=p14 lab=VRP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1P l=0.15u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=FNP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {pair, quarter part: current set by input common mode} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2P l=0.15u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=FNP}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=SWP}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {pair, part switched off at quarter bias so the density and VCMI stay} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3P l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=SWP}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=FULL}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4P l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=GNP}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=FNP}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {boosted cascode, 1.5x wide for a low saturation voltage at ff, 85 C} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5P l=0.4u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=FPP}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDDA}
T {2x the first cut, for settling at ff, 85 C} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M6P l=0.25u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=GPP}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=FPP}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDDA}
T {boosted cascode, wide so 0.15 V holds it at ss with the output 0.19 V high} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7P l=0.4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=FPP}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=VRC}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDDA}
T {CMFB source, 2x the CMREF branch like the pair} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=M8P l=0.15u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l29 lab=CNP}
C {lab_pin.sym} 300 300 0 0 {name=l30 lab=CMIN}
C {lab_pin.sym} 340 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 340 300 0 1 {name=l32 lab=VSS}
T {CMFB sink, pair density at CMREF, 2x the reference} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=M9P l=0.15u w=4.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l33 lab=CNP}
C {lab_pin.sym} 620 300 0 0 {name=l34 lab=CMIN}
C {lab_pin.sym} 660 330 0 1 {name=l35 lab=SWC}
C {lab_pin.sym} 660 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M10P l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l37 lab=FPP}
C {lab_pin.sym} 940 300 0 0 {name=l38 lab=VCN}
C {lab_pin.sym} 980 330 0 1 {name=l39 lab=CNP}
C {lab_pin.sym} 980 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1280 300 0 0 {name=R1P w=0.5u l=400u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 270 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 1280 330 0 1 {name=l42 lab=MSP}
T {sense, full-bias part, short for a fast sense node at start-up} 1320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=R2P w=0.5u l=300u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l43 lab=MSP}
C {lab_pin.sym} 1600 330 0 1 {name=l44 lab=CMSENSE}
T {added at quarter bias, short enough for start-up within 0.5 us} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M17P l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=MSP}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=FULL}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=CMSENSE}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=VSS}
T {long channel for a low threshold at mid-rail} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 600 0 0 {name=C1P model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 320 630 0 1 {name=l50 lab=CMSENSE}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MA1P l=0.4u w=11.04u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l51 lab=TAP}
C {lab_pin.sym} 620 600 0 0 {name=l52 lab=VBP}
C {lab_pin.sym} 660 570 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 660 600 0 1 {name=l54 lab=VDDA}
T {booster A tail, 4x the load density so the doublet sits above the loop} 680 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MA2P l=0.5u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l55 lab=KAP}
C {lab_pin.sym} 940 600 0 0 {name=l56 lab=FNP}
C {lab_pin.sym} 980 570 0 1 {name=l57 lab=TAP}
C {lab_pin.sym} 980 600 0 1 {name=l58 lab=VDDA}
T {PMOS input, fits the 0.1-0.18 V pair drain} 1000 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MA3P l=0.5u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l59 lab=JAP}
C {lab_pin.sym} 1260 600 0 0 {name=l60 lab=VRN}
C {lab_pin.sym} 1300 570 0 1 {name=l61 lab=TAP}
C {lab_pin.sym} 1300 600 0 1 {name=l62 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MA4P l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l63 lab=KAP}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=VBS}
C {lab_pin.sym} 1620 630 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l66 lab=VSS}
T {sink 1.3x half the tail, short so the fold node stays fast} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MA5P l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l67 lab=JAP}
C {lab_pin.sym} -20 900 0 0 {name=l68 lab=VBS}
C {lab_pin.sym} 20 930 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 900 0 0 {name=MA6P l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l71 lab=GNP}
C {lab_pin.sym} 300 900 0 0 {name=l72 lab=VCN}
C {lab_pin.sym} 340 930 0 1 {name=l73 lab=KAP}
C {lab_pin.sym} 340 900 0 1 {name=l74 lab=VSS}
T {sets the fold node near 0.25 V} 360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 900 0 0 {name=MA7P l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l75 lab=HAP}
C {lab_pin.sym} 620 900 0 0 {name=l76 lab=VCN}
C {lab_pin.sym} 660 930 0 1 {name=l77 lab=JAP}
C {lab_pin.sym} 660 900 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=MA8P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l79 lab=HAP}
C {lab_pin.sym} 940 900 0 0 {name=l80 lab=HAP}
C {lab_pin.sym} 980 870 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 980 900 0 1 {name=l82 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 900 0 0 {name=MA9P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=l83 lab=GNP}
C {lab_pin.sym} 1260 900 0 0 {name=l84 lab=HAP}
C {lab_pin.sym} 1300 870 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1300 900 0 1 {name=l86 lab=VDDA}
T {short mirror, its pole well above the loop crossing} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MB1P l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l87 lab=TBP}
C {lab_pin.sym} 1580 900 0 0 {name=l88 lab=VBS}
C {lab_pin.sym} 1620 930 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l90 lab=VSS}
T {booster B tail, well under its sources so DIBL at quarter bias can't starve them} 1620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MB2P l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l91 lab=KBP}
C {lab_pin.sym} -20 1200 0 0 {name=l92 lab=FPP}
C {lab_pin.sym} 20 1230 0 1 {name=l93 lab=TBP}
C {lab_pin.sym} 20 1200 0 1 {name=l94 lab=VSS}
T {NMOS input, senses the load drain near VDDA} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MB3P l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l95 lab=JBP}
C {lab_pin.sym} 300 1200 0 0 {name=l96 lab=VRP}
C {lab_pin.sym} 340 1230 0 1 {name=l97 lab=TBP}
C {lab_pin.sym} 340 1200 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MB4P l=0.4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1230 0 1 {name=l99 lab=KBP}
C {lab_pin.sym} 620 1200 0 0 {name=l100 lab=VBP}
C {lab_pin.sym} 660 1170 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 660 1200 0 1 {name=l102 lab=VDDA}
T {load length and density, 4x the first cut for booster speed} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MB5P l=0.4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1230 0 1 {name=l103 lab=JBP}
C {lab_pin.sym} 940 1200 0 0 {name=l104 lab=VBP}
C {lab_pin.sym} 980 1170 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 980 1200 0 1 {name=l106 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MB6P l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 1 {name=l107 lab=GPP}
C {lab_pin.sym} 1260 1200 0 0 {name=l108 lab=VCP}
C {lab_pin.sym} 1300 1170 0 1 {name=l109 lab=KBP}
C {lab_pin.sym} 1300 1200 0 1 {name=l110 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MB7P l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l111 lab=HBP}
C {lab_pin.sym} 1580 1200 0 0 {name=l112 lab=VCP}
C {lab_pin.sym} 1620 1170 0 1 {name=l113 lab=JBP}
C {lab_pin.sym} 1620 1200 0 1 {name=l114 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MB8P l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l115 lab=HBP}
C {lab_pin.sym} -20 1500 0 0 {name=l116 lab=HBP}
C {lab_pin.sym} 20 1530 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1500 0 0 {name=MB9P l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1470 0 1 {name=l119 lab=GPP}
C {lab_pin.sym} 300 1500 0 0 {name=l120 lab=HBP}
C {lab_pin.sym} 340 1530 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 340 1500 0 1 {name=l122 lab=VSS}
T {short mirror, its pole well above the loop crossing} 360 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1500 0 0 {name=M1N l=0.15u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1470 0 1 {name=l123 lab=FNN}
C {lab_pin.sym} 620 1500 0 0 {name=l124 lab=INP}
C {lab_pin.sym} 660 1530 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 660 1500 0 1 {name=l126 lab=VSS}
T {pair, quarter part: current set by input common mode} 680 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1500 0 0 {name=M2N l=0.15u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 1 {name=l127 lab=FNN}
C {lab_pin.sym} 940 1500 0 0 {name=l128 lab=INP}
C {lab_pin.sym} 980 1530 0 1 {name=l129 lab=SWN}
C {lab_pin.sym} 980 1500 0 1 {name=l130 lab=VSS}
T {pair, part switched off at quarter bias so the density and VCMI stay} 1000 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1500 0 0 {name=M3N l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1470 0 1 {name=l131 lab=SWN}
C {lab_pin.sym} 1260 1500 0 0 {name=l132 lab=FULL}
C {lab_pin.sym} 1300 1530 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1300 1500 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M4N l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l135 lab=OUTN}
C {lab_pin.sym} 1580 1500 0 0 {name=l136 lab=GNN}
C {lab_pin.sym} 1620 1530 0 1 {name=l137 lab=FNN}
C {lab_pin.sym} 1620 1500 0 1 {name=l138 lab=VSS}
T {boosted cascode, 1.5x wide for a low saturation voltage at ff, 85 C} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M5N l=0.4u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l139 lab=FPN}
C {lab_pin.sym} -20 1800 0 0 {name=l140 lab=VBP}
C {lab_pin.sym} 20 1770 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 20 1800 0 1 {name=l142 lab=VDDA}
T {2x the first cut, for settling at ff, 85 C} 20 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=M6N l=0.25u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1830 0 1 {name=l143 lab=OUTN}
C {lab_pin.sym} 300 1800 0 0 {name=l144 lab=GPN}
C {lab_pin.sym} 340 1770 0 1 {name=l145 lab=FPN}
C {lab_pin.sym} 340 1800 0 1 {name=l146 lab=VDDA}
T {boosted cascode, wide so 0.15 V holds it at ss with the output 0.19 V high} 360 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=M7N l=0.4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1830 0 1 {name=l147 lab=FPN}
C {lab_pin.sym} 620 1800 0 0 {name=l148 lab=VRC}
C {lab_pin.sym} 660 1770 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 660 1800 0 1 {name=l150 lab=VDDA}
T {CMFB source, 2x the CMREF branch like the pair} 680 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=M8N l=0.15u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l151 lab=CNN}
C {lab_pin.sym} 940 1800 0 0 {name=l152 lab=CMIN}
C {lab_pin.sym} 980 1830 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 980 1800 0 1 {name=l154 lab=VSS}
T {CMFB sink, pair density at CMREF, 2x the reference} 1000 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=M9N l=0.15u w=4.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 1 {name=l155 lab=CNN}
C {lab_pin.sym} 1260 1800 0 0 {name=l156 lab=CMIN}
C {lab_pin.sym} 1300 1830 0 1 {name=l157 lab=SWC}
C {lab_pin.sym} 1300 1800 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M10N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l159 lab=FPN}
C {lab_pin.sym} 1580 1800 0 0 {name=l160 lab=VCN}
C {lab_pin.sym} 1620 1830 0 1 {name=l161 lab=CNN}
C {lab_pin.sym} 1620 1800 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 2100 0 0 {name=R1N w=0.5u l=400u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l163 lab=OUTN}
C {lab_pin.sym} 0 2130 0 1 {name=l164 lab=MSN}
T {sense, full-bias part, short for a fast sense node at start-up} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 2100 0 0 {name=R2N w=0.5u l=300u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2070 0 1 {name=l165 lab=MSN}
C {lab_pin.sym} 320 2130 0 1 {name=l166 lab=CMSENSE}
T {added at quarter bias, short enough for start-up within 0.5 us} 360 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2100 0 0 {name=M17N l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2070 0 1 {name=l167 lab=MSN}
C {lab_pin.sym} 620 2100 0 0 {name=l168 lab=FULL}
C {lab_pin.sym} 660 2130 0 1 {name=l169 lab=CMSENSE}
C {lab_pin.sym} 660 2100 0 1 {name=l170 lab=VSS}
T {long channel for a low threshold at mid-rail} 680 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2100 0 0 {name=C1N model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 960 2070 0 1 {name=l171 lab=OUTN}
C {lab_pin.sym} 960 2130 0 1 {name=l172 lab=CMSENSE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2100 0 0 {name=MA1N l=0.4u w=11.04u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2130 0 1 {name=l173 lab=TAN}
C {lab_pin.sym} 1260 2100 0 0 {name=l174 lab=VBP}
C {lab_pin.sym} 1300 2070 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 1300 2100 0 1 {name=l176 lab=VDDA}
T {booster A tail, 4x the load density so the doublet sits above the loop} 1320 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MA2N l=0.5u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=l177 lab=KAN}
C {lab_pin.sym} 1580 2100 0 0 {name=l178 lab=FNN}
C {lab_pin.sym} 1620 2070 0 1 {name=l179 lab=TAN}
C {lab_pin.sym} 1620 2100 0 1 {name=l180 lab=VDDA}
T {PMOS input, fits the 0.1-0.18 V pair drain} 1640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MA3N l=0.5u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l181 lab=JAN}
C {lab_pin.sym} -20 2400 0 0 {name=l182 lab=VRN}
C {lab_pin.sym} 20 2370 0 1 {name=l183 lab=TAN}
C {lab_pin.sym} 20 2400 0 1 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2400 0 0 {name=MA4N l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2370 0 1 {name=l185 lab=KAN}
C {lab_pin.sym} 300 2400 0 0 {name=l186 lab=VBS}
C {lab_pin.sym} 340 2430 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 340 2400 0 1 {name=l188 lab=VSS}
T {sink 1.3x half the tail, short so the fold node stays fast} 360 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=MA5N l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 1 {name=l189 lab=JAN}
C {lab_pin.sym} 620 2400 0 0 {name=l190 lab=VBS}
C {lab_pin.sym} 660 2430 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 660 2400 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MA6N l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l193 lab=GNN}
C {lab_pin.sym} 940 2400 0 0 {name=l194 lab=VCN}
C {lab_pin.sym} 980 2430 0 1 {name=l195 lab=KAN}
C {lab_pin.sym} 980 2400 0 1 {name=l196 lab=VSS}
T {sets the fold node near 0.25 V} 1000 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=MA7N l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l197 lab=HAN}
C {lab_pin.sym} 1260 2400 0 0 {name=l198 lab=VCN}
C {lab_pin.sym} 1300 2430 0 1 {name=l199 lab=JAN}
C {lab_pin.sym} 1300 2400 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MA8N l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 1 {name=l201 lab=HAN}
C {lab_pin.sym} 1580 2400 0 0 {name=l202 lab=HAN}
C {lab_pin.sym} 1620 2370 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 1620 2400 0 1 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MA9N l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l205 lab=GNN}
C {lab_pin.sym} -20 2700 0 0 {name=l206 lab=HAN}
C {lab_pin.sym} 20 2670 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 20 2700 0 1 {name=l208 lab=VDDA}
T {short mirror, its pole well above the loop crossing} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2700 0 0 {name=MB1N l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2670 0 1 {name=l209 lab=TBN}
C {lab_pin.sym} 300 2700 0 0 {name=l210 lab=VBS}
C {lab_pin.sym} 340 2730 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 340 2700 0 1 {name=l212 lab=VSS}
T {booster B tail, well under its sources so DIBL at quarter bias can't starve them} 340 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2700 0 0 {name=MB2N l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2670 0 1 {name=l213 lab=KBN}
C {lab_pin.sym} 620 2700 0 0 {name=l214 lab=FPN}
C {lab_pin.sym} 660 2730 0 1 {name=l215 lab=TBN}
C {lab_pin.sym} 660 2700 0 1 {name=l216 lab=VSS}
T {NMOS input, senses the load drain near VDDA} 680 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2700 0 0 {name=MB3N l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2670 0 1 {name=l217 lab=JBN}
C {lab_pin.sym} 940 2700 0 0 {name=l218 lab=VRP}
C {lab_pin.sym} 980 2730 0 1 {name=l219 lab=TBN}
C {lab_pin.sym} 980 2700 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2700 0 0 {name=MB4N l=0.4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2730 0 1 {name=l221 lab=KBN}
C {lab_pin.sym} 1260 2700 0 0 {name=l222 lab=VBP}
C {lab_pin.sym} 1300 2670 0 1 {name=l223 lab=VDDA}
C {lab_pin.sym} 1300 2700 0 1 {name=l224 lab=VDDA}
T {load length and density, 4x the first cut for booster speed} 1320 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2700 0 0 {name=MB5N l=0.4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2730 0 1 {name=l225 lab=JBN}
C {lab_pin.sym} 1580 2700 0 0 {name=l226 lab=VBP}
C {lab_pin.sym} 1620 2670 0 1 {name=l227 lab=VDDA}
C {lab_pin.sym} 1620 2700 0 1 {name=l228 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MB6N l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l229 lab=GPN}
C {lab_pin.sym} -20 3000 0 0 {name=l230 lab=VCP}
C {lab_pin.sym} 20 2970 0 1 {name=l231 lab=KBN}
C {lab_pin.sym} 20 3000 0 1 {name=l232 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3000 0 0 {name=MB7N l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3030 0 1 {name=l233 lab=HBN}
C {lab_pin.sym} 300 3000 0 0 {name=l234 lab=VCP}
C {lab_pin.sym} 340 2970 0 1 {name=l235 lab=JBN}
C {lab_pin.sym} 340 3000 0 1 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3000 0 0 {name=MB8N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2970 0 1 {name=l237 lab=HBN}
C {lab_pin.sym} 620 3000 0 0 {name=l238 lab=HBN}
C {lab_pin.sym} 660 3030 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 660 3000 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3000 0 0 {name=MB9N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2970 0 1 {name=l241 lab=GPN}
C {lab_pin.sym} 940 3000 0 0 {name=l242 lab=HBN}
C {lab_pin.sym} 980 3030 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 980 3000 0 1 {name=l244 lab=VSS}
T {short mirror, its pole well above the loop crossing} 1000 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3000 0 0 {name=M11 l=0.15u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2970 0 1 {name=l245 lab=CR}
C {lab_pin.sym} 1260 3000 0 0 {name=l246 lab=CMREF}
C {lab_pin.sym} 1300 3030 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1300 3000 0 1 {name=l248 lab=VSS}
T {CMFB reference, half of one sense side} 1320 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=M12 l=0.15u w=2.25u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l249 lab=CR}
C {lab_pin.sym} 1580 3000 0 0 {name=l250 lab=CMREF}
C {lab_pin.sym} 1620 3030 0 1 {name=l251 lab=SWC}
C {lab_pin.sym} 1620 3000 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l253 lab=SWC}
C {lab_pin.sym} -20 3300 0 0 {name=l254 lab=FULL}
C {lab_pin.sym} 20 3330 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 20 3300 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3300 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3270 0 1 {name=l257 lab=VRC}
C {lab_pin.sym} 300 3300 0 0 {name=l258 lab=VCN}
C {lab_pin.sym} 340 3330 0 1 {name=l259 lab=CR}
C {lab_pin.sym} 340 3300 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3300 0 0 {name=M15 l=0.25u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3330 0 1 {name=l261 lab=VRC}
C {lab_pin.sym} 620 3300 0 0 {name=l262 lab=VCP}
C {lab_pin.sym} 660 3270 0 1 {name=l263 lab=RP}
C {lab_pin.sym} 660 3300 0 1 {name=l264 lab=VDDA}
T {wide, so M16's drain sits near the load's at quarter bias} 660 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3300 0 0 {name=M16 l=0.4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3330 0 1 {name=l265 lab=RP}
C {lab_pin.sym} 940 3300 0 0 {name=l266 lab=VRC}
C {lab_pin.sym} 980 3270 0 1 {name=l267 lab=VDDA}
C {lab_pin.sym} 980 3300 0 1 {name=l268 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3300 0 0 {name=MC1 l=0.4u w=3.68u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3330 0 1 {name=l269 lab=VBS}
C {lab_pin.sym} 1260 3300 0 0 {name=l270 lab=VBP}
C {lab_pin.sym} 1300 3270 0 1 {name=l271 lab=VDDA}
C {lab_pin.sym} 1300 3300 0 1 {name=l272 lab=VDDA}
T {booster sink bias, scales with VBP} 1320 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3300 0 0 {name=MC2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 1 {name=l273 lab=VBS}
C {lab_pin.sym} 1580 3300 0 0 {name=l274 lab=VBS}
C {lab_pin.sym} 1620 3330 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1620 3300 0 1 {name=l276 lab=VSS}
T {VBS diode, short like the sinks it sets} 1620 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=CGP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 1 {name=l300 lab=GNP}
C {lab_pin.sym} 0 3630 0 1 {name=l301 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 3600 0 0 {name=CGN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 320 3570 0 1 {name=l302 lab=GNN}
C {lab_pin.sym} 320 3630 0 1 {name=l303 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 3600 0 0 {name=CPP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 640 3570 0 1 {name=l304 lab=VDDA}
C {lab_pin.sym} 640 3630 0 1 {name=l305 lab=GPP}
C {sg13g2_pr/cap_cmim.sym} 960 3600 0 0 {name=CPN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 960 3570 0 1 {name=l306 lab=VDDA}
C {lab_pin.sym} 960 3630 0 1 {name=l307 lab=GPN}
T {booster output caps, damp the boosters at ss, -40 C} 0 3680 0 0 0.2 0.2 {}
