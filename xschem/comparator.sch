v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {weak tail keeps tail swing and kick small} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1 l=5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {12.5 um2 for 2.8 mV pair sigma} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2 l=5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=gn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {matches M1} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=outa}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=outb}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=p}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {latch N, long L for matching} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=outb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=outa}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=q}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {matches M3} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vout}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=outa}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=outb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vout}
T {latch P, long L for matching} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=vout}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 lab=outb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=outa}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vout}
T {matches M5} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=M7 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=vout}
C {devices/lab_pin.sym} 320 290 0 0 {name=l30 lab=outa}
C {devices/lab_pin.sym} 280 260 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 lab=vout}
T {reset, minimum for clock load} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=M8 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 lab=vout}
C {devices/lab_pin.sym} 620 290 0 0 {name=l34 lab=outb}
C {devices/lab_pin.sym} 580 260 0 0 {name=l35 lab=clk}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 lab=vout}
T {matches M7} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=M9 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 880 260 0 0 {name=l38 lab=outa}
C {devices/lab_pin.sym} 920 290 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 lab=vss}
T {small and long, limits crowbar while outa falls} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M10 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 lab=vout}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l42 lab=outp}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l43 lab=outa}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 lab=vout}
T {small and long, limits crowbar} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=M11 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l46 lab=outb}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l48 lab=vss}
T {matches M9} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M12 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=vout}
C {devices/lab_pin.sym} 20 550 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l51 lab=outb}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=vout}
T {matches M10} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 520 0 0 {name=C1 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 490 0 0 {name=l53 lab=inp}
C {devices/lab_pin.sym} 300 550 0 0 {name=l54 lab=vss}
T {about 65 fF, holds the kick under 2 mV at slow_cold with tau under 120 ns} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=C2 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 490 0 0 {name=l55 lab=gn}
C {devices/lab_pin.sym} 600 550 0 0 {name=l56 lab=vss}
T {matches C1 so kick is common mode} 560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 520 0 0 {name=R1 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l57 lab=inn}
C {devices/lab_pin.sym} 900 550 0 0 {name=l58 lab=ra1}
T {3 units parallel 4 copy the ladder source} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 520 0 0 {name=R2 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l59 lab=ra1}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l60 lab=ra2}
T {ladder unit} 1160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 520 0 0 {name=R3 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l61 lab=ra2}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l62 lab=gn}
T {ladder unit} 1460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=R4 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l63 lab=inn}
C {devices/lab_pin.sym} 0 810 0 0 {name=l64 lab=rb1}
T {ladder unit} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 780 0 0 {name=R5 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 750 0 0 {name=l65 lab=rb1}
C {devices/lab_pin.sym} 300 810 0 0 {name=l66 lab=rb2}
T {ladder unit} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 780 0 0 {name=R6 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 750 0 0 {name=l67 lab=rb2}
C {devices/lab_pin.sym} 600 810 0 0 {name=l68 lab=rb3}
T {ladder unit} 560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 780 0 0 {name=R7 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 750 0 0 {name=l69 lab=rb3}
C {devices/lab_pin.sym} 900 810 0 0 {name=l70 lab=gn}
T {ladder unit} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 780 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l71 lab=inp}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l72 lab=vss}
T {wire} 1160 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 780 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l73 lab=gn}
C {devices/lab_pin.sym} 1500 810 0 0 {name=l74 lab=vss}
T {wire, plus 3f to mirror the ladder's vdiv wire} 1460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l75 lab=p}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l76 lab=vss}
T {wire} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1040 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l77 lab=q}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l78 lab=vss}
T {wire} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1040 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l79 lab=outa}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l80 lab=vss}
T {wire} 560 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1040 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l81 lab=outb}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l82 lab=vss}
T {wire} 860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1040 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1010 0 0 {name=l83 lab=tail}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l84 lab=vss}
T {wire} 1160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1040 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l85 lab=clk}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l86 lab=vss}
T {wire} 1460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l87 lab=outp}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l88 lab=vss}
T {wire} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1300 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l89 lab=outn}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l90 lab=vss}
T {wire} 260 1350 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vout}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
