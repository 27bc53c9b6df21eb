v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=midp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {thick oxide, gate sees VOUT} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vin}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=midp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vin}
T {thick oxide, gate sees VOUT} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=midp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {restores polarity} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vin}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=midp}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vin}
T {restores polarity} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=midn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {thick oxide, gate sees VOUT} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=M6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l21 lab=vin}
C {devices/lab_pin.sym} 320 290 0 0 {name=l22 lab=midn}
C {devices/lab_pin.sym} 280 260 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} 320 260 0 0 {name=l24 lab=vin}
T {thick oxide, gate sees VOUT} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 lab=midn}
C {devices/lab_pin.sym} 620 290 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l28 lab=vss}
T {restores polarity} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l29 lab=vin}
C {devices/lab_pin.sym} 920 290 0 0 {name=l30 lab=outn}
C {devices/lab_pin.sym} 880 260 0 0 {name=l31 lab=midn}
C {devices/lab_pin.sym} 920 260 0 0 {name=l32 lab=vin}
T {restores polarity} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l33 lab=midp}
C {devices/lab_pin.sym} 0 550 0 0 {name=l34 lab=vss}
T {wire} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 520 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 490 0 0 {name=l35 lab=midn}
C {devices/lab_pin.sym} 300 550 0 0 {name=l36 lab=vss}
T {wire} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 520 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 490 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 600 550 0 0 {name=l38 lab=vss}
T {wire to logic} 560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 520 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 900 550 0 0 {name=l40 lab=vss}
T {wire to logic} 860 570 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vin}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
