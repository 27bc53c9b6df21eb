v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=pull_up}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=pull_down}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=step0}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=step1}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=step2}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=vctr}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vin}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
T {Step decoder: t_k is high for code >= k} 0 -1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1400 0 0 {name=MD1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1430 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 20 -1370 0 0 {name=l2 lab=d1a}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l3 lab=step0}
C {devices/lab_pin.sym} 20 -1400 0 0 {name=l4 lab=vin}
T {minimum logic, static inputs} 40 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1300 0 0 {name=MD1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1330 0 0 {name=l5 lab=d1a}
C {devices/lab_pin.sym} 20 -1270 0 0 {name=l6 lab=d1b}
C {devices/lab_pin.sym} -20 -1300 0 0 {name=l7 lab=step1}
C {devices/lab_pin.sym} 20 -1300 0 0 {name=l8 lab=vin}
T {series NOR stack} 40 -1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1200 0 0 {name=MD1c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l9 lab=d1b}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l10 lab=t1b}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l11 lab=step2}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l12 lab=vin}
T {series NOR stack} 40 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1100 0 0 {name=MD1d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1130 0 0 {name=l13 lab=t1b}
C {devices/lab_pin.sym} 20 -1070 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l15 lab=step0}
C {devices/lab_pin.sym} 20 -1100 0 0 {name=l16 lab=vss}
T {minimum logic} 40 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=MD1e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l17 lab=t1b}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l19 lab=step1}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l20 lab=vss}
T {minimum logic} 40 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MD1f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l21 lab=t1b}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l23 lab=step2}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l24 lab=vss}
T {minimum logic} 40 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1400 0 0 {name=MD2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1430 0 0 {name=l25 lab=vin}
C {devices/lab_pin.sym} 320 -1370 0 0 {name=l26 lab=d2a}
C {devices/lab_pin.sym} 280 -1400 0 0 {name=l27 lab=step1}
C {devices/lab_pin.sym} 320 -1400 0 0 {name=l28 lab=vin}
T {minimum logic} 340 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1300 0 0 {name=MD2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1330 0 0 {name=l29 lab=d2a}
C {devices/lab_pin.sym} 320 -1270 0 0 {name=l30 lab=t2b}
C {devices/lab_pin.sym} 280 -1300 0 0 {name=l31 lab=step2}
C {devices/lab_pin.sym} 320 -1300 0 0 {name=l32 lab=vin}
T {series NOR stack} 340 -1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1100 0 0 {name=MD2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1130 0 0 {name=l33 lab=t2b}
C {devices/lab_pin.sym} 320 -1070 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l35 lab=step1}
C {devices/lab_pin.sym} 320 -1100 0 0 {name=l36 lab=vss}
T {minimum logic} 340 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1000 0 0 {name=MD2d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 0 {name=l37 lab=t2b}
C {devices/lab_pin.sym} 320 -970 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l39 lab=step2}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l40 lab=vss}
T {minimum logic} 340 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1400 0 0 {name=MD3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -1430 0 0 {name=l41 lab=vin}
C {devices/lab_pin.sym} 620 -1370 0 0 {name=l42 lab=d3a}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=l43 lab=step2}
C {devices/lab_pin.sym} 620 -1400 0 0 {name=l44 lab=vin}
T {minimum logic} 640 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1300 0 0 {name=MD3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -1330 0 0 {name=l45 lab=d3a}
C {devices/lab_pin.sym} 620 -1270 0 0 {name=l46 lab=t3b}
C {devices/lab_pin.sym} 580 -1300 0 0 {name=l47 lab=step1}
C {devices/lab_pin.sym} 620 -1300 0 0 {name=l48 lab=vin}
T {AOI21 pull-up} 640 -1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1200 0 0 {name=MD3c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -1230 0 0 {name=l49 lab=d3a}
C {devices/lab_pin.sym} 620 -1170 0 0 {name=l50 lab=t3b}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l51 lab=step0}
C {devices/lab_pin.sym} 620 -1200 0 0 {name=l52 lab=vin}
T {AOI21 pull-up} 640 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1100 0 0 {name=MD3d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -1130 0 0 {name=l53 lab=t3b}
C {devices/lab_pin.sym} 620 -1070 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l55 lab=step2}
C {devices/lab_pin.sym} 620 -1100 0 0 {name=l56 lab=vss}
T {minimum logic} 640 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1000 0 0 {name=MD3e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l57 lab=t3b}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l58 lab=d3e}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l59 lab=step1}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l60 lab=vss}
T {AOI21 series pair} 640 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -900 0 0 {name=MD3f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -930 0 0 {name=l61 lab=d3e}
C {devices/lab_pin.sym} 620 -870 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l63 lab=step0}
C {devices/lab_pin.sym} 620 -900 0 0 {name=l64 lab=vss}
T {AOI21 series pair} 640 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1310 0 0 {name=MD4p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -1340 0 0 {name=l65 lab=vin}
C {devices/lab_pin.sym} 920 -1280 0 0 {name=l66 lab=t4b}
C {devices/lab_pin.sym} 880 -1310 0 0 {name=l67 lab=step2}
C {devices/lab_pin.sym} 920 -1310 0 0 {name=l68 lab=vin}
T {minimum logic} 940 -1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1190 0 0 {name=MD4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -1220 0 0 {name=l69 lab=t4b}
C {devices/lab_pin.sym} 920 -1160 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 880 -1190 0 0 {name=l71 lab=step2}
C {devices/lab_pin.sym} 920 -1190 0 0 {name=l72 lab=vss}
T {pairs with the PMOS above} 940 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1400 0 0 {name=MD5a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1430 0 0 {name=l73 lab=vin}
C {devices/lab_pin.sym} 1220 -1370 0 0 {name=l74 lab=t5b}
C {devices/lab_pin.sym} 1180 -1400 0 0 {name=l75 lab=step2}
C {devices/lab_pin.sym} 1220 -1400 0 0 {name=l76 lab=vin}
T {minimum logic} 1240 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1300 0 0 {name=MD5b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1330 0 0 {name=l77 lab=vin}
C {devices/lab_pin.sym} 1220 -1270 0 0 {name=l78 lab=t5b}
C {devices/lab_pin.sym} 1180 -1300 0 0 {name=l79 lab=step0}
C {devices/lab_pin.sym} 1220 -1300 0 0 {name=l80 lab=vin}
T {minimum logic} 1240 -1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1100 0 0 {name=MD5c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1130 0 0 {name=l81 lab=t5b}
C {devices/lab_pin.sym} 1220 -1070 0 0 {name=l82 lab=d5c}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=l83 lab=step2}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l84 lab=vss}
T {NAND series pair} 1240 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1000 0 0 {name=MD5d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=l85 lab=d5c}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l87 lab=step0}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l88 lab=vss}
T {NAND series pair} 1240 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -660 0 0 {name=MT1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l89 lab=vin}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l90 lab=t1}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l91 lab=t1b}
C {devices/lab_pin.sym} 20 -660 0 0 {name=l92 lab=vin}
T {minimum logic} 40 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -540 0 0 {name=MT1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l93 lab=t1}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l95 lab=t1b}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l96 lab=vss}
T {pairs with the PMOS above} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -660 0 0 {name=MT2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -690 0 0 {name=l97 lab=vin}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l98 lab=t2}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l99 lab=t2b}
C {devices/lab_pin.sym} 320 -660 0 0 {name=l100 lab=vin}
T {minimum logic} 340 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -540 0 0 {name=MT2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l101 lab=t2}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l103 lab=t2b}
C {devices/lab_pin.sym} 320 -540 0 0 {name=l104 lab=vss}
T {pairs with the PMOS above} 340 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -660 0 0 {name=MT3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -690 0 0 {name=l105 lab=vin}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l106 lab=t3}
C {devices/lab_pin.sym} 580 -660 0 0 {name=l107 lab=t3b}
C {devices/lab_pin.sym} 620 -660 0 0 {name=l108 lab=vin}
T {minimum logic} 640 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -540 0 0 {name=MT3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l109 lab=t3}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 580 -540 0 0 {name=l111 lab=t3b}
C {devices/lab_pin.sym} 620 -540 0 0 {name=l112 lab=vss}
T {pairs with the PMOS above} 640 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -660 0 0 {name=MT4p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -690 0 0 {name=l113 lab=vin}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l114 lab=t4}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l115 lab=t4b}
C {devices/lab_pin.sym} 920 -660 0 0 {name=l116 lab=vin}
T {minimum logic} 940 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -540 0 0 {name=MT4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l117 lab=t4}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 880 -540 0 0 {name=l119 lab=t4b}
C {devices/lab_pin.sym} 920 -540 0 0 {name=l120 lab=vss}
T {pairs with the PMOS above} 940 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -660 0 0 {name=MT5p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -690 0 0 {name=l121 lab=vin}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l122 lab=t5}
C {devices/lab_pin.sym} 1180 -660 0 0 {name=l123 lab=t5b}
C {devices/lab_pin.sym} 1220 -660 0 0 {name=l124 lab=vin}
T {minimum logic} 1240 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -540 0 0 {name=MT5n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l125 lab=t5}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l127 lab=t5b}
C {devices/lab_pin.sym} 1220 -540 0 0 {name=l128 lab=vss}
T {pairs with the PMOS above} 1240 -560 0 0 0.2 0.2 {}
T {Up pump: a fixed charge through the PMOS mirror} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MUIp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l129 lab=vin}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l130 lab=pub}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l131 lab=pull_up}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l132 lab=vin}
T {drives the up charge capacitor only} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MUIn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l133 lab=pub}
C {devices/lab_pin.sym} 20 90 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} -20 60 0 0 {name=l135 lab=pull_up}
C {devices/lab_pin.sym} 20 60 0 0 {name=l136 lab=vss}
T {pairs with the PMOS above} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=CU model=cap_cmim w=7.024e-06 l=7.024e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l137 lab=nu}
C {devices/lab_pin.sym} 250 30 0 0 {name=l138 lab=pub}
T {74 fF sets the charge per pulse} 280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MUR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l139 lab=vin}
C {devices/lab_pin.sym} 470 30 0 0 {name=l140 lab=nu}
C {devices/lab_pin.sym} 430 0 0 0 {name=l141 lab=pull_up}
C {devices/lab_pin.sym} 470 0 0 0 {name=l142 lab=vin}
T {reset of nu, off before the kick} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=MUD l=1u w=4.80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l143 lab=vin}
C {devices/lab_pin.sym} 770 30 0 0 {name=l144 lab=nu}
C {devices/lab_pin.sym} 730 0 0 0 {name=l145 lab=nu}
C {devices/lab_pin.sym} 770 0 0 0 {name=l146 lab=vin}
T {diode of 16 units sets the mirror ratio} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MUL0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l147 lab=vin}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l148 lab=vctr}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l149 lab=nu}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l150 lab=vin}
T {unit leg, hv and long for leakage} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MUS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l151 lab=vin}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l152 lab=us1}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l153 lab=t1b}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l154 lab=vin}
T {wide enough to drop under 1 mV} 1440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 50 0 0 {name=MUL1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l155 lab=us1}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l156 lab=vctr}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l157 lab=nu}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l158 lab=vin}
T {1 units} 1440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MUT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l159 lab=us1}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l160 lab=nu}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l161 lab=t1b}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l162 lab=vss}
T {ties an idle leg source to its gate} 1440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=MUS2 l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l163 lab=vin}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l164 lab=us2}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l165 lab=t2b}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l166 lab=vin}
T {wide enough to drop under 1 mV} 1740 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 50 0 0 {name=MUL2 l=1u w=0.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 20 0 0 {name=l167 lab=us2}
C {devices/lab_pin.sym} 1720 80 0 0 {name=l168 lab=vctr}
C {devices/lab_pin.sym} 1680 50 0 0 {name=l169 lab=nu}
C {devices/lab_pin.sym} 1720 50 0 0 {name=l170 lab=vin}
T {2 units} 1740 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=MUT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l171 lab=us2}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l172 lab=nu}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l173 lab=t2b}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l174 lab=vss}
T {ties an idle leg source to its gate} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -150 0 0 {name=MUS3 l=0.13u w=2.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l175 lab=vin}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l176 lab=us3}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l177 lab=t3b}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l178 lab=vin}
T {wide enough to drop under 1 mV} 2040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 50 0 0 {name=MUL3 l=1u w=1.2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 20 0 0 {name=l179 lab=us3}
C {devices/lab_pin.sym} 2020 80 0 0 {name=l180 lab=vctr}
C {devices/lab_pin.sym} 1980 50 0 0 {name=l181 lab=nu}
C {devices/lab_pin.sym} 2020 50 0 0 {name=l182 lab=vin}
T {4 units} 2040 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MUT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l183 lab=us3}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l184 lab=nu}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l185 lab=t3b}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l186 lab=vss}
T {ties an idle leg source to its gate} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -150 0 0 {name=MUS4 l=0.13u w=4.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -180 0 0 {name=l187 lab=vin}
C {devices/lab_pin.sym} 2320 -120 0 0 {name=l188 lab=us4}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l189 lab=t4b}
C {devices/lab_pin.sym} 2320 -150 0 0 {name=l190 lab=vin}
T {wide enough to drop under 1 mV} 2340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 50 0 0 {name=MUL4 l=1u w=2.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 20 0 0 {name=l191 lab=us4}
C {devices/lab_pin.sym} 2320 80 0 0 {name=l192 lab=vctr}
C {devices/lab_pin.sym} 2280 50 0 0 {name=l193 lab=nu}
C {devices/lab_pin.sym} 2320 50 0 0 {name=l194 lab=vin}
T {8 units} 2340 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 250 0 0 {name=MUT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l195 lab=us4}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l196 lab=nu}
C {devices/lab_pin.sym} 2280 250 0 0 {name=l197 lab=t4b}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l198 lab=vss}
T {ties an idle leg source to its gate} 2340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -150 0 0 {name=MUS5 l=0.13u w=8.0u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -180 0 0 {name=l199 lab=vin}
C {devices/lab_pin.sym} 2620 -120 0 0 {name=l200 lab=us5}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l201 lab=t5b}
C {devices/lab_pin.sym} 2620 -150 0 0 {name=l202 lab=vin}
T {wide enough to drop under 1 mV} 2640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 50 0 0 {name=MUL5 l=1u w=4.8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 20 0 0 {name=l203 lab=us5}
C {devices/lab_pin.sym} 2620 80 0 0 {name=l204 lab=vctr}
C {devices/lab_pin.sym} 2580 50 0 0 {name=l205 lab=nu}
C {devices/lab_pin.sym} 2620 50 0 0 {name=l206 lab=vin}
T {16 units} 2640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 250 0 0 {name=MUT5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l207 lab=us5}
C {devices/lab_pin.sym} 2620 280 0 0 {name=l208 lab=nu}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l209 lab=t5b}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l210 lab=vss}
T {ties an idle leg source to its gate} 2640 230 0 0 0.2 0.2 {}
T {Down pump: a fixed charge through the NMOS mirror} 0 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MDI1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l211 lab=vin}
C {devices/lab_pin.sym} 20 570 0 0 {name=l212 lab=pdb}
C {devices/lab_pin.sym} -20 540 0 0 {name=l213 lab=pull_down}
C {devices/lab_pin.sym} 20 540 0 0 {name=l214 lab=vin}
T {gate of the down reset} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MDI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l215 lab=pdb}
C {devices/lab_pin.sym} 20 690 0 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} -20 660 0 0 {name=l217 lab=pull_down}
C {devices/lab_pin.sym} 20 660 0 0 {name=l218 lab=vss}
T {pairs with the PMOS above} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 540 0 0 {name=MDI2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 510 0 0 {name=l219 lab=vin}
C {devices/lab_pin.sym} 170 570 0 0 {name=l220 lab=pdd}
C {devices/lab_pin.sym} 130 540 0 0 {name=l221 lab=pdb}
C {devices/lab_pin.sym} 170 540 0 0 {name=l222 lab=vin}
T {kick follows the reset by one gate} 190 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 660 0 0 {name=MDI2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 630 0 0 {name=l223 lab=pdd}
C {devices/lab_pin.sym} 170 690 0 0 {name=l224 lab=vss}
C {devices/lab_pin.sym} 130 660 0 0 {name=l225 lab=pdb}
C {devices/lab_pin.sym} 170 660 0 0 {name=l226 lab=vss}
T {pairs with the PMOS above} 190 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CD model=cap_cmim w=7.024e-06 l=7.024e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l227 lab=nd}
C {devices/lab_pin.sym} 400 630 0 0 {name=l228 lab=pdd}
T {74 fF sets the charge per pulse} 430 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MDR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l229 lab=nd}
C {devices/lab_pin.sym} 620 630 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l231 lab=pdb}
C {devices/lab_pin.sym} 620 600 0 0 {name=l232 lab=vss}
T {reset of nd, off before the kick} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MDD l=1u w=4.80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l233 lab=nd}
C {devices/lab_pin.sym} 920 630 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 880 600 0 0 {name=l235 lab=nd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l236 lab=vss}
T {diode of 16 units sets the mirror ratio} 940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 600 0 0 {name=MDL0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l237 lab=vctr}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l239 lab=nd}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l240 lab=vss}
T {unit leg, hv and long for leakage} 1290 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 550 0 0 {name=MDL1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 520 0 0 {name=l241 lab=vctr}
C {devices/lab_pin.sym} 1570 580 0 0 {name=l242 lab=ds1}
C {devices/lab_pin.sym} 1530 550 0 0 {name=l243 lab=nd}
C {devices/lab_pin.sym} 1570 550 0 0 {name=l244 lab=vss}
T {1 units} 1590 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 750 0 0 {name=MDS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 720 0 0 {name=l245 lab=ds1}
C {devices/lab_pin.sym} 1570 780 0 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 1530 750 0 0 {name=l247 lab=t1}
C {devices/lab_pin.sym} 1570 750 0 0 {name=l248 lab=vss}
T {wide enough to drop under 1 mV} 1590 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 950 0 0 {name=MDT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 920 0 0 {name=l249 lab=nd}
C {devices/lab_pin.sym} 1570 980 0 0 {name=l250 lab=ds1}
C {devices/lab_pin.sym} 1530 950 0 0 {name=l251 lab=t1}
C {devices/lab_pin.sym} 1570 950 0 0 {name=l252 lab=vin}
T {ties an idle leg source to its gate} 1590 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 550 0 0 {name=MDL2 l=1u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 520 0 0 {name=l253 lab=vctr}
C {devices/lab_pin.sym} 1870 580 0 0 {name=l254 lab=ds2}
C {devices/lab_pin.sym} 1830 550 0 0 {name=l255 lab=nd}
C {devices/lab_pin.sym} 1870 550 0 0 {name=l256 lab=vss}
T {2 units} 1890 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 750 0 0 {name=MDS2 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 720 0 0 {name=l257 lab=ds2}
C {devices/lab_pin.sym} 1870 780 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 1830 750 0 0 {name=l259 lab=t2}
C {devices/lab_pin.sym} 1870 750 0 0 {name=l260 lab=vss}
T {wide enough to drop under 1 mV} 1890 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 950 0 0 {name=MDT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 920 0 0 {name=l261 lab=nd}
C {devices/lab_pin.sym} 1870 980 0 0 {name=l262 lab=ds2}
C {devices/lab_pin.sym} 1830 950 0 0 {name=l263 lab=t2}
C {devices/lab_pin.sym} 1870 950 0 0 {name=l264 lab=vin}
T {ties an idle leg source to its gate} 1890 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 550 0 0 {name=MDL3 l=1u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 520 0 0 {name=l265 lab=vctr}
C {devices/lab_pin.sym} 2170 580 0 0 {name=l266 lab=ds3}
C {devices/lab_pin.sym} 2130 550 0 0 {name=l267 lab=nd}
C {devices/lab_pin.sym} 2170 550 0 0 {name=l268 lab=vss}
T {4 units} 2190 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 750 0 0 {name=MDS3 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 720 0 0 {name=l269 lab=ds3}
C {devices/lab_pin.sym} 2170 780 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 2130 750 0 0 {name=l271 lab=t3}
C {devices/lab_pin.sym} 2170 750 0 0 {name=l272 lab=vss}
T {wide enough to drop under 1 mV} 2190 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 950 0 0 {name=MDT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 920 0 0 {name=l273 lab=nd}
C {devices/lab_pin.sym} 2170 980 0 0 {name=l274 lab=ds3}
C {devices/lab_pin.sym} 2130 950 0 0 {name=l275 lab=t3}
C {devices/lab_pin.sym} 2170 950 0 0 {name=l276 lab=vin}
T {ties an idle leg source to its gate} 2190 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 550 0 0 {name=MDL4 l=1u w=2.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 520 0 0 {name=l277 lab=vctr}
C {devices/lab_pin.sym} 2470 580 0 0 {name=l278 lab=ds4}
C {devices/lab_pin.sym} 2430 550 0 0 {name=l279 lab=nd}
C {devices/lab_pin.sym} 2470 550 0 0 {name=l280 lab=vss}
T {8 units} 2490 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 750 0 0 {name=MDS4 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 720 0 0 {name=l281 lab=ds4}
C {devices/lab_pin.sym} 2470 780 0 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} 2430 750 0 0 {name=l283 lab=t4}
C {devices/lab_pin.sym} 2470 750 0 0 {name=l284 lab=vss}
T {wide enough to drop under 1 mV} 2490 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 950 0 0 {name=MDT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 920 0 0 {name=l285 lab=nd}
C {devices/lab_pin.sym} 2470 980 0 0 {name=l286 lab=ds4}
C {devices/lab_pin.sym} 2430 950 0 0 {name=l287 lab=t4}
C {devices/lab_pin.sym} 2470 950 0 0 {name=l288 lab=vin}
T {ties an idle leg source to its gate} 2490 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 550 0 0 {name=MDL5 l=1u w=4.8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 520 0 0 {name=l289 lab=vctr}
C {devices/lab_pin.sym} 2770 580 0 0 {name=l290 lab=ds5}
C {devices/lab_pin.sym} 2730 550 0 0 {name=l291 lab=nd}
C {devices/lab_pin.sym} 2770 550 0 0 {name=l292 lab=vss}
T {16 units} 2790 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 750 0 0 {name=MDS5 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 720 0 0 {name=l293 lab=ds5}
C {devices/lab_pin.sym} 2770 780 0 0 {name=l294 lab=vss}
C {devices/lab_pin.sym} 2730 750 0 0 {name=l295 lab=t5}
C {devices/lab_pin.sym} 2770 750 0 0 {name=l296 lab=vss}
T {wide enough to drop under 1 mV} 2790 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 950 0 0 {name=MDT5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 920 0 0 {name=l297 lab=nd}
C {devices/lab_pin.sym} 2770 980 0 0 {name=l298 lab=ds5}
C {devices/lab_pin.sym} 2730 950 0 0 {name=l299 lab=t5}
C {devices/lab_pin.sym} 2770 950 0 0 {name=l300 lab=vin}
T {ties an idle leg source to its gate} 2790 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CH model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l301 lab=vctr}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l302 lab=vss}
T {2 pF hold, one unit is about 1 mV} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l303 lab=vctr}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l304 lab=vss}
T {about 50 um of wire to both pumps and out} 330 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l305 lab=nu}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l306 lab=vss}
T {20 um across the up legs} 530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l307 lab=nd}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l308 lab=vss}
T {20 um across the down legs} 730 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l309 lab=pub}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l310 lab=vss}
T {short local wire} 930 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1200 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l311 lab=pdd}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l312 lab=vss}
T {short local wire} 1130 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1200 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l313 lab=pull_up}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l314 lab=vss}
T {input wire from the buffer} 1330 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l315 lab=pull_down}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l316 lab=vss}
T {input wire from the buffer} 1530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1200 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l317 lab=step0}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l318 lab=vss}
T {input wire from the buffer} 1730 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1200 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1900 1170 0 0 {name=l319 lab=step1}
C {devices/lab_pin.sym} 1900 1230 0 0 {name=l320 lab=vss}
T {input wire from the buffer} 1930 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l321 lab=step2}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l322 lab=vss}
T {input wire from the buffer} 2130 1180 0 0 0.2 0.2 {}
