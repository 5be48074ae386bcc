v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ra_caps.sch: Cs, Cr and Cf unit arrays, 30:15:16} 200 40 0 0 0.4 0.4 {}
C {iopin.sym} 40 200 0 0 {name=p1 lab=XP}
C {iopin.sym} 40 220 0 0 {name=p2 lab=XN}
C {iopin.sym} 40 240 0 0 {name=p3 lab=BSP}
C {iopin.sym} 40 260 0 0 {name=p4 lab=BSN}
C {iopin.sym} 40 280 0 0 {name=p5 lab=BRP}
C {iopin.sym} 40 300 0 0 {name=p6 lab=BRN}
C {iopin.sym} 40 320 0 0 {name=p7 lab=OUTP}
C {iopin.sym} 40 340 0 0 {name=p8 lab=OUTN}
C {iopin.sym} 40 360 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CSP1 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=XP}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=BSP}
T {Cu = 3.8u x 3.8u, 22 fF; one instance a unit for its own mismatch draw} 140 245 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=CSP2 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l3 lab=XP}
C {lab_pin.sym} 320 230 0 0 {name=l4 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 440 200 0 0 {name=CSP3 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l5 lab=XP}
C {lab_pin.sym} 440 230 0 0 {name=l6 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 560 200 0 0 {name=CSP4 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 170 0 0 {name=l7 lab=XP}
C {lab_pin.sym} 560 230 0 0 {name=l8 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 680 200 0 0 {name=CSP5 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l9 lab=XP}
C {lab_pin.sym} 680 230 0 0 {name=l10 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CSP6 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l11 lab=XP}
C {lab_pin.sym} 800 230 0 0 {name=l12 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 920 200 0 0 {name=CSP7 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=XP}
C {lab_pin.sym} 920 230 0 0 {name=l14 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CSP8 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l15 lab=XP}
C {lab_pin.sym} 1040 230 0 0 {name=l16 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 1160 200 0 0 {name=CSP9 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 170 0 0 {name=l17 lab=XP}
C {lab_pin.sym} 1160 230 0 0 {name=l18 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 1280 200 0 0 {name=CSP10 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l19 lab=XP}
C {lab_pin.sym} 1280 230 0 0 {name=l20 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CSP11 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l21 lab=XP}
C {lab_pin.sym} 1400 230 0 0 {name=l22 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 1520 200 0 0 {name=CSP12 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l23 lab=XP}
C {lab_pin.sym} 1520 230 0 0 {name=l24 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=CSP13 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l25 lab=XP}
C {lab_pin.sym} 200 350 0 0 {name=l26 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 320 320 0 0 {name=CSP14 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=XP}
C {lab_pin.sym} 320 350 0 0 {name=l28 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 440 320 0 0 {name=CSP15 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l29 lab=XP}
C {lab_pin.sym} 440 350 0 0 {name=l30 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 560 320 0 0 {name=CSP16 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 290 0 0 {name=l31 lab=XP}
C {lab_pin.sym} 560 350 0 0 {name=l32 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 680 320 0 0 {name=CSP17 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 680 290 0 0 {name=l33 lab=XP}
C {lab_pin.sym} 680 350 0 0 {name=l34 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 800 320 0 0 {name=CSP18 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l35 lab=XP}
C {lab_pin.sym} 800 350 0 0 {name=l36 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 920 320 0 0 {name=CSP19 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l37 lab=XP}
C {lab_pin.sym} 920 350 0 0 {name=l38 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 1040 320 0 0 {name=CSP20 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 290 0 0 {name=l39 lab=XP}
C {lab_pin.sym} 1040 350 0 0 {name=l40 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 1160 320 0 0 {name=CSP21 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 0 {name=l41 lab=XP}
C {lab_pin.sym} 1160 350 0 0 {name=l42 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 1280 320 0 0 {name=CSP22 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l43 lab=XP}
C {lab_pin.sym} 1280 350 0 0 {name=l44 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 1400 320 0 0 {name=CSP23 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l45 lab=XP}
C {lab_pin.sym} 1400 350 0 0 {name=l46 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 1520 320 0 0 {name=CSP24 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 1520 350 0 0 {name=l48 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 200 440 0 0 {name=CSP25 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 410 0 0 {name=l49 lab=XP}
C {lab_pin.sym} 200 470 0 0 {name=l50 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 320 440 0 0 {name=CSP26 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l51 lab=XP}
C {lab_pin.sym} 320 470 0 0 {name=l52 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 440 440 0 0 {name=CSP27 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l53 lab=XP}
C {lab_pin.sym} 440 470 0 0 {name=l54 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 560 440 0 0 {name=CSP28 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 410 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 560 470 0 0 {name=l56 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 680 440 0 0 {name=CSP29 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 680 410 0 0 {name=l57 lab=XP}
C {lab_pin.sym} 680 470 0 0 {name=l58 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 800 440 0 0 {name=CSP30 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l59 lab=XP}
C {lab_pin.sym} 800 470 0 0 {name=l60 lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 920 440 0 0 {name=CSN1 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 920 410 0 0 {name=l61 lab=XN}
C {lab_pin.sym} 920 470 0 0 {name=l62 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1040 440 0 0 {name=CSN2 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l63 lab=XN}
C {lab_pin.sym} 1040 470 0 0 {name=l64 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1160 440 0 0 {name=CSN3 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 410 0 0 {name=l65 lab=XN}
C {lab_pin.sym} 1160 470 0 0 {name=l66 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1280 440 0 0 {name=CSN4 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l67 lab=XN}
C {lab_pin.sym} 1280 470 0 0 {name=l68 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1400 440 0 0 {name=CSN5 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 410 0 0 {name=l69 lab=XN}
C {lab_pin.sym} 1400 470 0 0 {name=l70 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1520 440 0 0 {name=CSN6 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l71 lab=XN}
C {lab_pin.sym} 1520 470 0 0 {name=l72 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 200 560 0 0 {name=CSN7 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 0 {name=l73 lab=XN}
C {lab_pin.sym} 200 590 0 0 {name=l74 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 320 560 0 0 {name=CSN8 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l75 lab=XN}
C {lab_pin.sym} 320 590 0 0 {name=l76 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 440 560 0 0 {name=CSN9 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 530 0 0 {name=l77 lab=XN}
C {lab_pin.sym} 440 590 0 0 {name=l78 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 560 560 0 0 {name=CSN10 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 530 0 0 {name=l79 lab=XN}
C {lab_pin.sym} 560 590 0 0 {name=l80 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 680 560 0 0 {name=CSN11 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 680 530 0 0 {name=l81 lab=XN}
C {lab_pin.sym} 680 590 0 0 {name=l82 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 800 560 0 0 {name=CSN12 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l83 lab=XN}
C {lab_pin.sym} 800 590 0 0 {name=l84 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 920 560 0 0 {name=CSN13 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l85 lab=XN}
C {lab_pin.sym} 920 590 0 0 {name=l86 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1040 560 0 0 {name=CSN14 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 530 0 0 {name=l87 lab=XN}
C {lab_pin.sym} 1040 590 0 0 {name=l88 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1160 560 0 0 {name=CSN15 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 530 0 0 {name=l89 lab=XN}
C {lab_pin.sym} 1160 590 0 0 {name=l90 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1280 560 0 0 {name=CSN16 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 530 0 0 {name=l91 lab=XN}
C {lab_pin.sym} 1280 590 0 0 {name=l92 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1400 560 0 0 {name=CSN17 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 530 0 0 {name=l93 lab=XN}
C {lab_pin.sym} 1400 590 0 0 {name=l94 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1520 560 0 0 {name=CSN18 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=l95 lab=XN}
C {lab_pin.sym} 1520 590 0 0 {name=l96 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 200 680 0 0 {name=CSN19 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 650 0 0 {name=l97 lab=XN}
C {lab_pin.sym} 200 710 0 0 {name=l98 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 320 680 0 0 {name=CSN20 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 650 0 0 {name=l99 lab=XN}
C {lab_pin.sym} 320 710 0 0 {name=l100 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 440 680 0 0 {name=CSN21 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 650 0 0 {name=l101 lab=XN}
C {lab_pin.sym} 440 710 0 0 {name=l102 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 560 680 0 0 {name=CSN22 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 650 0 0 {name=l103 lab=XN}
C {lab_pin.sym} 560 710 0 0 {name=l104 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 680 680 0 0 {name=CSN23 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 680 650 0 0 {name=l105 lab=XN}
C {lab_pin.sym} 680 710 0 0 {name=l106 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 800 680 0 0 {name=CSN24 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 650 0 0 {name=l107 lab=XN}
C {lab_pin.sym} 800 710 0 0 {name=l108 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 920 680 0 0 {name=CSN25 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 920 650 0 0 {name=l109 lab=XN}
C {lab_pin.sym} 920 710 0 0 {name=l110 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1040 680 0 0 {name=CSN26 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 650 0 0 {name=l111 lab=XN}
C {lab_pin.sym} 1040 710 0 0 {name=l112 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1160 680 0 0 {name=CSN27 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 650 0 0 {name=l113 lab=XN}
C {lab_pin.sym} 1160 710 0 0 {name=l114 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1280 680 0 0 {name=CSN28 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 650 0 0 {name=l115 lab=XN}
C {lab_pin.sym} 1280 710 0 0 {name=l116 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1400 680 0 0 {name=CSN29 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 650 0 0 {name=l117 lab=XN}
C {lab_pin.sym} 1400 710 0 0 {name=l118 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 1520 680 0 0 {name=CSN30 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 650 0 0 {name=l119 lab=XN}
C {lab_pin.sym} 1520 710 0 0 {name=l120 lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CRP1 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l121 lab=XP}
C {lab_pin.sym} 200 830 0 0 {name=l122 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 320 800 0 0 {name=CRP2 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l123 lab=XP}
C {lab_pin.sym} 320 830 0 0 {name=l124 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 440 800 0 0 {name=CRP3 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l125 lab=XP}
C {lab_pin.sym} 440 830 0 0 {name=l126 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 560 800 0 0 {name=CRP4 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 770 0 0 {name=l127 lab=XP}
C {lab_pin.sym} 560 830 0 0 {name=l128 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 680 800 0 0 {name=CRP5 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=l129 lab=XP}
C {lab_pin.sym} 680 830 0 0 {name=l130 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CRP6 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l131 lab=XP}
C {lab_pin.sym} 800 830 0 0 {name=l132 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 920 800 0 0 {name=CRP7 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l133 lab=XP}
C {lab_pin.sym} 920 830 0 0 {name=l134 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CRP8 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l135 lab=XP}
C {lab_pin.sym} 1040 830 0 0 {name=l136 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 1160 800 0 0 {name=CRP9 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 770 0 0 {name=l137 lab=XP}
C {lab_pin.sym} 1160 830 0 0 {name=l138 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 1280 800 0 0 {name=CRP10 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l139 lab=XP}
C {lab_pin.sym} 1280 830 0 0 {name=l140 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CRP11 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l141 lab=XP}
C {lab_pin.sym} 1400 830 0 0 {name=l142 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 1520 800 0 0 {name=CRP12 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l143 lab=XP}
C {lab_pin.sym} 1520 830 0 0 {name=l144 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 200 920 0 0 {name=CRP13 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 890 0 0 {name=l145 lab=XP}
C {lab_pin.sym} 200 950 0 0 {name=l146 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 320 920 0 0 {name=CRP14 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 890 0 0 {name=l147 lab=XP}
C {lab_pin.sym} 320 950 0 0 {name=l148 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 440 920 0 0 {name=CRP15 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 890 0 0 {name=l149 lab=XP}
C {lab_pin.sym} 440 950 0 0 {name=l150 lab=BRP}
C {sg13g2_pr/cap_cmim.sym} 560 920 0 0 {name=CRN1 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 890 0 0 {name=l151 lab=XN}
C {lab_pin.sym} 560 950 0 0 {name=l152 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 680 920 0 0 {name=CRN2 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 680 890 0 0 {name=l153 lab=XN}
C {lab_pin.sym} 680 950 0 0 {name=l154 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 800 920 0 0 {name=CRN3 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 890 0 0 {name=l155 lab=XN}
C {lab_pin.sym} 800 950 0 0 {name=l156 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 920 920 0 0 {name=CRN4 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 920 890 0 0 {name=l157 lab=XN}
C {lab_pin.sym} 920 950 0 0 {name=l158 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 1040 920 0 0 {name=CRN5 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 890 0 0 {name=l159 lab=XN}
C {lab_pin.sym} 1040 950 0 0 {name=l160 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 1160 920 0 0 {name=CRN6 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 890 0 0 {name=l161 lab=XN}
C {lab_pin.sym} 1160 950 0 0 {name=l162 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 1280 920 0 0 {name=CRN7 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 890 0 0 {name=l163 lab=XN}
C {lab_pin.sym} 1280 950 0 0 {name=l164 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 1400 920 0 0 {name=CRN8 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 890 0 0 {name=l165 lab=XN}
C {lab_pin.sym} 1400 950 0 0 {name=l166 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 1520 920 0 0 {name=CRN9 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 890 0 0 {name=l167 lab=XN}
C {lab_pin.sym} 1520 950 0 0 {name=l168 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 200 1040 0 0 {name=CRN10 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1010 0 0 {name=l169 lab=XN}
C {lab_pin.sym} 200 1070 0 0 {name=l170 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 320 1040 0 0 {name=CRN11 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l171 lab=XN}
C {lab_pin.sym} 320 1070 0 0 {name=l172 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 440 1040 0 0 {name=CRN12 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l173 lab=XN}
C {lab_pin.sym} 440 1070 0 0 {name=l174 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 560 1040 0 0 {name=CRN13 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 1010 0 0 {name=l175 lab=XN}
C {lab_pin.sym} 560 1070 0 0 {name=l176 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 680 1040 0 0 {name=CRN14 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1010 0 0 {name=l177 lab=XN}
C {lab_pin.sym} 680 1070 0 0 {name=l178 lab=BRN}
C {sg13g2_pr/cap_cmim.sym} 800 1040 0 0 {name=CRN15 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l179 lab=XN}
C {lab_pin.sym} 800 1070 0 0 {name=l180 lab=BRN}
T {Cf units 3.82u x 3.82u, 1 % over Cu: g moves from 1.86 to 1.84, the middle of its window, and r/g = Cr/Cs stays 0.5} 900 985 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 920 1040 0 0 {name=CFP1 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l181 lab=XP}
C {lab_pin.sym} 920 1070 0 0 {name=l182 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1040 1040 0 0 {name=CFP2 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 0 {name=l183 lab=XP}
C {lab_pin.sym} 1040 1070 0 0 {name=l184 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1160 1040 0 0 {name=CFP3 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1010 0 0 {name=l185 lab=XP}
C {lab_pin.sym} 1160 1070 0 0 {name=l186 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1280 1040 0 0 {name=CFP4 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l187 lab=XP}
C {lab_pin.sym} 1280 1070 0 0 {name=l188 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1400 1040 0 0 {name=CFP5 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1010 0 0 {name=l189 lab=XP}
C {lab_pin.sym} 1400 1070 0 0 {name=l190 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1520 1040 0 0 {name=CFP6 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l191 lab=XP}
C {lab_pin.sym} 1520 1070 0 0 {name=l192 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 200 1160 0 0 {name=CFP7 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1130 0 0 {name=l193 lab=XP}
C {lab_pin.sym} 200 1190 0 0 {name=l194 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 320 1160 0 0 {name=CFP8 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1130 0 0 {name=l195 lab=XP}
C {lab_pin.sym} 320 1190 0 0 {name=l196 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 440 1160 0 0 {name=CFP9 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1130 0 0 {name=l197 lab=XP}
C {lab_pin.sym} 440 1190 0 0 {name=l198 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 560 1160 0 0 {name=CFP10 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 560 1130 0 0 {name=l199 lab=XP}
C {lab_pin.sym} 560 1190 0 0 {name=l200 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 680 1160 0 0 {name=CFP11 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1130 0 0 {name=l201 lab=XP}
C {lab_pin.sym} 680 1190 0 0 {name=l202 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 800 1160 0 0 {name=CFP12 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1130 0 0 {name=l203 lab=XP}
C {lab_pin.sym} 800 1190 0 0 {name=l204 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 920 1160 0 0 {name=CFP13 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1130 0 0 {name=l205 lab=XP}
C {lab_pin.sym} 920 1190 0 0 {name=l206 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1040 1160 0 0 {name=CFP14 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 0 {name=l207 lab=XP}
C {lab_pin.sym} 1040 1190 0 0 {name=l208 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1160 1160 0 0 {name=CFP15 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1130 0 0 {name=l209 lab=XP}
C {lab_pin.sym} 1160 1190 0 0 {name=l210 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1280 1160 0 0 {name=CFP16 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 0 {name=l211 lab=XP}
C {lab_pin.sym} 1280 1190 0 0 {name=l212 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1400 1160 0 0 {name=CFN1 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1130 0 0 {name=l213 lab=XN}
C {lab_pin.sym} 1400 1190 0 0 {name=l214 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1520 1160 0 0 {name=CFN2 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 0 {name=l215 lab=XN}
C {lab_pin.sym} 1520 1190 0 0 {name=l216 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 200 1280 0 0 {name=CFN3 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1250 0 0 {name=l217 lab=XN}
C {lab_pin.sym} 200 1310 0 0 {name=l218 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 320 1280 0 0 {name=CFN4 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1250 0 0 {name=l219 lab=XN}
C {lab_pin.sym} 320 1310 0 0 {name=l220 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 440 1280 0 0 {name=CFN5 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1250 0 0 {name=l221 lab=XN}
C {lab_pin.sym} 440 1310 0 0 {name=l222 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 560 1280 0 0 {name=CFN6 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 560 1250 0 0 {name=l223 lab=XN}
C {lab_pin.sym} 560 1310 0 0 {name=l224 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 680 1280 0 0 {name=CFN7 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1250 0 0 {name=l225 lab=XN}
C {lab_pin.sym} 680 1310 0 0 {name=l226 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 800 1280 0 0 {name=CFN8 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1250 0 0 {name=l227 lab=XN}
C {lab_pin.sym} 800 1310 0 0 {name=l228 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 920 1280 0 0 {name=CFN9 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1250 0 0 {name=l229 lab=XN}
C {lab_pin.sym} 920 1310 0 0 {name=l230 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1040 1280 0 0 {name=CFN10 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1250 0 0 {name=l231 lab=XN}
C {lab_pin.sym} 1040 1310 0 0 {name=l232 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1160 1280 0 0 {name=CFN11 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1250 0 0 {name=l233 lab=XN}
C {lab_pin.sym} 1160 1310 0 0 {name=l234 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1280 1280 0 0 {name=CFN12 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 0 {name=l235 lab=XN}
C {lab_pin.sym} 1280 1310 0 0 {name=l236 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1400 1280 0 0 {name=CFN13 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 0 {name=l237 lab=XN}
C {lab_pin.sym} 1400 1310 0 0 {name=l238 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1520 1280 0 0 {name=CFN14 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1250 0 0 {name=l239 lab=XN}
C {lab_pin.sym} 1520 1310 0 0 {name=l240 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=CFN15 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l241 lab=XN}
C {lab_pin.sym} 200 1430 0 0 {name=l242 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 320 1400 0 0 {name=CFN16 model=cap_cmim w=3.82u l=3.82u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l243 lab=XN}
C {lab_pin.sym} 320 1430 0 0 {name=l244 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 440 1400 0 0 {name=CD1 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 440 1430 0 0 {name=l246 lab=VSS}
T {dummy units, both plates on VSS} 380 1445 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 560 1400 0 0 {name=CD2 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 1370 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 560 1430 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 1400 0 0 {name=CD3 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1370 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 680 1430 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=CD4 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 800 1430 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 920 1400 0 0 {name=CD5 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 920 1430 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 1400 0 0 {name=CD6 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1040 1430 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 1400 0 0 {name=CD7 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1370 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 1160 1430 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1400 0 0 {name=CD8 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 1280 1430 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1400 0 0 {name=CD9 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 1400 1430 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 1400 0 0 {name=CD10 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1520 1430 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1520 0 0 {name=CD11 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1490 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 200 1550 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 1520 0 0 {name=CD12 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1490 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 320 1550 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 440 1520 0 0 {name=CD13 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1490 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 440 1550 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 1520 0 0 {name=CD14 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 1490 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 560 1550 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 1520 0 0 {name=CD15 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1490 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 680 1550 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1520 0 0 {name=CD16 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1490 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 800 1550 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 920 1520 0 0 {name=CD17 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1490 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 920 1550 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 1520 0 0 {name=CD18 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1490 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1040 1550 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 1520 0 0 {name=CD19 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1490 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 1160 1550 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1520 0 0 {name=CD20 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1490 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 1280 1550 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1520 0 0 {name=CD21 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1490 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 1400 1550 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 1520 0 0 {name=CD22 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1490 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 1520 1550 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1640 0 0 {name=CWXP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 200 1610 0 0 {name=l289 lab=XP}
C {lab_pin.sym} 200 1670 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1640 0 0 {name=CWXN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 320 1610 0 0 {name=l291 lab=XN}
C {lab_pin.sym} 320 1670 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 1640 0 0 {name=CWBSP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 440 1610 0 0 {name=l293 lab=BSP}
C {lab_pin.sym} 440 1670 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 1640 0 0 {name=CWBSN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 560 1610 0 0 {name=l295 lab=BSN}
C {lab_pin.sym} 560 1670 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 1640 0 0 {name=CWBRP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 680 1610 0 0 {name=l297 lab=BRP}
C {lab_pin.sym} 680 1670 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1640 0 0 {name=CWBRN model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 800 1610 0 0 {name=l299 lab=BRN}
C {lab_pin.sym} 800 1670 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 1640 0 0 {name=CWOUTP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 920 1610 0 0 {name=l301 lab=OUTP}
C {lab_pin.sym} 920 1670 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1640 0 0 {name=CWOUTN model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1040 1610 0 0 {name=l303 lab=OUTN}
C {lab_pin.sym} 1040 1670 0 0 {name=l304 lab=VSS}
